ROSBIQ start-up from dead outputs, 1 us vdd ramp, iref and vcm on time
.include cells.inc
.param vdd_ramp=1u late=0
.include startup.inc
.end
