* rosbiq_core: the bias and the three sections, with the code at the sections' pins

.subckt rosbiq_core inp inn outp outn vcm iref range code2 code1 code0 ibias7 vdd vss

* bias, one 20 uA sink per op-amp and one for the replica
XBIAS iref ibias1 ibias2 ibias3 ibias4 ibias5 ibias6 ibias7 vdd vss rosbiq_bias

* sections
XS1 inp inn s1_p s1_n vcm range code2 code1 code0 ibias1 ibias2 vdd vss rosbiq_biquad1
XS2 s1_p s1_n s2_p s2_n vcm range code2 code1 code0 ibias3 ibias4 vdd vss rosbiq_biquad2
XS3 s2_p s2_n outp outn vcm range code2 code1 code0 ibias5 ibias6 vdd vss rosbiq_biquad3

* wire loads
Cwire_s1_p s1_p vss 30f
Cwire_s1_n s1_n vss 30f
Cwire_s2_p s2_p vss 30f
Cwire_s2_n s2_n vss 30f
Cwire_ibias1 ibias1 vss 20f
Cwire_ibias2 ibias2 vss 20f
Cwire_ibias3 ibias3 vss 20f
Cwire_ibias4 ibias4 vss 20f
Cwire_ibias5 ibias5 vss 20f
Cwire_ibias6 ibias6 vss 20f
Cwire_ibias7 ibias7 vss 20f
Cwire_outp outp vss 20f
Cwire_outn outn vss 20f
Cwire_vcm vcm vss 100f

.ends rosbiq_core
