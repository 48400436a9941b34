* Ideal second-order low-pass with the rosbiq_core ports
.param f_code4=5e6 q_ideal=0.70710678 range_ratio=2 cubic=0 noise_ohm=1 noise_through_filter=0 cm_offset=0

.subckt cm_taps vcm offset=0
Rbp band_p vcm 1k
Rbn band_n vcm 1k
Vlp low_p vcm {offset}
Vln low_n vcm {offset}
.ends

* Gm-C loop whose gm follows the trim conductance and falls by range_ratio in the slow range
.subckt rosbiq_core inp inn outp outn vcm iref range trim2 trim1 trim0 ibias7 vdd vss
.param cunit=1p gm_code4={2*3.14159265*cunit*f_code4}
Bscale scale 0 v = (0.7813 + 0.3047*(1-v(trim2)/vdd) + 0.1484*(1-v(trim1)/vdd) + 0.0703*(1-v(trim0)/vdd)) / (1 + (range_ratio - 1)*v(range)/vdd)
Bx1 0 x1 i = gm_code4*v(scale)*(v(inp)-v(inn)+noise_through_filter*v(nz)-v(x2)-v(x1)/q_ideal)
Bx2 0 x2 i = gm_code4*v(scale)*v(x1)
C1 x1 0 {cunit}
C2 x2 0 {cunit}
Rkeep1 x1 0 1e12
Rkeep2 x2 0 1e12
Rnoise nz 0 {noise_ohm}
Bout y 0 v = v(x2) + (1 - noise_through_filter)*v(nz) + cubic*v(x2)*v(x2)*v(x2)
Eoutp outp vcm y 0 0.5
Eoutn outn vcm y 0 -0.5
Riref iref vss 60k
Rs1p s1_p vcm 1k
Rs1n s1_n vcm 1k
Rs2p s2_p vcm 1k
Rs2n s2_n vcm 1k
XS1 vcm cm_taps
XS2 vcm cm_taps
XS3 vcm cm_taps offset={cm_offset}
.ends
