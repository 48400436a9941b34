* Three ideal second-order sections with the rosbiq_core ports, each with its own gain and cubic
.param f1=3.724e6 q1=0.5332 gain1=-1.0 cubic1=0.02
.param f2=4.362e6 q2=0.8534 gain2=1.2 cubic2=-0.03
.param f3=4.920e6 q3=2.629 gain3=-0.8 cubic3=0.01
.param range_ratio=2

* Gm-C loop whose gm follows the trim conductance (1 at code 4) and falls by range_ratio in the slow range
.subckt ideal_section inp inn outp outn vcm range trim2 trim1 trim0 vdd f0=5e6 q=0.7 gain=1 cubic=0
.param cunit=1p gm_code4={2*3.14159265358979*cunit*f0}
Bscale scale 0 v = (0.7813 + 0.3047*(1-v(trim2)/vdd) + 0.1484*(1-v(trim1)/vdd) + 0.0703*(1-v(trim0)/vdd)) / (1 + (range_ratio - 1)*v(range)/vdd)
Bx1 0 x1 i = gm_code4*v(scale)*(gain*(v(inp)-v(inn)) - v(x2) - v(x1)/q)
Bx2 0 x2 i = gm_code4*v(scale)*v(x1)
C1 x1 0 {cunit}
C2 x2 0 {cunit}
Rkeep1 x1 0 1e12
Rkeep2 x2 0 1e12
Bout y 0 v = v(x2) + cubic*v(x2)*v(x2)*v(x2)
Eoutp outp vcm y 0 0.5
Eoutn outn vcm y 0 -0.5
.ends

* op-amp output nodes for the CM check
.subckt cm_taps vcm
Rbp band_p vcm 1k
Rbn band_n vcm 1k
Rlp low_p vcm 1k
Rln low_n vcm 1k
.ends

.subckt rosbiq_core inp inn outp outn vcm iref range trim2 trim1 trim0 ibias7 vdd vss
XA1 inp inn s1_p s1_n vcm range trim2 trim1 trim0 vdd ideal_section f0={f1} q={q1} gain={gain1} cubic={cubic1}
XA2 s1_p s1_n s2_p s2_n vcm range trim2 trim1 trim0 vdd ideal_section f0={f2} q={q2} gain={gain2} cubic={cubic2}
XA3 s2_p s2_n outp outn vcm range trim2 trim1 trim0 vdd ideal_section f0={f3} q={q3} gain={gain3} cubic={cubic3}
Riref iref vss 60k
XS1 vcm cm_taps
XS2 vcm cm_taps
XS3 vcm cm_taps
.ends

* the sections themselves are above, so no schematic of them is included
.subckt rosbiq_biquad1 inp inn
.ends
.subckt rosbiq_biquad2 inp inn
.ends
