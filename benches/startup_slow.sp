ROSBIQ start-up from dead outputs, 100 us vdd ramp, iref and vcm on time
.include cells.inc
.param vdd_ramp=100u late=0
.include startup.inc
.end
