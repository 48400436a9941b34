* ROSBIQ test fixture: DAC source resistance and V-I load

* The static benches hold the filter's core, with the trim pins on the sections'
* code lines as the idle loop's mux gives them. The idle loop costs three times
* the Newton time of the core, and the supply bench holds it.
XDUT inp inn outp outn vcm iref range trim2 trim1 trim0 ibias7 vdd vss rosbiq_core

* DAC outputs dacp and dacn are driven by the deck, centred on vcm
Rdacp dacp inp 1k
Rdacn dacn inn 1k

Rloadp outp vcm 10k
Rloadn outn vcm 10k
Cloadp outp vss 2p
Cloadn outn vss 2p
