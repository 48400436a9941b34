* Op-amp outputs start their operating point at vcm. Without this every
* operating point of the extracted filter fell back to gmin stepping, which
* took two thirds of an ac run. A dead state would still fail the CM check.
.nodeset v(xdut.xs1.band_p)=0.85 v(xdut.xs1.band_n)=0.85 v(xdut.s1_p)=0.85 v(xdut.s1_n)=0.85
.nodeset v(xdut.xs2.band_p)=0.85 v(xdut.xs2.band_n)=0.85 v(xdut.s2_p)=0.85 v(xdut.s2_n)=0.85
.nodeset v(xdut.xs3.band_p)=0.85 v(xdut.xs3.band_n)=0.85 v(xdut.xs3.low_p)=0.85 v(xdut.xs3.low_n)=0.85
