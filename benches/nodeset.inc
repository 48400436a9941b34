* Op-amp outputs start their operating point at vcm. Without this every
* operating point of the extracted filter fell back to gmin stepping, which
* took two thirds of an ac run. A dead state would still fail the CM check.
.nodeset v(xdut.xs1.band_p)=0.85 v(xdut.xs1.band_n)=0.85 v(xdut.s1_p)=0.85 v(xdut.s1_n)=0.85
.nodeset v(xdut.xs2.band_p)=0.85 v(xdut.xs2.band_n)=0.85 v(xdut.s2_p)=0.85 v(xdut.s2_n)=0.85
.nodeset v(xdut.xs3.band_p)=0.85 v(xdut.xs3.band_n)=0.85 v(xdut.xs3.low_p)=0.85 v(xdut.xs3.low_n)=0.85
* The sense side of each op-amp's CMFB drains into a fixed current, so its
* drain (cmx) has a very high DC gain. Newton lost it after every trim step
* on the extracted S3 and fell back to source stepping, so cmx starts near
* its level too. A name that is not in the netlist is only warned about.
.nodeset v(xdut.xs1.xoa1.cmx)=1 v(xdut.xs1.xoa2.cmx)=1 v(xdut.xs2.xoa1.cmx)=1 v(xdut.xs2.xoa2.cmx)=1
.nodeset v(xdut.xs3.xoa1.cmx)=1 v(xdut.xs3.xoa2.cmx)=1 v(xdut.xs3.xoa1_cmx)=1 v(xdut.xs3.xoa2_cmx)=1
