* lo24_switch, extracted by Magic
.subckt lo24_switch vcc gnd en enb out tail
X0 gnd en st gnd sg13_hv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.45u pre_layout=0
X1 st en gnd gnd sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.45u pre_layout=0
X2 gnd en st gnd sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.45u pre_layout=0
X3 st en gnd gnd sg13_hv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.45u pre_layout=0
X4 b_n in_n cap_cmim l=8u w=8u
X5 st enb vbn gnd sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.45u pre_layout=0
X6 st enb tail gnd sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.45u pre_layout=0
X7 tail en st gnd sg13_hv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.45u pre_layout=0
X8 tail en st gnd sg13_hv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
X9 tail en st vcc sg13_hv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.45u pre_layout=0
X10 tail en st vcc sg13_hv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u
+ w=2u l=0.45u pre_layout=0
X11 tail enb st vcc sg13_hv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.45u pre_layout=0
X12 et st gnd rppd l=4.8u w=12u
XQT tail vbn et gnd npn13g2 nx=6
Rfloat0 net_n6_n23_95 0 1e15
Cw0 b_n b_p 1.5e-18
Cw1 st gnd 4.9e-14
Cw2 et net_n6_n23_95 8.1623e-16
Cw3 tail gnd 1.188e-14
.ends lo24_switch
