* Shared part of the section benches. The deck sets the section's source, load,
* trim_target, sweep_stop (about 2 f0 in the 5 MHz range) and the nodes of OA2's outputs.
.include trim_search.ctl

.control
* both op-amps' output common modes
let vcm_level = v(vcm)
let cm_oa1 = (v(xdut.band_p) + v(xdut.band_n))/2
let cm_oa2 = (v($oa2_p) + v($oa2_n))/2
echo "cm_oa1_v = $&cm_oa1"
echo "cm_oa2_v = $&cm_oa2"
if abs(cm_oa1 - vcm_level) > 0.05 | abs(cm_oa2 - vcm_level) > 0.05
  echo "Error: an op-amp output common mode is more than 50 mV from vcm (dead operating point?)"
  quit 1
end

* responses for the Q fit, up to twice f0
set wr_singlescale
foreach rng 0 1
  alter vrange dc = $rng*$vsup
  let f_stop = $sweep_stop/(1 + $rng)
  ac lin 200 10k $&f_stop
  let response = (v(outp) - v(outn))/(v(srcp) - v(srcn))
  wrdata section_range{$rng}.txt response
  destroy all
end
.endc
