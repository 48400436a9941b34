ROSBIQ tuning comparator: input offset and decision time at a threshold of 0.75 V
.include ../spice/rosbiq_comparator.spice

Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 0.85

* The replica's outputs sit about vcm and the threshold taps about vdd/2.
* e is (inp - inn) - (thp - thn) at the pins.
.param vth=0.75 eoff=0 toggle=0 tclk=31.25n edge=0.2n
Vthp thp 0 {vdd/2 + vth/2}
Vthn thn 0 {vdd/2 - vth/2}
Vpos pos 0 {0.85 + vth/2}
Vneg neg 0 {0.85 - vth/2}
Einp inp pos e 0 0.5
Einn inn neg e 0 -0.5

* A strobe every eighth period from 0.5 us, so that the latch's kickback has
* died away by the next one, as it has in a run. e ramps by 0.1 mV a strobe,
* or toggles by +-1 mV about eoff at every strobe.
Vrun run 0 pwl(0 0 100n 0 100.2n {vdd})
Vstrobe strobe 0 pulse(0 {vdd} 0.5u {edge} {edge} {tclk - edge} {8*tclk})
Vramp e square pwl(0 {-6m*(1 - toggle)} 0.5u {-6m*(1 - toggle)} 30.5u {6m*(1 - toggle)})
Vsquare square 0 pulse({eoff - 1m*toggle} {eoff + 1m*toggle} {0.5u - 4*tclk} 1n 1n {8*tclk - 1n} {16*tclk})
XCMP inp inn thp thn strobe run cmp vcm vdd vss rosbiq_comparator
Cload cmp vss 5f

.control
set num_threads=1
save v(cmp) v(strobe) v(e) i(vdd)
* The step limit keeps ngspice off a breakpoint clash at the strobe's edges,
* which stopped a run with 0.1 ns steps at a timestep too small.
tran 0.2n 30.7u 0 1n
let last = time[length(time) - 1]
if last < 30.69u
  echo "Error: the ramp's transient stopped early"
  quit 1
end
meas tran idle_a avg i(vdd) from=20n to=90n
let idle_ua = -1e6*idle_a
echo "idle_ua = $&idle_ua"

* offset: e at the last strobe before cmp first rises
let flip = -1
meas tran flip when v(cmp)=0.9 rise=1 from=0.5u
if flip < 0
  echo "Error: cmp never rose on the ramp"
  quit 1
end
let strobes = floor((flip - 0.5u)/250n)
let at = 0.5u + strobes*250n + 1n
meas tran offset find v(e) at=$&at
let offset_mv = 1e3*offset
let offset_pct = 100*offset/0.75
echo "offset_mv = $&offset_mv"
echo "offset_pct = $&offset_pct"

* decision time with e 1 mV either side of the offset
alterparam eoff = $&offset
alterparam toggle = 1
reset
tran 0.2n 2.7u 0 1n
let last = time[length(time) - 1]
if last < 2.69u
  echo "Error: the toggle's transient stopped early"
  quit 1
end
let worst = 0
let edge_n = 1
while edge_n < 9
  let delay = -1
  meas tran delay trig v(strobe) val=0.9 rise=$&edge_n targ v(cmp) val=0.9 cross=$&edge_n
  if delay < 0
    echo "Error: cmp missed a toggle"
    quit 1
  end
  if delay > worst
    let worst = delay
  end
  let edge_n = edge_n + 1
end
let decision_ns = 1e9*worst
echo "decision_ns = $&decision_ns"
meas tran run_a avg i(vdd) from=0.5u to=2.5u
let run_ua = -1e6*run_a
echo "run_ua = $&run_ua"
.endc
.end
