* ROSBIQ test fixture: DAC source resistance and V-I load

XDUT inp inn outp outn vcm iref range trim2 trim1 trim0 auto clk rst_n tune done code2 code1 code0 vdd vss rosbiq_filter

* DAC outputs dacp and dacn are driven by the deck, centred on vcm
Rdacp dacp inp 1k
Rdacn dacn inn 1k

Rloadp outp vcm 10k
Rloadn outn vcm 10k
Cloadp outp vss 2p
Cloadn outn vss 2p
