* Written by benches/nodeset.py, do not edit.
* Operating-point starting levels of each op-amp's high-impedance nets and
* of the bias cascode gate, under the schematic's names and the
* extraction's. A name that is not in the netlist is only warned about.
.nodeset v(xreprun.xoa.st1p)=0.81 v(xreprun.xoa.st1n)=0.81 v(xreprun.xoa.tail)=0.16 v(xreprun.xoa.cmf)=0.16 v(xreprun.xoa.cmtail)=0.21 v(xreprun.xoa.cmy)=0.17 v(xreprun.xoa.cmx)=1.17
.nodeset v(rep_p)=0.85 v(rep_n)=0.85
