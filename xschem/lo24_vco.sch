v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
lo24_vco.sch  Tank, varactors, band bank, core and tail
------------------------------------------------------------} -420 -560 0 0 0.4 0.4 {}
C {iopin.sym} -400 -440 0 0 {name=p1 lab=vcc}
C {iopin.sym} -400 -410 0 0 {name=p2 lab=gnd}
C {ipin.sym} -400 -380 0 0 {name=p3 lab=en}
C {ipin.sym} -400 -350 0 0 {name=p4 lab=enb}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=vbn}
C {ipin.sym} -400 -290 0 0 {name=p6 lab=vg}
C {ipin.sym} -400 -260 0 0 {name=p7 lab=vtune}
C {ipin.sym} -400 -230 0 0 {name=p8 lab=bank}
C {opin.sym} -400 -200 0 0 {name=p9 lab=tank_p}
C {opin.sym} -400 -170 0 0 {name=p10 lab=tank_n}
T {Tank inductor} 0 -460 0 0 0.3 0.3 {}
C {lo24_ind.sym} 40 -360 0 0 {name=L1 spiceprefix=X}
C {lab_pin.sym} 40 -390 0 1 {name=l1 sig_type=std_logic lab=tank_p}
C {lab_pin.sym} 40 -330 0 1 {name=l2 sig_type=std_logic lab=tank_n}
C {lab_pin.sym} 60 -360 0 1 {name=l3 sig_type=std_logic lab=vcc}
T {250 pH differential, Q 15} 85 -370 0 0 0.2 0.2 {}
C {code_shown.sym} 400 -420 0 0 {name=inductor_model only_toplevel=false value=".include ../../spice/lo24_ind.spice"}
T {Varactors} 0 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 40 -80 0 0 {name=CC_P model=cap_cmim spiceprefix=X w=23.1u l=23.1u m=1}
C {lab_pin.sym} 40 -110 0 1 {name=l4 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 40 -50 0 1 {name=l5 sig_type=std_logic lab=tank_p}
T {800 fF, 2x the MOS load} 85 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -80 0 0 {name=MV_P model=sg13_lv_nmos spiceprefix=X w=28u l=0.5u ng=28 m=1}
C {lab_pin.sym} 320 -110 0 1 {name=l6 sig_type=std_logic lab=vsd}
C {lab_pin.sym} 280 -80 0 0 {name=l7 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 320 -50 0 1 {name=l8 sig_type=std_logic lab=vsd}
C {lab_pin.sym} 320 -80 0 1 {name=l9 sig_type=std_logic lab=gnd}
T {tuning part, inversion mode} 365 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 50 0 0 {name=MX_P model=sg13_lv_nmos spiceprefix=X w=50u l=0.5u ng=50 m=1}
C {lab_pin.sym} 320 20 0 1 {name=l10 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 280 50 0 0 {name=l11 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 320 80 0 1 {name=l12 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 320 50 0 1 {name=l13 sig_type=std_logic lab=gnd}
T {fixed part, always inverted} 365 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 40 50 0 0 {name=RG_P model=rppd spiceprefix=X body=gnd b=0 m=1 w=0.5u l=20u}
C {lab_pin.sym} 40 20 0 1 {name=l14 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 40 80 0 1 {name=l15 sig_type=std_logic lab=vg}
T {10 kOhm gate bias} 85 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 40 250 0 0 {name=CC_N model=cap_cmim spiceprefix=X w=23.1u l=23.1u m=1}
C {lab_pin.sym} 40 220 0 1 {name=l16 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 40 280 0 1 {name=l17 sig_type=std_logic lab=tank_n}
T {800 fF, 2x the MOS load} 85 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 250 0 0 {name=MV_N model=sg13_lv_nmos spiceprefix=X w=28u l=0.5u ng=28 m=1}
C {lab_pin.sym} 320 220 0 1 {name=l18 sig_type=std_logic lab=vsd}
C {lab_pin.sym} 280 250 0 0 {name=l19 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 320 280 0 1 {name=l20 sig_type=std_logic lab=vsd}
C {lab_pin.sym} 320 250 0 1 {name=l21 sig_type=std_logic lab=gnd}
T {tuning part, inversion mode} 365 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 380 0 0 {name=MX_N model=sg13_lv_nmos spiceprefix=X w=50u l=0.5u ng=50 m=1}
C {lab_pin.sym} 320 350 0 1 {name=l22 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 280 380 0 0 {name=l23 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 320 410 0 1 {name=l24 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 320 380 0 1 {name=l25 sig_type=std_logic lab=gnd}
T {fixed part, always inverted} 365 370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 40 380 0 0 {name=RG_N model=rppd spiceprefix=X body=gnd b=0 m=1 w=0.5u l=20u}
C {lab_pin.sym} 40 350 0 1 {name=l26 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 40 410 0 1 {name=l27 sig_type=std_logic lab=vg}
T {10 kOhm gate bias} 85 370 0 0 0.2 0.2 {}
T {The fixed part is gate oxide, which moves against cap_cmim at the
process corners, so the tank frequency spreads about 1.5% instead of 4%.} 0 480 0 0 0.2 0.2 {}
T {vtune follower} 700 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 -80 0 0 {name=MT model=sg13_hv_nmos spiceprefix=X w=4u l=0.45u ng=2 m=1}
C {lab_pin.sym} 740 -110 0 1 {name=l28 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 700 -80 0 0 {name=l29 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 740 -50 0 1 {name=l30 sig_type=std_logic lab=vsd}
C {lab_pin.sym} 740 -80 0 1 {name=l31 sig_type=std_logic lab=gnd}
T {vsd = vtune - 1.1 V} 785 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 740 60 0 0 {name=RS model=rppd spiceprefix=X body=gnd b=0 m=1 w=0.5u l=22u}
C {lab_pin.sym} 740 30 0 1 {name=l32 sig_type=std_logic lab=vsd}
C {lab_pin.sym} 740 90 0 1 {name=l33 sig_type=std_logic lab=vsd_sw}
T {11 kOhm, 80 uA at vtune 2 V} 785 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 190 0 0 {name=MS model=sg13_hv_nmos spiceprefix=X w=2u l=0.45u ng=1 m=1}
C {lab_pin.sym} 740 160 0 1 {name=l34 sig_type=std_logic lab=vsd_sw}
C {lab_pin.sym} 700 190 0 0 {name=l35 sig_type=std_logic lab=en}
C {lab_pin.sym} 740 220 0 1 {name=l36 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 740 190 0 1 {name=l37 sig_type=std_logic lab=gnd}
T {opens in power-down} 785 180 0 0 0.2 0.2 {}
T {A resistor sink lets vsd fall to 0 V at low vtune. A mirror sink
saturates near 0.4 V and loads vbn with its base current.} 700 280 0 0 0.2 0.2 {}
T {Band bank} 1200 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1220 -80 0 0 {name=CB_P model=cap_cmim spiceprefix=X w=7.75u l=7.75u m=1}
C {lab_pin.sym} 1220 -110 0 1 {name=l38 sig_type=std_logic lab=bank_p}
C {lab_pin.sym} 1220 -50 0 1 {name=l39 sig_type=std_logic lab=tank_p}
T {90 fF, 35 fF step} 1265 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 60 0 0 {name=MB model=sg13_hv_nmos spiceprefix=X w=300u l=0.45u ng=120 m=1}
C {lab_pin.sym} 1240 30 0 1 {name=l40 sig_type=std_logic lab=bank_p}
C {lab_pin.sym} 1200 60 0 0 {name=l41 sig_type=std_logic lab=bank}
C {lab_pin.sym} 1240 90 0 1 {name=l42 sig_type=std_logic lab=bank_n}
C {lab_pin.sym} 1240 60 0 1 {name=l43 sig_type=std_logic lab=gnd}
T {6 Ohm on, bank Q about 25} 1285 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1220 200 0 0 {name=CB_N model=cap_cmim spiceprefix=X w=7.75u l=7.75u m=1}
C {lab_pin.sym} 1220 170 0 1 {name=l44 sig_type=std_logic lab=bank_n}
C {lab_pin.sym} 1220 230 0 1 {name=l45 sig_type=std_logic lab=tank_n}
T {90 fF, 35 fF step} 1265 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 -80 0 0 {name=RK_P model=rppd spiceprefix=X body=gnd b=0 m=1 w=0.5u l=40u}
C {lab_pin.sym} 1500 -110 0 1 {name=l46 sig_type=std_logic lab=bank_p}
C {lab_pin.sym} 1500 -50 0 1 {name=l47 sig_type=std_logic lab=gnd}
T {DC path, 21 kOhm} 1545 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 200 0 0 {name=RK_N model=rppd spiceprefix=X body=gnd b=0 m=1 w=0.5u l=40u}
C {lab_pin.sym} 1500 170 0 1 {name=l48 sig_type=std_logic lab=bank_n}
C {lab_pin.sym} 1500 230 0 1 {name=l49 sig_type=std_logic lab=gnd}
T {DC path, 21 kOhm} 1545 190 0 0 0.2 0.2 {}
T {Cross-coupled core} 0 600 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 40 740 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 60 710 0 1 {name=l50 sig_type=std_logic lab=tank_p}
C {lab_pin.sym} 20 740 0 0 {name=l51 sig_type=std_logic lab=base_p}
C {lab_pin.sym} 60 770 0 1 {name=l52 sig_type=std_logic lab=tail}
C {lab_pin.sym} 60 740 0 1 {name=l53 sig_type=std_logic lab=gnd}
T {one emitter, small C share} 105 730 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 340 740 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 360 710 0 1 {name=l54 sig_type=std_logic lab=tank_n}
C {lab_pin.sym} 320 740 0 0 {name=l55 sig_type=std_logic lab=base_n}
C {lab_pin.sym} 360 770 0 1 {name=l56 sig_type=std_logic lab=tail}
C {lab_pin.sym} 360 740 0 1 {name=l57 sig_type=std_logic lab=gnd}
T {one emitter, small C share} 405 730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 40 900 0 0 {name=CX_P model=cap_cmim spiceprefix=X w=6u l=6u m=1}
C {lab_pin.sym} 40 870 0 1 {name=l58 sig_type=std_logic lab=base_p}
C {lab_pin.sym} 40 930 0 1 {name=l59 sig_type=std_logic lab=tank_n}
T {54 fF cross-coupling} 85 890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 340 900 0 0 {name=CX_N model=cap_cmim spiceprefix=X w=6u l=6u m=1}
C {lab_pin.sym} 340 870 0 1 {name=l60 sig_type=std_logic lab=base_n}
C {lab_pin.sym} 340 930 0 1 {name=l61 sig_type=std_logic lab=tank_p}
T {54 fF cross-coupling} 385 890 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 40 1040 0 0 {name=RB_P model=rppd spiceprefix=X body=gnd b=0 m=1 w=0.5u l=20u}
C {lab_pin.sym} 40 1010 0 1 {name=l62 sig_type=std_logic lab=base_p}
C {lab_pin.sym} 40 1070 0 1 {name=l63 sig_type=std_logic lab=vb}
T {10 kOhm base feed} 85 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 340 1040 0 0 {name=RB_N model=rppd spiceprefix=X body=gnd b=0 m=1 w=0.5u l=20u}
C {lab_pin.sym} 340 1010 0 1 {name=l64 sig_type=std_logic lab=base_n}
C {lab_pin.sym} 340 1070 0 1 {name=l65 sig_type=std_logic lab=vb}
T {10 kOhm base feed} 385 1030 0 0 0.2 0.2 {}
T {Base bias} 700 600 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 740 740 0 0 {name=RV1 model=rppd spiceprefix=X body=gnd b=0 m=1 w=1u l=23u}
C {lab_pin.sym} 740 710 0 1 {name=l66 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 740 770 0 1 {name=l67 sig_type=std_logic lab=vb}
T {6 kOhm, vb 0.3 V below vcc} 785 730 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 740 880 0 0 {name=RV2 model=rppd spiceprefix=X body=gnd b=0 m=1 w=1u l=169u}
C {lab_pin.sym} 740 850 0 1 {name=l68 sig_type=std_logic lab=vb}
C {lab_pin.sym} 740 910 0 1 {name=l69 sig_type=std_logic lab=vb_sw}
T {44 kOhm, 55 uA} 785 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1010 0 0 {name=MV model=sg13_hv_nmos spiceprefix=X w=2u l=0.45u ng=1 m=1}
C {lab_pin.sym} 740 980 0 1 {name=l70 sig_type=std_logic lab=vb_sw}
C {lab_pin.sym} 700 1010 0 0 {name=l71 sig_type=std_logic lab=en}
C {lab_pin.sym} 740 1040 0 1 {name=l72 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 740 1010 0 1 {name=l73 sig_type=std_logic lab=gnd}
T {opens in power-down, vb rises to vcc} 785 1000 0 0 0.2 0.2 {}
T {Tail} 1200 600 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 1220 740 0 0 {name=QT model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 1240 710 0 1 {name=l74 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1200 740 0 0 {name=l75 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1240 770 0 1 {name=l76 sig_type=std_logic lab=tail_e}
C {lab_pin.sym} 1240 740 0 1 {name=l77 sig_type=std_logic lab=gnd}
T {2 mA, four vbn units} 1285 730 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1240 880 0 0 {name=RT model=rppd spiceprefix=X body=gnd b=0 m=1 w=4u l=2.26u}
C {lab_pin.sym} 1240 850 0 1 {name=l78 sig_type=std_logic lab=tail_e}
C {lab_pin.sym} 1240 910 0 1 {name=l79 sig_type=std_logic lab=tail_sw}
T {164.5 Ohm, 700/4 less switch} 1285 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 1010 0 0 {name=MT1 model=sg13_hv_nmos spiceprefix=X w=160u l=0.45u ng=32 m=1}
C {lab_pin.sym} 1240 980 0 1 {name=l80 sig_type=std_logic lab=tail_sw}
C {lab_pin.sym} 1200 1010 0 0 {name=l81 sig_type=std_logic lab=en}
C {lab_pin.sym} 1240 1040 0 1 {name=l82 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1240 1010 0 1 {name=l83 sig_type=std_logic lab=gnd}
T {10 Ohm on} 1285 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1620 740 0 0 {name=QB model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1640 710 0 1 {name=l84 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1600 740 0 0 {name=l85 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1640 770 0 1 {name=l86 sig_type=std_logic lab=step_e}
C {lab_pin.sym} 1640 740 0 1 {name=l87 sig_type=std_logic lab=gnd}
T {0.5 mA more in band 0} 1685 730 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1640 880 0 0 {name=RTB model=rppd spiceprefix=X body=gnd b=0 m=1 w=1u l=2.05u}
C {lab_pin.sym} 1640 850 0 1 {name=l88 sig_type=std_logic lab=step_e}
C {lab_pin.sym} 1640 910 0 1 {name=l89 sig_type=std_logic lab=step_sw}
T {600 Ohm, 700 less switches} 1685 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1620 1010 0 0 {name=MTB model=sg13_hv_nmos spiceprefix=X w=40u l=0.45u ng=8 m=1}
C {lab_pin.sym} 1640 980 0 1 {name=l90 sig_type=std_logic lab=step_sw}
C {lab_pin.sym} 1600 1010 0 0 {name=l91 sig_type=std_logic lab=bank}
C {lab_pin.sym} 1640 1040 0 1 {name=l92 sig_type=std_logic lab=step_en}
C {lab_pin.sym} 1640 1010 0 1 {name=l93 sig_type=std_logic lab=gnd}
T {on with the bank} 1685 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1620 1140 0 0 {name=MTE model=sg13_hv_nmos spiceprefix=X w=40u l=0.45u ng=8 m=1}
C {lab_pin.sym} 1640 1110 0 1 {name=l94 sig_type=std_logic lab=step_en}
C {lab_pin.sym} 1600 1140 0 0 {name=l95 sig_type=std_logic lab=en}
C {lab_pin.sym} 1640 1170 0 1 {name=l96 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1640 1140 0 1 {name=l97 sig_type=std_logic lab=gnd}
T {opens in power-down} 1685 1130 0 0 0.2 0.2 {}
T {The bank lowers the tank resistance, so band 0 gets 2.5 mA.} 1200 1230 0 0 0.2 0.2 {}
