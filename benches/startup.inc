* ROSBIQ start-up case: dead outputs, one vdd ramp and one iref and vcm timing
* The deck sets vdd_ramp and late before it includes this file.

.param ref_start={late} ref_end={late + vdd_ramp}
.csparam ramp_end={vdd_ramp}

Vdd vdd 0 pwl(0 0 {vdd_ramp} {vdd})
Vss vss 0 0
Vcm vcm 0 pwl({ref_start} 0 {ref_end} 0.85)
Iref vdd iref pwl({ref_start} 0 {ref_end} 10u)

* 5 MHz range, trim code 4
Vrange range 0 0
Vtrim2 trim2 vdd 0
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0

.include fixture.inc
Vdacp dacp vcm 0
Vdacn dacn vcm 0

* every op-amp output starts at 0 V
.ic v(xdut.xs1.band_p)=0 v(xdut.xs1.band_n)=0 v(xdut.s1_p)=0 v(xdut.s1_n)=0
.ic v(xdut.xs2.band_p)=0 v(xdut.xs2.band_n)=0 v(xdut.s2_p)=0 v(xdut.s2_n)=0
.ic v(xdut.xs3.band_p)=0 v(xdut.xs3.band_n)=0 v(xdut.xs3.low_p)=0 v(xdut.xs3.low_n)=0

.control
set num_threads=1

* Keep only what the settling measure reads, since a 120 us run of every
* node and device current costs more than the simulation itself.
save v(vdd) v(vcm)
foreach node xs1.band s1 xs2.band s2 xs3.band xs3.low
  save v(xdut.{$node}_p) v(xdut.{$node}_n)
end

* 21 us after the ramp covers the 20 us row. The slow ramp allows a
* longer step, and the step control still shortens it where anything moves.
let stop = ramp_end + 21u
let step_max = ramp_end/200
if step_max < 100n
  let step_max = 100n
end
tran 10n $&stop 0 $&step_max

* every op-amp's output common mode against vdd, for the ramps' records
let cm_s1_oa1 = (v(xdut.xs1.band_p) + v(xdut.xs1.band_n))/2
let cm_s1_oa2 = (v(xdut.s1_p) + v(xdut.s1_n))/2
let cm_s2_oa1 = (v(xdut.xs2.band_p) + v(xdut.xs2.band_n))/2
let cm_s2_oa2 = (v(xdut.s2_p) + v(xdut.s2_n))/2
let cm_s3_oa1 = (v(xdut.xs3.band_p) + v(xdut.xs3.band_n))/2
let cm_s3_oa2 = (v(xdut.xs3.low_p) + v(xdut.xs3.low_n))/2
set wr_singlescale
set wr_vecnames
wrdata startup_cm.txt v(vdd) cm_s1_oa1 cm_s1_oa2 cm_s2_oa1 cm_s2_oa2 cm_s3_oa1 cm_s3_oa2

* Settling is judged against the final vcm, so outputs that sit at 0 V
* before vcm arrives do not count as settled.
let error = 0*v(vdd)
foreach node xs1.band s1 xs2.band s2 xs3.band xs3.low
  let next = abs((v(xdut.{$node}_p) + v(xdut.{$node}_n))/2 - 0.85)
  let error = (error + next + abs(error - next))/2
end
let points = length(error)
let settle_us = 1000
if error[points - 1] < 0.01
  let cross = -1
  meas tran cross when error=0.01 fall=last
  if cross > 0
    let settle_us = 1e6*(cross - ramp_end)
    if settle_us < 0
      let settle_us = 0
    end
  end
end
echo "settle_us = $&settle_us"
.endc
.include cm_check.ctl
