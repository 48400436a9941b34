* ROSBIQ static supplies, reference and pins

Vdd vdd 0 {vdd}
Vss vss 0 0
* vcm_level moves only in the vcm window run
.param vcm_level=0.85
Vcm vcm 0 {vcm_level}
Iref vdd iref 10u

* range 0 and trim code 4 until the control section sets them
Vrange range 0 0
Vtrim2 trim2 0 {vdd}
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0
