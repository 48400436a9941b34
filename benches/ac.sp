ROSBIQ AC response, both ranges, searched and nominal trim code
.include cells.inc
.include pins.inc
.include fixture.inc
.include nodeset.inc

Vdacp dacp vcm dc 0 ac 0.5
Vdacn dacn vcm dc 0 ac 0.5 180

.include trim_search.ctl
.include cm_check.ctl

.control
* response at the searched code, both ranges, for the datasheet plot
set wr_singlescale
foreach rng 0 1
  alter vrange dc = $rng*$vsup
  ac dec 50 100k 30meg
  let response_db = db(v(outp) - v(outn))
  wrdata response_range{$rng}.txt response_db
end
alter vrange dc = 0

echo "fc_5m_mhz = $fc_0_0"
echo "fc_2m5_mhz = $fc_0_1"
echo "fc0_5m_mhz = $fc_1_0"
echo "fc0_2m5_mhz = $fc_1_1"
echo "ripple_5m_db = $ripple_0_0"
echo "ripple_2m5_db = $ripple_0_1"
echo "atten_5m_db = $atten_0_0"
echo "atten_2m5_db = $atten_0_1"
.endc
.end
