* rosbiq_opamp_wired: rosbiq_opamp with estimated wire loads, written by spice/sections.py
* rosbiq_opamp: two-stage Miller fully differential op-amp with resistive CMFB

.subckt rosbiq_opamp_wired inp inn outp outn vcm ibias vdd vss

* bias, every current mirrored from XMbias
XMbias ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 1 uA/um keeps ibias near 0.42 V at ss -40 C
XMnref nbias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 20 uA copy
XMndiode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 1.25 uA/um, low Vgs for the tails
XMsink2 pload nbias vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 40 uA into the load reference
XMload2ref pload pload vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 4 uA/um so the second-stage loads stay small

* input pair, body on its own source
XMtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=288 l=0.5 ad=83.52 as=83.52 pd=576.58 ps=576.58 $ 18x XMndiode, about 320 uA, wide to stay saturated on 0.13 V at ss -40 C
XMinp st1p inp tail tail sky130_fd_pr__nfet_01v8 w=96 l=0.5 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ 2.8 mS for ft and input noise
XMinn st1n inn tail tail sky130_fd_pr__nfet_01v8 w=96 l=0.5 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ matches XMinp

* first-stage loads
* The loads are current sources that follow the input pair: their diode is
* fed through a replica of the pair whose source sits at the tail voltage,
* so a move of the input CM changes the loads and the tail alike and does
* not feed back through st1p and st1n. With the inputs at 0 V the replica
* is off and so are the loads.
* XMcmcas holds the diode's drain one pfet Vgs above vss, so the diode's
* Vds follows the loads' over supply.
XMld1p st1p cmload sld1p vdd sky130_fd_pr__pfet_01v8 w=84 l=0.35 ad=24.36 as=24.36 pd=168.58 ps=168.58 $ 3.5x XMcmload, about 205 uA, wide to leave the replica 0.2 V at ss -40 C
XMld1n st1n cmload sld1n vdd sky130_fd_pr__pfet_01v8 w=84 l=0.35 ad=24.36 as=24.36 pd=168.58 ps=168.58 $ 3.5x XMcmload
XMcmload cmd cmload scm vdd sky130_fd_pr__pfet_01v8 w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ load reference diode, about 60 uA
XMcmcas cmload vss cmd cmd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ wide for a low Vgs, cmd sits at 1.0 to 1.2 V, body on its own well so vdd does not move it
XRdeg1p vdd sld1p vss sky130_fd_pr__res_high_po w=2.85 l=1.4 $ 0.3 kohm
XRdeg1n vdd sld1n vss sky130_fd_pr__res_high_po w=2.85 l=1.4 $ 0.3 kohm
XRdegcm vdd scm vss sky130_fd_pr__res_high_po w=2.85 l=7.9 $ 1.05 kohm, 3.5x the load degeneration
XMcmfeed cmf nbias vss vss sky130_fd_pr__nfet_01v8 w=52 l=0.5 ad=15.08 as=15.08 pd=104.58 ps=104.58 $ loads at 1.26x their tail share, the rest for the reference halves and XMcsp, XMcsn
XMcmrepp cmload inp cmf cmf sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ replica of XMinp at its current density, in a well on cmf
XMcmrepn cmload inn cmf cmf sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ replica of XMinn

* CMFB error amplifier
* The reference side sinks straight from st1p and st1n, so the fast CM
* correction reaches the second-stage gates with no mirror in its path.
* With the outputs at 0 V the sense side is off and the reference halves
* pull both second-stage gates down while the loads are off.
XMcmtail cmtail nbias vss vss sky130_fd_pr__nfet_01v8 w=96 l=0.5 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ 6x XMndiode, about 105 uA
XMcmsense cmx cmsense cmtail cmtail sky130_fd_pr__nfet_01v8 w=96 l=1 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ wide for a high gm/Id and low offset
XMcmrefp st1p vcm cmtail cmtail sky130_fd_pr__nfet_01v8 w=47.8 l=1 ad=13.86 as=13.86 pd=96.18 ps=96.18 $ half of XMcmsense
XMcmrefn st1n vcm cmtail cmtail sky130_fd_pr__nfet_01v8 w=47.8 l=1 ad=13.86 as=13.86 pd=96.18 ps=96.18 $ matches XMcmrefp

* slow CMFB path
* The sense side drains into a fixed current, a half of XMcmtail, so cmx
* is a high-gain node that settles only where the pair is balanced. cmx
* turns the small sinks XMcsp and XMcsn, which take up the ratio errors of
* the loads and tails. XCslow1 and XCslow2 keep this path a decade under
* the CM crossover, where the reference halves act alone.
XMcmhalf cmy nbias vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ half of XMcmtail, wide since its mismatch sets the CM offset
XMcmcasc cmp vcm cmy vss sky130_fd_pr__nfet_01v8 w=96 l=1 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ holds XMcmhalf at the Vds of XMcmtail
XMcmpd cmp cmp vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=2 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ reference of the sense side
XMcmsrc cmx cmp vdd vdd sky130_fd_pr__pfet_01v8 w=39.6 l=2 ad=11.484 as=11.484 pd=79.78 ps=79.78 $ 1.1x XMcmpd, the sense side's share and XMcmdiode's
XMcmclamp cmload vcm cmx vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ feeds the sense side from the load diode once the outputs are far above vcm
XCslow1 cmx vss sky130_fd_pr__cap_mim_m3_1 w=38.55 l=38.55 $ 3 pF, slow pole with XCslow2
XCslow2 cmx vss sky130_fd_pr__cap_mim_m3_1 w=38.55 l=38.55 $ 3 pF
XMcmdiode cmx cmx vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ a sixth of XMcsp, gives cmx its DC level
XMcsp st1p cmx vss vss sky130_fd_pr__nfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ long, for a low gm, about 15 uA
XMcsn st1n cmx vss vss sky130_fd_pr__nfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches XMcsp

* output common-mode sense
* Each 60 kohm sense resistor is eight strips as drawn, each strip with its
* own head resistance (about 278 ohm at tt), so l is 31.44 and not 260/8.
XRsensep_1 outp rsp1 vss sky130_fd_pr__res_high_po w=1.41 l=31.44 $ 7.5 kohm a strip, light load on the outputs
XRsensep_2 rsp1 rsp2 vss sky130_fd_pr__res_high_po w=1.41 l=31.44 $ matches strip 1
XRsensep_3 rsp2 rsp3 vss sky130_fd_pr__res_high_po w=1.41 l=31.44 $ matches strip 1
XRsensep_4 rsp3 rsp4 vss sky130_fd_pr__res_high_po w=1.41 l=31.44 $ matches strip 1
XRsensep_5 rsp4 rsp5 vss sky130_fd_pr__res_high_po w=1.41 l=31.44 $ matches strip 1
XRsensep_6 rsp5 rsp6 vss sky130_fd_pr__res_high_po w=1.41 l=31.44 $ matches strip 1
XRsensep_7 rsp6 rsp7 vss sky130_fd_pr__res_high_po w=1.41 l=31.44 $ matches strip 1
XRsensep_8 rsp7 cmsense vss sky130_fd_pr__res_high_po w=1.41 l=31.44 $ matches strip 1
XRsensen_1 outn rsn1 vss sky130_fd_pr__res_high_po w=1.41 l=31.44 $ 7.5 kohm a strip, light load on the outputs
XRsensen_2 rsn1 rsn2 vss sky130_fd_pr__res_high_po w=1.41 l=31.44 $ matches strip 1
XRsensen_3 rsn2 rsn3 vss sky130_fd_pr__res_high_po w=1.41 l=31.44 $ matches strip 1
XRsensen_4 rsn3 rsn4 vss sky130_fd_pr__res_high_po w=1.41 l=31.44 $ matches strip 1
XRsensen_5 rsn4 rsn5 vss sky130_fd_pr__res_high_po w=1.41 l=31.44 $ matches strip 1
XRsensen_6 rsn5 rsn6 vss sky130_fd_pr__res_high_po w=1.41 l=31.44 $ matches strip 1
XRsensen_7 rsn6 rsn7 vss sky130_fd_pr__res_high_po w=1.41 l=31.44 $ matches strip 1
XRsensen_8 rsn7 cmsense vss sky130_fd_pr__res_high_po w=1.41 l=31.44 $ matches strip 1
XCsensep outp cmsense sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ 0.5 pF, sets the high-frequency sense gain with XCcm
XCsensen outn cmsense sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ 0.5 pF
XCcm cmsense vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.29 pF, trims the sense gain above 5 MHz

* second stage
XM2p outp st1p vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.25 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 8.7 mS puts p2 well above ft
XM2n outn st1n vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.25 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ matches XM2p
XMld2p outp pload vdd vdd sky130_fd_pr__pfet_01v8 w=170 l=0.5 ad=49.3 as=49.3 pd=340.58 ps=340.58 $ 17x XMload2ref, about 645 uA
XMld2n outn pload vdd vdd sky130_fd_pr__pfet_01v8 w=170 l=0.5 ad=49.3 as=49.3 pd=340.58 ps=340.58 $ 17x XMload2ref

* Miller compensation
XRzp st1p zp vss sky130_fd_pr__res_high_po w=2.85 l=2.3 $ 0.4 kohm, puts the Miller zero in the left half-plane near the crossover
XRzn st1n zn vss sky130_fd_pr__res_high_po w=2.85 l=2.3 $ 0.4 kohm
XCcp zp outp sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8 $ 1.55 pF, ft of 220 MHz with gm1
XCcn zn outn sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8 $ 1.55 pF


* wire loads
Cwire_tail tail vss 130f
Cwire_cmtail cmtail vss 133f
Cwire_cmsense cmsense vss 250f
Cwire_cmload cmload vss 66f
Cwire_cmd cmd vss 34f
Cwire_scm scm vss 31f
Cwire_sld1p sld1p vss 34f
Cwire_sld1n sld1n vss 32f
Cwire_st1p st1p vss 105f
Cwire_st1n st1n vss 105f
Cwire_pload pload vss 99f
Cwire_nbias nbias vss 102f
Cwire_zp zp vss 99f
Cwire_zn zn vss 94f

.ends rosbiq_opamp_wired
