# Slack of the routed logic at each Liberty file, from the flow's own extraction
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set corners {ss_n40C_1v60 ss_100C_1v60 ff_n40C_1v95 ff_100C_1v95}

define_corners {*}$corners
foreach corner $corners {
  read_liberty -corner $corner $liberty/sky130_fd_sc_hd__$corner.lib
}
read_db $::env(TUNE_RESULTS)/6_final.odb
read_spef $::env(TUNE_RESULTS)/6_final.spef
set ::clock_tree_built 1
source $::env(TUNE_SDC)

# Setup and hold at every corner
foreach corner $corners {
  puts "slack $corner setup [format %.4f [worst_slack -corner $corner -max]]"
  puts "slack $corner hold [format %.4f [worst_slack -corner $corner -min]]"
}
check_setup -verbose

# Logic cells and their area, without fill, taps and decaps
set count 0
set area 0.0
set block [ord::get_db_block]
set dbu [[$block getDataBase] getDbuPerMicron]
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[regexp {__(fill|tapvpwrvgnd|decap)_} [$master getName]]} continue
  incr count
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}
puts "cells $count"
puts "cell_area [format %.1f $area]"
puts "report complete"
