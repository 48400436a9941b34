* rosbiq_filter: sixth-order transmit baseband filter and its tuning loop

.subckt rosbiq_filter inp inn outp outn vcm iref range trim2 trim1 trim0 auto clk rst_n tune done code2 code1 code0 vdd vss

XCORE inp inn outp outn vcm iref range code2 code1 code0 ibias7 vdd vss rosbiq_core

* tuning loop, code2..code0 are the trim pins until a run completes with auto high
XTUNE clk rst_n tune auto trim2 trim1 trim0 ibias7 vcm done code2 code1 code0 vdd vss rosbiq_tune

* wire loads, the code lines run to all three sections
Cwire_code2 code2 vss 40f
Cwire_code1 code1 vss 40f
Cwire_code0 code0 vss 40f

.ends rosbiq_filter
