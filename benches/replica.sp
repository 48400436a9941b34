ROSBIQ tuning replica and comparator: output at every code, start-up and current
.include ../spice/rosbiq_opamp.spice
.include ../spice/rosbiq_decoder.spice
.include ../spice/rosbiq_bias.spice
.include ../spice/rosbiq_tune_replica.spice
.include ../spice/rosbiq_comparator.spice

* supplies, the loop's own so that its current reads alone
Vdd vdd 0 {vdd}
Vddt vddt 0 {vdd}
Vss vss 0 0
Vcm vcm 0 0.85
Iref vdd iref 10u

XBIAS iref ibias1 ibias2 ibias3 ibias4 ibias5 ibias6 ibias7 vdd vss rosbiq_bias
XREP outp outn thp thn vcm ibias7 run int_reset int_step trial2 trial1 trial0 vddt vss rosbiq_tune_replica
XCMP outp outn thp thn strobe run cmp vcm vddt vss rosbiq_comparator
Cload_cmp cmp vss 5f

* the logic's sequence at 32 MHz: run at 0.1 us, a 256-period wait, then one
* trial of 75 periods for each code from 0 to 7
.param tclk=31.25n start=8.1u trial=2.34375u edge=0.2n
Vrun run 0 pwl(0 0 100n 0 100.2n {vdd})
Vreset int_reset 0 pulse({vdd} 0 {start + 8*tclk} {edge} {edge} {67*tclk - edge} {trial})
Vstep int_step 0 pulse(0 {vdd} {start + 9*tclk} {edge} {edge} {64*tclk - edge} {trial})
Vstrobe strobe 0 pulse(0 {vdd} {start + 74*tclk} {edge} {edge} {tclk - edge} {trial})
Vtrial0 trial0 0 pulse(0 {vdd} {start + trial} {edge} {edge} {trial - edge} {2*trial})
Vtrial1 trial1 0 pulse(0 {vdd} {start + 2*trial} {edge} {edge} {2*trial - edge} {4*trial})
Vtrial2 trial2 0 pulse(0 {vdd} {start + 4*trial} {edge} {edge} {4*trial - edge} {8*trial})

* output common-mode error of the replica's op-amp
Bcm cm_error 0 v = abs((v(outp) + v(outn))/2 - v(vcm))

.control
set num_threads=1
save v(outp) v(outn) v(thp) v(thn) v(cmp) v(cm_error) i(vddt) i(vcm) v(xcmp.sum_a) v(xcmp.sum_b)
tran 1n 26.85u
rusage all

* idle current before run, and the loop's current during the last trial
meas tran idle_a avg i(vddt) from=20n to=90n
meas tran idle_vcm_a avg i(vcm) from=20n to=90n
meas tran run_a avg i(vddt) from=24.5u to=26.8u
let idle_ua = -1e6*idle_a
let idle_vcm_ua = -1e6*idle_vcm_a
let run_ma = -1e3*run_a
echo "idle_ua = $&idle_ua"
echo "idle_vcm_ua = $&idle_vcm_ua"
echo "run_ma = $&run_ma"
if run_ma < 0.5
  echo "Error: the replica drew no current while running"
  quit 1
end

* start-up: last time the output CM is 10 mV off vcm within the wait, and its
* peak-to-peak over the wait's last 2 us
meas tran settle_at when v(cm_error)=0.01 fall=last from=0.1u to=8.1u
meas tran cm_pp_mv pp v(cm_error) from=6.1u to=8.1u
let startup_us = 1e6*(settle_at - 0.1u)
let cm_pp_mv = 1e3*cm_pp_mv
echo "startup_us = $&startup_us"
echo "cm_pp_mv = $&cm_pp_mv"

* output at the strobe's rising edge and cmp at the end of its period
let vout_diff = v(outp) - v(outn)
let vth_diff = v(thp) - v(thn)
let summed = v(xcmp.sum_a) - v(xcmp.sum_b)
let outputs = vector(8)
let thresholds = vector(8)
let code = 0
while code < 8
  let at = 8.1u + code*2.34375u + 74*31.25n
  let at_cmp = at + 30n
  let vout = -1
  let vth = -1
  let cmp_v = -1
  let sum_v = -1e3
  meas tran vout find vout_diff at=$&at
  meas tran sum_v find summed at=$&at
  meas tran vth find vth_diff at=$&at
  meas tran cmp_v find v(cmp) at=$&at_cmp
  if vout < -0.5 | vth < -0.5 | cmp_v < -0.5 | sum_v < -1e2
    echo "Error: a strobe measure found nothing"
    quit 1
  end
  let c = code
  set c = "$&c"
  let outputs[code] = vout
  let thresholds[code] = vth
  let ratio = vout/vth
  echo "vout_code{$c} = $&vout"
  echo "vth_code{$c} = $&vth"
  echo "ratio_code{$c} = $&ratio"
  echo "cmp_code{$c} = $&cmp_v"
  * the comparator's summing nodes against the pins, referred to the pins
  let lag_mv = 1e3*(2*sum_v - (vout - vth))
  echo "summing_error_mv_code{$c} = $&lag_mv"
  let code = code + 1
end

* The trip, in codes: where the output meets the threshold, between the two
* codes that bracket it, on the steps' log scale. The threshold moves a little
* with the output, since the comparator's summing resistors load its string.
* Past either end, it is extrapolated from the nearest step.
let trip_code = -1
if outputs[0] < thresholds[0]
  let trip_code = ln(outputs[0]/thresholds[0])/ln(outputs[0]/outputs[1])
end
if outputs[7] > thresholds[7]
  let trip_code = 7 + ln(outputs[7]/thresholds[7])/ln(outputs[6]/outputs[7])
end
let code = 0
while code < 7
  let above = outputs[code] - thresholds[code]
  let below = outputs[code + 1] - thresholds[code + 1]
  if above > 0 & below <= 0
    let fraction = above/(above - below)
    let trip_v = outputs[code] + fraction*(outputs[code + 1] - outputs[code])
    let trip_code = code + ln(outputs[code]/trip_v)/ln(outputs[code]/outputs[code + 1])
  end
  let code = code + 1
end
echo "trip_code = $&trip_code"
.endc
.end
