* rosbiq_switch: one transmission-gate unit of the trim and range banks

.subckt rosbiq_switch a b on vcm vdd vss

* pass devices
* The nfet sits in a deep n-well tub with its p-well tied to vcm. With the body
* at vss instead, its on-resistance at ss, 1.62 V, -40 C is 18 times higher.
XMn a on b vcm sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 1.22 kohm at ss -40 C, so trim branches take 4, 2 and 1 units
XMp a onb b vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ conducts only when fast and hot, kept small for the virtual-ground load

* local inverter
XMinvn onb on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static load
XMinvp onb on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, static load

* wire loads
Cwire_onb onb vss 1f
Cwire_a a vss 2f
Cwire_b b vss 2f

.ends rosbiq_switch
