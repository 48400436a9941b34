* rosbiq_bias: wide-swing cascoded nfet mirror, 10 uA in, seven 20 uA sinks out

.subckt rosbiq_bias iref ibias1 ibias2 ibias3 ibias4 ibias5 ibias6 ibias7 vdd vss

* input branch, iref sits at one Vgs
XMin xin iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1 uA/um, low vdsat for the compliance
XMcasin iref vcasc xin vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same density as XMcas1..6

* cascode gate bias
* XMcasbias runs at a tenth of the mirror's W/L. This leaves the bottom
* devices about 0.1 V above vdsat, and the cascodes still 0.16 V at ss -40 C.
XMsink pdiode iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 uA into the pfet diode
XMpdiode pdiode pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ long for a steady copy
XMpsource vcasc pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 uA into XMcasbias
XMcasbias vcasc vcasc vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ W/L of XMin over ten

* outputs
XMout1 xout1 iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2x XMin, 20 uA
XMcas1 ibias1 vcasc xout1 vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2x XMcasin
XMout2 xout2 iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2x XMin
XMcas2 ibias2 vcasc xout2 vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2x XMcasin
XMout3 xout3 iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2x XMin
XMcas3 ibias3 vcasc xout3 vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2x XMcasin
XMout4 xout4 iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2x XMin
XMcas4 ibias4 vcasc xout4 vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2x XMcasin
XMout5 xout5 iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2x XMin
XMcas5 ibias5 vcasc xout5 vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2x XMcasin
XMout6 xout6 iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2x XMin
XMcas6 ibias6 vcasc xout6 vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2x XMcasin
XMout7 xout7 iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2x XMin, the replica's, gated there by run
XMcas7 ibias7 vcasc xout7 vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2x XMcasin

* wiring, the gate lines run to all seven outputs
Cwire_iref iref vss 30f
Cwire_vcasc vcasc vss 30f
Cwire_pdiode pdiode vss 3f

.ends rosbiq_bias
