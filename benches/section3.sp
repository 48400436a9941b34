ROSBIQ third section alone, fitted Q in both ranges at its trim code
.include ../spice/rosbiq_opamp.spice
.include ../spice/rosbiq_bias.spice
.include ../spice/rosbiq_biquad3.spice
.include pins.inc

XBIAS iref ibias1 ibias2 ibias3 ibias4 ibias5 ibias6 ibias7 vdd vss rosbiq_bias
XDUT inp inn outp outn vcm range trim2 trim1 trim0 ibias1 ibias2 vdd vss rosbiq_biquad3

* S2's closed-loop output, about 5 ohm a side up to 5 MHz at tt
Rsrcp srcp inp 5
Rsrcn srcn inn 5
Vdacp srcp vcm dc 0 ac 0.5
Vdacn srcn vcm dc 0 ac 0.5 180

* V-I input, behind the 150 ohm inside the section
Rloadp outp vcm 10k
Rloadn outn vcm 10k
Cloadp outp vss 2p
Cloadn outn vss 2p

* op-amp outputs start their operating point at vcm
.nodeset v(xdut.band_p)=0.85 v(xdut.band_n)=0.85 v(xdut.low_p)=0.85 v(xdut.low_n)=0.85
.include nodeset_section.inc

* The trim search looks for the section's own -3 dB point, 1.514 f0 at Q 2.629
.control
set trim_target = 7.448e6
set sweep_stop = 9.84e6
set oa2_p = xdut.low_p
set oa2_n = xdut.low_n
.endc
.include section.inc
.end
