ROSBIQ first section alone, fitted Q in both ranges at its trim code
.include ../spice/rosbiq_opamp.spice
.include ../spice/rosbiq_bias.spice
.include ../spice/rosbiq_biquad1.spice
.include ../spice/rosbiq_biquad2.spice
.include pins.inc

XBIAS iref ibias1 ibias2 ibias3 ibias4 ibias5 ibias6 ibias7 vdd vss rosbiq_bias
XDUT inp inn outp outn vcm range trim2 trim1 trim0 ibias1 ibias2 vdd vss rosbiq_biquad1

* the DAC through 1 kohm a side, which is part of R1
Rsrcp srcp inp 1k
Rsrcn srcn inn 1k
Vdacp srcp vcm dc 0 ac 0.5
Vdacn srcn vcm dc 0 ac 0.5 180

* S2 as the load, on the same trim and range
XLOAD outp outn loadp loadn vcm range trim2 trim1 trim0 ibias3 ibias4 vdd vss rosbiq_biquad2

* op-amp outputs start their operating point at vcm
.nodeset v(xdut.band_p)=0.85 v(xdut.band_n)=0.85 v(outp)=0.85 v(outn)=0.85
.nodeset v(xload.band_p)=0.85 v(xload.band_n)=0.85 v(loadp)=0.85 v(loadn)=0.85
.include nodeset_section.inc

* The trim search looks for the section's own -3 dB point, 0.705 f0 at Q 0.533
.control
set trim_target = 2.624e6
set sweep_stop = 7.448e6
set oa2_p = outp
set oa2_n = outn
.endc
.include section.inc
.end
