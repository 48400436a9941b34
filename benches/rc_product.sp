ROSBIQ RC product of one resistor segment and one MIM unit as the sections draw them
* a 35.57 um res_high_po segment at 1.41 um, the width of the main legs, and a 3 pF MIM unit
Vr rtop 0 dc 1
XR rtop 0 0 sky130_fd_pr__res_high_po w=1.41 l=35.57
Vc ctop 0 dc 0 ac 1
XC ctop 0 sky130_fd_pr__cap_mim_m3_1 w=38.57 l=38.57

.control
set num_threads=1
op
let r_ohm = -1/i(vr)
echo "r_ohm = $&r_ohm"
* the op plot's vectors are gone once the ac plot is current
set r_value = "$&r_ohm"
ac lin 1 1meg 1meg
let c_pf = -imag(i(vc))/(2*pi*1e6)*1e12
echo "c_pf = $&c_pf"
let rc_ns = $r_value*c_pf*1e-3
echo "rc_ns = $&rc_ns"
.endc
.end
