ROSBIQ complex response of both ranges at the searched trim code, for the group-delay record
.include cells.inc
.include pins.inc
.include fixture.inc
.include nodeset.inc

Vdacp dacp vcm dc 0 ac 0.5
Vdacn dacn vcm dc 0 ac 0.5 180

.include trim_search.ctl
.include cm_check.ctl

.control
* real and imaginary parts, 100 points a decade, read by records/group_delay.py
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
foreach rng 0 1
  alter vrange dc = $rng*$vsup
  ac dec 100 5k 20meg
  let response = v(outp) - v(outn)
  wrdata complex_range{$rng}.txt response
  destroy all
end
alter vrange dc = 0

echo "fc_5m_mhz = $fc_0_0"
echo "fc_2m5_mhz = $fc_0_1"
.endc
.end
