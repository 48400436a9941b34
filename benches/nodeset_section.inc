* Written by benches/nodeset.py, do not edit.
* Operating-point starting levels of each op-amp's high-impedance nets and
* of the bias cascode gate, under the schematic's names and the
* extraction's. A name that is not in the netlist is only warned about.
.nodeset v(xdut.xoa1.st1p)=0.81 v(xdut.xoa1.st1n)=0.81 v(xdut.xoa1.tail)=0.16 v(xdut.xoa1.cmf)=0.16 v(xdut.xoa1.cmtail)=0.21 v(xdut.xoa1.cmy)=0.17 v(xdut.xoa1.cmx)=1.17
.nodeset v(xdut.xoa1_st1p)=0.81 v(xdut.xoa1_st1n)=0.81 v(xdut.xoa1_tail)=0.16 v(xdut.xoa1_cmf)=0.16 v(xdut.xoa1_cmtail)=0.21 v(xdut.xoa1_cmy)=0.17 v(xdut.xoa1_cmx)=1.17
.nodeset v(xdut.xoa2.st1p)=0.81 v(xdut.xoa2.st1n)=0.81 v(xdut.xoa2.tail)=0.16 v(xdut.xoa2.cmf)=0.16 v(xdut.xoa2.cmtail)=0.21 v(xdut.xoa2.cmy)=0.17 v(xdut.xoa2.cmx)=1.17
.nodeset v(xdut.xoa2_st1p)=0.81 v(xdut.xoa2_st1n)=0.81 v(xdut.xoa2_tail)=0.16 v(xdut.xoa2_cmf)=0.16 v(xdut.xoa2_cmtail)=0.21 v(xdut.xoa2_cmy)=0.17 v(xdut.xoa2_cmx)=1.17
.nodeset v(xload.xoa1.st1p)=0.81 v(xload.xoa1.st1n)=0.81 v(xload.xoa1.tail)=0.16 v(xload.xoa1.cmf)=0.16 v(xload.xoa1.cmtail)=0.21 v(xload.xoa1.cmy)=0.17 v(xload.xoa1.cmx)=1.17
.nodeset v(xload.xoa1_st1p)=0.81 v(xload.xoa1_st1n)=0.81 v(xload.xoa1_tail)=0.16 v(xload.xoa1_cmf)=0.16 v(xload.xoa1_cmtail)=0.21 v(xload.xoa1_cmy)=0.17 v(xload.xoa1_cmx)=1.17
.nodeset v(xload.xoa2.st1p)=0.81 v(xload.xoa2.st1n)=0.81 v(xload.xoa2.tail)=0.16 v(xload.xoa2.cmf)=0.16 v(xload.xoa2.cmtail)=0.21 v(xload.xoa2.cmy)=0.17 v(xload.xoa2.cmx)=1.17
.nodeset v(xload.xoa2_st1p)=0.81 v(xload.xoa2_st1n)=0.81 v(xload.xoa2_tail)=0.16 v(xload.xoa2_cmf)=0.16 v(xload.xoa2_cmtail)=0.21 v(xload.xoa2_cmy)=0.17 v(xload.xoa2_cmx)=1.17
.nodeset v(xbias.vcasc)=0.88
