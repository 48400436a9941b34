ROSBIQ second section alone, fitted Q in both ranges at its trim code
.include ../spice/rosbiq_opamp.spice
.include ../spice/rosbiq_bias.spice
.include ../spice/rosbiq_biquad2.spice
.include ../spice/rosbiq_biquad3.spice
.include pins.inc

XBIAS iref ibias1 ibias2 ibias3 ibias4 ibias5 ibias6 ibias7 vdd vss rosbiq_bias
XDUT inp inn outp outn vcm range trim2 trim1 trim0 ibias1 ibias2 vdd vss rosbiq_biquad2

* S1's closed-loop output, about 5 ohm a side
Rsrcp srcp inp 5
Rsrcn srcn inn 5
Vdacp srcp vcm dc 0 ac 0.5
Vdacn srcn vcm dc 0 ac 0.5 180

* S3 as the load, on the same trim and range, with the V-I input behind it
XLOAD outp outn loadp loadn vcm range trim2 trim1 trim0 ibias3 ibias4 vdd vss rosbiq_biquad3
Rloadp loadp vcm 10k
Rloadn loadn vcm 10k
Cloadp loadp vss 2p
Cloadn loadn vss 2p

* op-amp outputs start their operating point at vcm
.nodeset v(xdut.band_p)=0.85 v(xdut.band_n)=0.85 v(outp)=0.85 v(outn)=0.85
.nodeset v(xload.band_p)=0.85 v(xload.band_n)=0.85 v(xload.low_p)=0.85 v(xload.low_n)=0.85
.include nodeset_section.inc

* The trim search looks for the section's own -3 dB point, 1.167 f0 at Q 0.853
.control
set trim_target = 5.090e6
set sweep_stop = 8.724e6
set oa2_p = outp
set oa2_n = outn
.endc
.include section.inc
.end
