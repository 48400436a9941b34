* rosbiq_tune: RC tuning loop, replica integrator, comparator and logic

.subckt rosbiq_tune clk rst_n tune auto trim2 trim1 trim0 ibias vcm done code2 code1 code0 vdd vss

XREP outp outn thp thn vcm ibias run int_reset int_step trial2 trial1 trial0 vdd vss rosbiq_tune_replica
XCMP outp outn thp thn strobe run cmp vcm vdd vss rosbiq_comparator
XCTRL clk rst_n tune auto cmp trim2 trim1 trim0 run int_reset int_step strobe trial2 trial1 trial0 done code2 code1 code0 vdd vss rosbiq_tune_ctrl

* wire loads, the logic placed beside the replica
Cwire_outp outp vss 10f
Cwire_outn outn vss 10f
Cwire_thp thp vss 10f
Cwire_thn thn vss 10f
Cwire_cmp cmp vss 5f
Cwire_strobe strobe vss 5f
Cwire_run run vss 10f
Cwire_int_reset int_reset vss 10f
Cwire_int_step int_step vss 10f
Cwire_trial2 trial2 vss 10f
Cwire_trial1 trial1 vss 10f
Cwire_trial0 trial0 vss 10f

.ends rosbiq_tune
