* Op-amp output common modes against vcm, from the last point of the current plot
.control
let cm_s1_oa1 = (v(xdut.xs1.band_p) + v(xdut.xs1.band_n))/2
let cm_s1_oa2 = (v(xdut.s1_p) + v(xdut.s1_n))/2
let cm_s2_oa1 = (v(xdut.xs2.band_p) + v(xdut.xs2.band_n))/2
let cm_s2_oa2 = (v(xdut.s2_p) + v(xdut.s2_n))/2
let cm_s3_oa1 = (v(xdut.xs3.band_p) + v(xdut.xs3.band_n))/2
let cm_s3_oa2 = (v(xdut.xs3.low_p) + v(xdut.xs3.low_n))/2
let vcm_level = v(vcm)
let points = length(vcm_level)
if points > 1
  let vcm_level = vcm_level[points - 1]
end
set cm_bad = 0
foreach amp s1_oa1 s1_oa2 s2_oa1 s2_oa2 s3_oa1 s3_oa2
  let cm_now = cm_{$amp}
  if points > 1
    let cm_now = cm_now[points - 1]
  end
  echo "cm_{$amp}_v = $&cm_now"
  if abs(cm_now - vcm_level) > 0.05
    set cm_bad = 1
  end
end
if $cm_bad = 1
  echo "Error: an op-amp output common mode is more than 50 mV from vcm (dead operating point?)"
  quit 1
end
.endc
