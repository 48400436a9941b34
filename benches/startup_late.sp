ROSBIQ start-up from dead outputs, 1 us vdd ramp, iref and vcm 5 us late
.include cells.inc
.param vdd_ramp=1u late=5u
.include startup.inc
.end
