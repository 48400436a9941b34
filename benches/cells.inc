* ROSBIQ cells, leaves first
.include ../spice/rosbiq_opamp.spice
.include ../spice/rosbiq_decoder.spice
.include ../spice/rosbiq_bias.spice
.include ../spice/rosbiq_biquad1.spice
.include ../spice/rosbiq_biquad2.spice
.include ../spice/rosbiq_biquad3.spice
.include ../spice/rosbiq_tune_replica.spice
.include ../spice/rosbiq_comparator.spice
.include ../build/logic/rosbiq_tune_ctrl.spice
.include ../spice/rosbiq_tune.spice
.include ../spice/rosbiq_core.spice
.include ../spice/rosbiq_filter.spice
