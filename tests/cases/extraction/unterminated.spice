* lo24_switch, extracted by Magic
.subckt lo24_switch vcc gnd en
X0 gnd en st gnd sg13_hv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.45u pre_layout=0
Cw0 st gnd 4.9e-14
