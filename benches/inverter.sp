ROSBIQ standard-cell check: inv_1 delay against the kit's Liberty table
* The kit's cell netlists size devices in metres with a u suffix (w=650000u),
* which is right only under the models' own scale option. This deck drives
* one inv_1 at a point of its tt table (0.1225 ns input slew, 20 to 80%, and
* 9.52 fF load), where the table gives 0.0873 ns falling and 0.1211 ns rising.
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

Vdd vdd 0 {vdd}
Vss vss 0 0

* 0 to 100% ramp of 0.1225/0.6 ns
Vin in 0 pwl(0 0 1n 0 {1n + 0.2041n} {vdd} 3n {vdd} {3n + 0.2041n} 0)
XINV in vss vss vdd vdd out sky130_fd_sc_hd__inv_1
Cload out 0 9.5206f

.control
set num_threads=1
tran 1p 5n
let half = v(vdd)[0]/2
let fall_s = -1
let rise_s = -1
meas tran fall_s trig v(in) val=$&half rise=1 targ v(out) val=$&half fall=1
meas tran rise_s trig v(in) val=$&half fall=1 targ v(out) val=$&half rise=1
if fall_s <= 0 | rise_s <= 0
  echo "Error: no inverter edge measured"
  quit 1
end
let fall_ns = fall_s*1e9
let rise_ns = rise_s*1e9
echo "inv_fall_ns = $&fall_ns"
echo "inv_rise_ns = $&rise_ns"
.endc
.end
