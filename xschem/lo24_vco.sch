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
C {ipin.sym} -400 -320 0 0 {name=p5 lab=vbt}
C {ipin.sym} -400 -290 0 0 {name=p6 lab=vg}
C {ipin.sym} -400 -260 0 0 {name=p7 lab=vtune}
C {ipin.sym} -400 -230 0 0 {name=p8 lab=bank}
C {opin.sym} -400 -200 0 0 {name=p9 lab=tank_p}
C {opin.sym} -400 -170 0 0 {name=p10 lab=tank_n}
T {Tank inductor} 0 -460 0 0 0.3 0.3 {}
C {lo24_ind.sym} 60 -360 0 0 {name=L1 spiceprefix=X}
C {lab_pin.sym} 60 -390 0 1 {name=l1 sig_type=std_logic lab=tank_p}
C {lab_pin.sym} 60 -330 0 1 {name=l2 sig_type=std_logic lab=tank_n}
C {lab_pin.sym} 80 -360 0 1 {name=l3 sig_type=std_logic lab=vcc}
T {250 pH differential, Q 15} 210 -370 0 0 0.2 0.2 {}
C {code_shown.sym} 400 -420 0 0 {name=inductor_model only_toplevel=false value=".include ../../spice/lo24_ind.spice"}
T {The cell netlist carries its own inductor model, relative to build/xschem.} 400 -470 0 0 0.2 0.2 {}
T {Varactors} 0 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 60 -80 0 0 {name=CC_P model=cap_cmim spiceprefix=X w=23.1u l=23.1u m=1}
C {lab_pin.sym} 60 -110 0 1 {name=l4 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 60 -50 0 1 {name=l5 sig_type=std_logic lab=tank_p}
T {800 fF, about twice the MOS load} 210 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -80 0 0 {name=MV_P model=sg13_lv_nmos spiceprefix=X w=19u l=0.5u ng=19 m=1}
C {lab_pin.sym} 600 -110 0 1 {name=l6 sig_type=std_logic lab=vsd}
C {lab_pin.sym} 560 -80 0 0 {name=l7 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 600 -50 0 1 {name=l8 sig_type=std_logic lab=vsd}
C {lab_pin.sym} 600 -80 0 1 {name=l9 sig_type=std_logic lab=gnd}
T {tuning part, 19 fingers give coverage with 150 MHz spare} 730 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 50 0 0 {name=MX_P model=sg13_lv_nmos spiceprefix=X w=56u l=0.5u ng=56 m=1}
C {lab_pin.sym} 600 20 0 1 {name=l10 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 560 50 0 0 {name=l11 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 600 80 0 1 {name=l12 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 600 50 0 1 {name=l13 sig_type=std_logic lab=gnd}
T {fixed part, always inverted, centres the ranges} 730 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 60 50 0 0 {name=RG_P model=rppd spiceprefix=X body=gnd b=0 m=1 w=1u l=3.7u}
C {lab_pin.sym} 60 20 0 1 {name=l14 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 60 80 0 1 {name=l15 sig_type=std_logic lab=vg}
T {1 kOhm gate bias, its noise moves the varactor} 210 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 60 250 0 0 {name=CC_N model=cap_cmim spiceprefix=X w=23.1u l=23.1u m=1}
C {lab_pin.sym} 60 220 0 1 {name=l16 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 60 280 0 1 {name=l17 sig_type=std_logic lab=tank_n}
T {800 fF, about twice the MOS load} 210 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 250 0 0 {name=MV_N model=sg13_lv_nmos spiceprefix=X w=19u l=0.5u ng=19 m=1}
C {lab_pin.sym} 600 220 0 1 {name=l18 sig_type=std_logic lab=vsd}
C {lab_pin.sym} 560 250 0 0 {name=l19 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 600 280 0 1 {name=l20 sig_type=std_logic lab=vsd}
C {lab_pin.sym} 600 250 0 1 {name=l21 sig_type=std_logic lab=gnd}
T {tuning part, 19 fingers give coverage with 150 MHz spare} 730 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 380 0 0 {name=MX_N model=sg13_lv_nmos spiceprefix=X w=56u l=0.5u ng=56 m=1}
C {lab_pin.sym} 600 350 0 1 {name=l22 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 560 380 0 0 {name=l23 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 600 410 0 1 {name=l24 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 600 380 0 1 {name=l25 sig_type=std_logic lab=gnd}
T {fixed part, always inverted, centres the ranges} 730 370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 60 380 0 0 {name=RG_N model=rppd spiceprefix=X body=gnd b=0 m=1 w=1u l=3.7u}
C {lab_pin.sym} 60 350 0 1 {name=l26 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 60 410 0 1 {name=l27 sig_type=std_logic lab=vg}
T {1 kOhm gate bias, its noise moves the varactor} 210 370 0 0 0.2 0.2 {}
T {The fixed part is gate oxide, which moves against cap_cmim at the
process corners, so the tank frequency spreads 1 to 2% instead of 4 to 5%.} 0 480 0 0 0.2 0.2 {}
T {vtune follower} 1120 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 -80 0 0 {name=MT model=sg13_hv_nmos spiceprefix=X w=80u l=1u ng=16 m=1}
C {lab_pin.sym} 1180 -110 0 1 {name=l28 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1140 -80 0 0 {name=l29 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 1180 -50 0 1 {name=l30 sig_type=std_logic lab=vsd}
C {lab_pin.sym} 1180 -80 0 1 {name=l31 sig_type=std_logic lab=gnd}
T {80 x 1 um against flicker noise, vsd = 0.6 (vtune - 0.75 V)} 1310 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1180 60 0 0 {name=RS model=rppd spiceprefix=X body=gnd b=0 m=1 w=1u l=4.5u}
C {lab_pin.sym} 1180 30 0 1 {name=l32 sig_type=std_logic lab=vsd}
C {lab_pin.sym} 1180 90 0 1 {name=l33 sig_type=std_logic lab=vsd_sw}
T {1.2 kOhm, 0.25 mA at mid-range for gm} 1330 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 190 0 0 {name=MS model=sg13_hv_nmos spiceprefix=X w=20u l=0.45u ng=4 m=1}
C {lab_pin.sym} 1180 160 0 1 {name=l34 sig_type=std_logic lab=vsd_sw}
C {lab_pin.sym} 1140 190 0 0 {name=l35 sig_type=std_logic lab=en}
C {lab_pin.sym} 1180 220 0 1 {name=l36 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1180 190 0 1 {name=l37 sig_type=std_logic lab=gnd}
T {opens in power-down} 1310 180 0 0 0.2 0.2 {}
T {A resistor sink lets vsd fall to 0 V at low vtune. A mirror sink
saturates near 0.4 V and loads vbn with its base current.} 700 280 0 0 0.2 0.2 {}
T {Band bank} 1920 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1960 -80 0 0 {name=CB_P model=cap_cmim spiceprefix=X w=7u l=7u m=1}
C {lab_pin.sym} 1960 -110 0 1 {name=l38 sig_type=std_logic lab=bank_p}
C {lab_pin.sym} 1960 -50 0 1 {name=l39 sig_type=std_logic lab=tank_p}
T {90 fF, 35 fF step} 2110 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 60 0 0 {name=MB model=sg13_hv_nmos spiceprefix=X w=300u l=0.45u ng=120 m=1}
C {lab_pin.sym} 1980 30 0 1 {name=l40 sig_type=std_logic lab=bank_p}
C {lab_pin.sym} 1940 60 0 0 {name=l41 sig_type=std_logic lab=bank_g}
C {lab_pin.sym} 1980 90 0 1 {name=l42 sig_type=std_logic lab=bank_n}
C {lab_pin.sym} 1980 60 0 1 {name=l43 sig_type=std_logic lab=gnd}
T {6 Ohm on, bank Q about 25} 2110 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1960 200 0 0 {name=CB_N model=cap_cmim spiceprefix=X w=7u l=7u m=1}
C {lab_pin.sym} 1960 170 0 1 {name=l44 sig_type=std_logic lab=bank_n}
C {lab_pin.sym} 1960 230 0 1 {name=l45 sig_type=std_logic lab=tank_n}
T {90 fF, 35 fF step} 2110 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 -80 0 0 {name=RK_P model=rppd spiceprefix=X body=gnd b=0 m=1 w=0.5u l=3.85u}
C {lab_pin.sym} 2400 -110 0 1 {name=l46 sig_type=std_logic lab=bank_p}
C {lab_pin.sym} 2400 -50 0 1 {name=l47 sig_type=std_logic lab=bank_dc}
T {2 kOhm to bank_dc, nodes follow in about 1 ns} 2550 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 200 0 0 {name=RK_N model=rppd spiceprefix=X body=gnd b=0 m=1 w=0.5u l=3.85u}
C {lab_pin.sym} 2400 170 0 1 {name=l48 sig_type=std_logic lab=bank_n}
C {lab_pin.sym} 2400 230 0 1 {name=l49 sig_type=std_logic lab=bank_dc}
T {2 kOhm to bank_dc, nodes follow in about 1 ns} 2550 190 0 0 0.2 0.2 {}
T {Bank level and gate delay} 4400 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4440 -80 0 0 {name=MKP model=sg13_hv_pmos spiceprefix=X w=40u l=0.45u ng=8 m=1}
C {lab_pin.sym} 4460 -110 0 1 {name=lk1 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 4420 -80 0 0 {name=lk2 sig_type=std_logic lab=bank}
C {lab_pin.sym} 4460 -50 0 1 {name=lk3 sig_type=std_logic lab=bank_dc}
C {lab_pin.sym} 4460 -80 0 1 {name=lk4 sig_type=std_logic lab=vcc}
T {bank_dc = NOT bank, stiff against both RK} 4590 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4440 60 0 0 {name=MKN model=sg13_hv_nmos spiceprefix=X w=16u l=0.45u ng=4 m=1}
C {lab_pin.sym} 4460 30 0 1 {name=lk5 sig_type=std_logic lab=bank_dc}
C {lab_pin.sym} 4420 60 0 0 {name=lk6 sig_type=std_logic lab=bank}
C {lab_pin.sym} 4460 90 0 1 {name=lk7 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 4460 60 0 1 {name=lk8 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 4900 -80 0 0 {name=RD model=rppd spiceprefix=X body=gnd b=0 m=1 w=0.5u l=38.5u}
C {lab_pin.sym} 4900 -110 0 1 {name=lk17 sig_type=std_logic lab=bank_dc}
C {lab_pin.sym} 4900 -50 0 1 {name=lk18 sig_type=std_logic lab=bank_d}
T {20 kOhm} 4940 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4900 60 0 0 {name=CD model=cap_cmim spiceprefix=X w=8.2u l=8.2u m=1}
C {lab_pin.sym} 4900 30 0 1 {name=lk19 sig_type=std_logic lab=bank_d}
C {lab_pin.sym} 4900 90 0 1 {name=lk20 sig_type=std_logic lab=gnd}
T {0.1 pF, 2 ns with RD} 4940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4440 200 0 0 {name=MSP1 model=sg13_hv_pmos spiceprefix=X w=4u l=0.45u ng=1 m=1}
C {lab_pin.sym} 4460 170 0 1 {name=lk21 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 4420 200 0 0 {name=lk22 sig_type=std_logic lab=bank_d}
C {lab_pin.sym} 4460 230 0 1 {name=lk23 sig_type=std_logic lab=bank_s1}
C {lab_pin.sym} 4460 200 0 1 {name=lk24 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 4440 340 0 0 {name=MSN1 model=sg13_hv_nmos spiceprefix=X w=0.5u l=2u ng=1 m=1}
C {lab_pin.sym} 4460 310 0 1 {name=lk25 sig_type=std_logic lab=bank_s1}
C {lab_pin.sym} 4420 340 0 0 {name=lk26 sig_type=std_logic lab=bank_d}
C {lab_pin.sym} 4460 370 0 1 {name=lk27 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 4460 340 0 1 {name=lk28 sig_type=std_logic lab=gnd}
T {weak pull-down, longer delay on turn-off} 4590 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4900 200 0 0 {name=MSP2 model=sg13_hv_pmos spiceprefix=X w=6u l=0.45u ng=1 m=1}
C {lab_pin.sym} 4920 170 0 1 {name=lk29 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 4880 200 0 0 {name=lk30 sig_type=std_logic lab=bank_s1}
C {lab_pin.sym} 4920 230 0 1 {name=lk31 sig_type=std_logic lab=bank_s2}
C {lab_pin.sym} 4920 200 0 1 {name=lk32 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 4900 340 0 0 {name=MSN2 model=sg13_hv_nmos spiceprefix=X w=2u l=0.45u ng=1 m=1}
C {lab_pin.sym} 4920 310 0 1 {name=lk33 sig_type=std_logic lab=bank_s2}
C {lab_pin.sym} 4880 340 0 0 {name=lk34 sig_type=std_logic lab=bank_s1}
C {lab_pin.sym} 4920 370 0 1 {name=lk35 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 4920 340 0 1 {name=lk36 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 5360 200 0 0 {name=MGP model=sg13_hv_pmos spiceprefix=X w=24u l=0.4u ng=4 m=1}
C {lab_pin.sym} 5380 170 0 1 {name=lk9 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 5340 200 0 0 {name=lk10 sig_type=std_logic lab=bank_s2}
C {lab_pin.sym} 5380 230 0 1 {name=lk11 sig_type=std_logic lab=bank_g}
C {lab_pin.sym} 5380 200 0 1 {name=lk12 sig_type=std_logic lab=vcc}
T {gate driver, as strong as the band inverter} 5510 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5360 340 0 0 {name=MGN model=sg13_hv_nmos spiceprefix=X w=8u l=0.45u ng=1 m=1}
C {lab_pin.sym} 5380 310 0 1 {name=lk13 sig_type=std_logic lab=bank_g}
C {lab_pin.sym} 5340 340 0 0 {name=lk14 sig_type=std_logic lab=bank_s2}
C {lab_pin.sym} 5380 370 0 1 {name=lk15 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 5380 340 0 1 {name=lk16 sig_type=std_logic lab=gnd}
T {bank_dc moves first, and the gate of MB follows about 4 ns later when the
bank turns off and 2 ns later when it turns on. The nodes therefore rise with
MB still on, or fall with it still off, and its channel charge leaves through
RK instead of pulling the nodes below ground.} 4400 440 0 0 0.2 0.2 {}
T {Cross-coupled core} 0 600 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 60 740 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 80 710 0 1 {name=l50 sig_type=std_logic lab=tank_p}
C {lab_pin.sym} 40 740 0 0 {name=l51 sig_type=std_logic lab=base_p}
C {lab_pin.sym} 80 770 0 1 {name=l52 sig_type=std_logic lab=emit_p}
C {lab_pin.sym} 80 740 0 1 {name=l53 sig_type=std_logic lab=gnd}
T {one emitter, small C share} 210 730 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 540 740 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 560 710 0 1 {name=l54 sig_type=std_logic lab=tank_n}
C {lab_pin.sym} 520 740 0 0 {name=l55 sig_type=std_logic lab=base_n}
C {lab_pin.sym} 560 770 0 1 {name=l56 sig_type=std_logic lab=emit_n}
C {lab_pin.sym} 560 740 0 1 {name=l57 sig_type=std_logic lab=gnd}
T {one emitter, small C share} 690 730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 60 900 0 0 {name=CX_P model=cap_cmim spiceprefix=X w=6u l=6u m=1}
C {lab_pin.sym} 60 870 0 1 {name=l58 sig_type=std_logic lab=base_p}
C {lab_pin.sym} 60 930 0 1 {name=l59 sig_type=std_logic lab=tank_n}
T {54 fF cross-coupling} 210 890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 540 900 0 0 {name=CX_N model=cap_cmim spiceprefix=X w=6u l=6u m=1}
C {lab_pin.sym} 540 870 0 1 {name=l60 sig_type=std_logic lab=base_n}
C {lab_pin.sym} 540 930 0 1 {name=l61 sig_type=std_logic lab=tank_p}
T {54 fF cross-coupling} 690 890 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 60 1180 0 0 {name=RE_P model=rppd spiceprefix=X body=gnd b=0 m=1 w=10u l=1.65u}
C {lab_pin.sym} 60 1150 0 1 {name=l900 sig_type=std_logic lab=emit_p}
C {lab_pin.sym} 60 1210 0 1 {name=l901 sig_type=std_logic lab=tail}
T {50 Ohm, core gm and its noise down} 210 1170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 540 1180 0 0 {name=RE_N model=rppd spiceprefix=X body=gnd b=0 m=1 w=10u l=1.65u}
C {lab_pin.sym} 540 1150 0 1 {name=l902 sig_type=std_logic lab=emit_n}
C {lab_pin.sym} 540 1210 0 1 {name=l903 sig_type=std_logic lab=tail}
T {50 Ohm, core gm and its noise down} 690 1170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 60 1040 0 0 {name=RB_P model=rppd spiceprefix=X body=gnd b=0 m=1 w=0.5u l=9.45u}
C {lab_pin.sym} 60 1010 0 1 {name=l62 sig_type=std_logic lab=base_p}
C {lab_pin.sym} 60 1070 0 1 {name=l63 sig_type=std_logic lab=vb}
T {5 kOhm base feed, 20 mV of base current} 210 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 540 1040 0 0 {name=RB_N model=rppd spiceprefix=X body=gnd b=0 m=1 w=0.5u l=9.45u}
C {lab_pin.sym} 540 1010 0 1 {name=l64 sig_type=std_logic lab=base_n}
C {lab_pin.sym} 540 1070 0 1 {name=l65 sig_type=std_logic lab=vb}
T {5 kOhm base feed, 20 mV of base current} 690 1030 0 0 0.2 0.2 {}
T {Base bias} 1120 600 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1180 740 0 0 {name=RV1 model=rppd spiceprefix=X body=gnd b=0 m=1 w=1u l=14.5u}
C {lab_pin.sym} 1180 710 0 1 {name=l66 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1180 770 0 1 {name=l67 sig_type=std_logic lab=vb}
T {3.82 kOhm, 42% of the span} 1330 730 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1180 880 0 0 {name=RV2 model=rppd spiceprefix=X body=gnd b=0 m=1 w=1u l=20.16u}
C {lab_pin.sym} 1180 850 0 1 {name=l68 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1180 910 0 1 {name=l69 sig_type=std_logic lab=vd2}
T {5.28 kOhm, 0.1 mA} 1330 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 1010 0 0 {name=MV model=sg13_hv_nmos spiceprefix=X w=2u l=0.45u ng=1 m=1}
C {lab_pin.sym} 1180 980 0 1 {name=l70 sig_type=std_logic lab=vb_sw}
C {lab_pin.sym} 1140 1010 0 0 {name=l71 sig_type=std_logic lab=en}
C {lab_pin.sym} 1180 1040 0 1 {name=l72 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1180 1010 0 1 {name=l73 sig_type=std_logic lab=gnd}
T {opens in power-down, vb rises to vcc} 1310 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 740 0 0 {name=QD1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 710 0 1 {name=l910 sig_type=std_logic lab=vd2}
C {lab_pin.sym} 1480 740 0 0 {name=l911 sig_type=std_logic lab=vd2}
C {lab_pin.sym} 1520 770 0 1 {name=l912 sig_type=std_logic lab=vd1}
C {lab_pin.sym} 1520 740 0 1 {name=l913 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1500 880 0 0 {name=QD2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 850 0 1 {name=l914 sig_type=std_logic lab=vd1}
C {lab_pin.sym} 1480 880 0 0 {name=l915 sig_type=std_logic lab=vd1}
C {lab_pin.sym} 1520 910 0 1 {name=l916 sig_type=std_logic lab=vb_sw}
C {lab_pin.sym} 1520 880 0 1 {name=l917 sig_type=std_logic lab=gnd}
T {two diodes under the divider} 1550 800 0 0 0.2 0.2 {}
T {vb = 2 Vbe + 0.58 (vcc - 2 Vbe). With vb a fixed share of vcc, the core
emitters moved 0.44 V with the supply and 0.15 V with Vbe, and no tail
degeneration kept the tail both unsaturated at 2.25 V, -20 C and under
1.5 V Vce at 2.75 V, 85 C. The diodes take out the Vbe drift and half the
supply swing.} 1120 1100 0 0 0.2 0.2 {}
T {Tail} 1920 600 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 1960 740 0 0 {name=QT model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 1980 710 0 1 {name=l74 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1940 740 0 0 {name=l75 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 1980 770 0 1 {name=l76 sig_type=std_logic lab=tail_e}
C {lab_pin.sym} 1980 740 0 1 {name=l77 sig_type=std_logic lab=gnd}
T {2 mA, four vbt units} 2110 730 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1980 880 0 0 {name=RT model=rppd spiceprefix=X body=gnd b=0 m=1 w=16u l=0.90u}
C {lab_pin.sym} 1980 850 0 1 {name=l78 sig_type=std_logic lab=tail_e}
C {lab_pin.sym} 1980 910 0 1 {name=l79 sig_type=std_logic lab=tail_sw}
T {19 Ohm, 120/4 less switch} 2130 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 1010 0 0 {name=MT1 model=sg13_hv_nmos spiceprefix=X w=160u l=0.45u ng=32 m=1}
C {lab_pin.sym} 1980 980 0 1 {name=l80 sig_type=std_logic lab=tail_sw}
C {lab_pin.sym} 1940 1010 0 0 {name=l81 sig_type=std_logic lab=en}
C {lab_pin.sym} 1980 1040 0 1 {name=l82 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1980 1010 0 1 {name=l83 sig_type=std_logic lab=gnd}
T {11 Ohm on} 2110 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2600 740 0 0 {name=QB model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2620 710 0 1 {name=l84 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2580 740 0 0 {name=l85 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 2620 770 0 1 {name=l86 sig_type=std_logic lab=step_e}
C {lab_pin.sym} 2620 740 0 1 {name=l87 sig_type=std_logic lab=gnd}
T {0.5 mA more in band 0} 2750 730 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2620 880 0 0 {name=RTB model=rppd spiceprefix=X body=gnd b=0 m=1 w=4u l=0.90u}
C {lab_pin.sym} 2620 850 0 1 {name=l88 sig_type=std_logic lab=step_e}
C {lab_pin.sym} 2620 910 0 1 {name=l89 sig_type=std_logic lab=step_sw}
T {76 Ohm, 120 less switches} 2770 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 1010 0 0 {name=MTB model=sg13_hv_nmos spiceprefix=X w=80u l=0.45u ng=16 m=1}
C {lab_pin.sym} 2620 980 0 1 {name=l90 sig_type=std_logic lab=step_sw}
C {lab_pin.sym} 2580 1010 0 0 {name=l91 sig_type=std_logic lab=bank_g}
C {lab_pin.sym} 2620 1040 0 1 {name=l92 sig_type=std_logic lab=step_en}
C {lab_pin.sym} 2620 1010 0 1 {name=l93 sig_type=std_logic lab=gnd}
T {on with the bank switch gate} 2750 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 1140 0 0 {name=MTE model=sg13_hv_nmos spiceprefix=X w=80u l=0.45u ng=16 m=1}
C {lab_pin.sym} 2620 1110 0 1 {name=l94 sig_type=std_logic lab=step_en}
C {lab_pin.sym} 2580 1140 0 0 {name=l95 sig_type=std_logic lab=en}
C {lab_pin.sym} 2620 1170 0 1 {name=l96 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2620 1140 0 1 {name=l97 sig_type=std_logic lab=gnd}
T {opens in power-down} 2750 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2580 1280 0 0 {name=MZT model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {lab_pin.sym} 2600 1250 0 1 {name=l98 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 2560 1280 0 0 {name=l99 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2600 1310 0 1 {name=l100 sig_type=std_logic lab=tail_e}
C {lab_pin.sym} 2600 1280 0 1 {name=l101 sig_type=std_logic lab=gnd}
T {ties QT emitter to its base when off} 2730 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2580 1410 0 0 {name=MZB model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {lab_pin.sym} 2600 1380 0 1 {name=l102 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 2560 1410 0 0 {name=l103 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2600 1440 0 1 {name=l104 sig_type=std_logic lab=step_e}
C {lab_pin.sym} 2600 1410 0 1 {name=l105 sig_type=std_logic lab=gnd}
T {ties QB emitter to its base when off} 2730 1400 0 0 0.2 0.2 {}
T {The bank lowers the tank resistance, so band 0 gets 2.5 mA.
In power-down the tail collectors float near vcc, so the emitters are tied
to vbt and BVCES applies.} 1920 1240 0 0 0.2 0.2 {}
T {Follower in power-down} 3400 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 3420 -80 0 0 {name=RH model=rhigh spiceprefix=X body=gnd b=0 m=1 w=0.5u l=340u}
C {lab_pin.sym} 3420 -110 0 1 {name=l200 sig_type=std_logic lab=vsd}
C {lab_pin.sym} 3420 -50 0 1 {name=l201 sig_type=std_logic lab=gnd}
T {1 MOhm keeper, 1.8 uA in power-down at fast_hot, vtune 2.0 V} 3550 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 190 0 0 {name=MC model=sg13_hv_nmos spiceprefix=X w=3u l=5u ng=1 m=1}
C {lab_pin.sym} 3420 160 0 1 {name=l204 sig_type=std_logic lab=en}
C {lab_pin.sym} 3380 190 0 0 {name=l205 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 3420 220 0 1 {name=l206 sig_type=std_logic lab=en}
C {lab_pin.sym} 3420 190 0 1 {name=l207 sig_type=std_logic lab=gnd}
T {gives back the running channel charge of MT} 3550 180 0 0 0.2 0.2 {}
T {With enable low the sink opens and the keeper holds vsd about a Vth below
vtune, so the channel of MT is nearly empty while the LO sleeps. Held at 0 V,
vsd left the channel inverted, and each wake returned 0.17 pC to vtune. A wake
still takes the running channel charge of MT, 40 to 80 fC. MC is inverted
while en is low and returns about as much when en rises, since both follow the
threshold of the same device. Its 5 um length keeps the coupling from en small
at low vtune (vco_vtune_charge.md).} 3400 300 0 0 0.2 0.2 {}
