* Ideal fully differential op-amp with two poles in each loop
.subckt rosbiq_opamp inp inn outp outn vcm ibias vdd vss
Gd1 0 d1 inp inn 1m
Rd1 d1 0 1meg
Cd1 d1 0 {1/(2*3.14159265*1e6*1meg)}
Gd2 0 d2 d1 0 1m
Rd2 d2 0 1k
Cd2 d2 0 {1/(2*3.14159265*100e6*1k)}
Gc1 0 c1 vcm cmsense 1m
Rc1 c1 0 100k
Cc1 c1 0 {1/(2*3.14159265*1e6*100k)}
Gc2 0 c2 c1 0 1m
Rc2 c2 0 1k
Cc2 c2 0 {1/(2*3.14159265*200e6*1k)}
Ecp st1p 0 value={0.85 + v(c2) + v(d2)/2}
Ecn st1n 0 value={0.85 + v(c2) - v(d2)/2}
Rop st1p outp 10
Ron st1n outn 10
Rsensep outp cmsense 30k
Rsensen outn cmsense 30k
Rbias vdd ibias 40k
.ends
