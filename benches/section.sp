ROSBIQ third section alone, fitted Q in both ranges at its trim code
.include ../spice/rosbiq_opamp.spice
.include ../spice/rosbiq_bias.spice
.include ../spice/rosbiq_biquad3.spice
.include pins.inc

XBIAS iref ibias1 ibias2 ibias3 ibias4 ibias5 ibias6 vdd vss rosbiq_bias
XDUT inp inn outp outn vcm range trim2 trim1 trim0 ibias1 ibias2 vdd vss rosbiq_biquad3

* S2's closed-loop output, about 5 ohm a side up to 5 MHz at tt
Rsrcp srcp inp 5
Rsrcn srcn inn 5
Vdacp srcp vcm dc 0 ac 0.5
Vdacn srcn vcm dc 0 ac 0.5 180

* op-amp outputs start their operating point at vcm
.nodeset v(xdut.band_p)=0.85 v(xdut.band_n)=0.85 v(xdut.low_p)=0.85 v(xdut.low_n)=0.85
.include nodeset_section.inc

* V-I input, behind the 150 ohm inside the section
Rloadp outp vcm 10k
Rloadn outn vcm 10k
Cloadp outp vss 2p
Cloadn outn vss 2p

* The trim search looks for the section's own -3 dB point, 1.514 f0 at Q 2.629
.control
set trim_target = 7.448e6
.endc
.include trim_search.ctl

.control
* both op-amps' output common modes
let vcm_level = v(vcm)
let cm_oa1 = (v(xdut.band_p) + v(xdut.band_n))/2
let cm_oa2 = (v(xdut.low_p) + v(xdut.low_n))/2
echo "cm_s3_oa1_v = $&cm_oa1"
echo "cm_s3_oa2_v = $&cm_oa2"
if abs(cm_oa1 - vcm_level) > 0.05 | abs(cm_oa2 - vcm_level) > 0.05
  echo "Error: an op-amp output common mode is more than 50 mV from vcm (dead operating point?)"
  quit 1
end

* responses for the Q fit, up to twice f0
set wr_singlescale
foreach rng 0 1
  alter vrange dc = $rng*$vsup
  let f_stop = 9.84e6/(1 + $rng)
  ac lin 200 10k $&f_stop
  let response = (v(outp) - v(outn))/(v(srcp) - v(srcn))
  wrdata section_range{$rng}.txt response
  destroy all
end
.endc
.end
