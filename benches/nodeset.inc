* Written by benches/nodeset.py, do not edit.
* Operating-point starting levels of each op-amp's high-impedance nets and
* of the bias cascode gate, under the schematic's names and the
* extraction's. A name that is not in the netlist is only warned about.
* The op-amp outputs start at vcm.
.nodeset v(xdut.xs1.band_p)=0.85 v(xdut.xs1.band_n)=0.85 v(xdut.s1_p)=0.85 v(xdut.s1_n)=0.85
.nodeset v(xdut.xs1.xoa1.st1p)=0.81 v(xdut.xs1.xoa1.st1n)=0.81 v(xdut.xs1.xoa1.tail)=0.16 v(xdut.xs1.xoa1.cmf)=0.16 v(xdut.xs1.xoa1.cmtail)=0.21 v(xdut.xs1.xoa1.cmy)=0.17 v(xdut.xs1.xoa1.cmx)=1.17
.nodeset v(xdut.xs1.xoa1_st1p)=0.81 v(xdut.xs1.xoa1_st1n)=0.81 v(xdut.xs1.xoa1_tail)=0.16 v(xdut.xs1.xoa1_cmf)=0.16 v(xdut.xs1.xoa1_cmtail)=0.21 v(xdut.xs1.xoa1_cmy)=0.17 v(xdut.xs1.xoa1_cmx)=1.17
.nodeset v(xdut.xs1.xoa2.st1p)=0.81 v(xdut.xs1.xoa2.st1n)=0.81 v(xdut.xs1.xoa2.tail)=0.16 v(xdut.xs1.xoa2.cmf)=0.16 v(xdut.xs1.xoa2.cmtail)=0.21 v(xdut.xs1.xoa2.cmy)=0.17 v(xdut.xs1.xoa2.cmx)=1.17
.nodeset v(xdut.xs1.xoa2_st1p)=0.81 v(xdut.xs1.xoa2_st1n)=0.81 v(xdut.xs1.xoa2_tail)=0.16 v(xdut.xs1.xoa2_cmf)=0.16 v(xdut.xs1.xoa2_cmtail)=0.21 v(xdut.xs1.xoa2_cmy)=0.17 v(xdut.xs1.xoa2_cmx)=1.17
.nodeset v(xdut.xs2.band_p)=0.85 v(xdut.xs2.band_n)=0.85 v(xdut.s2_p)=0.85 v(xdut.s2_n)=0.85
.nodeset v(xdut.xs2.xoa1.st1p)=0.81 v(xdut.xs2.xoa1.st1n)=0.81 v(xdut.xs2.xoa1.tail)=0.16 v(xdut.xs2.xoa1.cmf)=0.16 v(xdut.xs2.xoa1.cmtail)=0.21 v(xdut.xs2.xoa1.cmy)=0.17 v(xdut.xs2.xoa1.cmx)=1.17
.nodeset v(xdut.xs2.xoa1_st1p)=0.81 v(xdut.xs2.xoa1_st1n)=0.81 v(xdut.xs2.xoa1_tail)=0.16 v(xdut.xs2.xoa1_cmf)=0.16 v(xdut.xs2.xoa1_cmtail)=0.21 v(xdut.xs2.xoa1_cmy)=0.17 v(xdut.xs2.xoa1_cmx)=1.17
.nodeset v(xdut.xs2.xoa2.st1p)=0.81 v(xdut.xs2.xoa2.st1n)=0.81 v(xdut.xs2.xoa2.tail)=0.16 v(xdut.xs2.xoa2.cmf)=0.16 v(xdut.xs2.xoa2.cmtail)=0.21 v(xdut.xs2.xoa2.cmy)=0.17 v(xdut.xs2.xoa2.cmx)=1.17
.nodeset v(xdut.xs2.xoa2_st1p)=0.81 v(xdut.xs2.xoa2_st1n)=0.81 v(xdut.xs2.xoa2_tail)=0.16 v(xdut.xs2.xoa2_cmf)=0.16 v(xdut.xs2.xoa2_cmtail)=0.21 v(xdut.xs2.xoa2_cmy)=0.17 v(xdut.xs2.xoa2_cmx)=1.17
.nodeset v(xdut.xs3.band_p)=0.85 v(xdut.xs3.band_n)=0.85 v(xdut.xs3.low_p)=0.85 v(xdut.xs3.low_n)=0.85
.nodeset v(xdut.xs3.xoa1.st1p)=0.81 v(xdut.xs3.xoa1.st1n)=0.81 v(xdut.xs3.xoa1.tail)=0.16 v(xdut.xs3.xoa1.cmf)=0.16 v(xdut.xs3.xoa1.cmtail)=0.21 v(xdut.xs3.xoa1.cmy)=0.17 v(xdut.xs3.xoa1.cmx)=1.17
.nodeset v(xdut.xs3.xoa1_st1p)=0.81 v(xdut.xs3.xoa1_st1n)=0.81 v(xdut.xs3.xoa1_tail)=0.16 v(xdut.xs3.xoa1_cmf)=0.16 v(xdut.xs3.xoa1_cmtail)=0.21 v(xdut.xs3.xoa1_cmy)=0.17 v(xdut.xs3.xoa1_cmx)=1.17
.nodeset v(xdut.xs3.xoa2.st1p)=0.81 v(xdut.xs3.xoa2.st1n)=0.81 v(xdut.xs3.xoa2.tail)=0.16 v(xdut.xs3.xoa2.cmf)=0.16 v(xdut.xs3.xoa2.cmtail)=0.21 v(xdut.xs3.xoa2.cmy)=0.17 v(xdut.xs3.xoa2.cmx)=1.17
.nodeset v(xdut.xs3.xoa2_st1p)=0.81 v(xdut.xs3.xoa2_st1n)=0.81 v(xdut.xs3.xoa2_tail)=0.16 v(xdut.xs3.xoa2_cmf)=0.16 v(xdut.xs3.xoa2_cmtail)=0.21 v(xdut.xs3.xoa2_cmy)=0.17 v(xdut.xs3.xoa2_cmx)=1.17
.nodeset v(xdut.xbias.vcasc)=0.88
