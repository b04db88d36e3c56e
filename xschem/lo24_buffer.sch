v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
lo24_buffer.sch  Emitter-follower buffer of the tank
------------------------------------------------------------} -420 -560 0 0 0.4 0.4 {}
C {iopin.sym} -400 -440 0 0 {name=p1 lab=vcc}
C {iopin.sym} -400 -410 0 0 {name=p2 lab=gnd}
C {ipin.sym} -400 -380 0 0 {name=p3 lab=en}
C {ipin.sym} -400 -350 0 0 {name=p4 lab=enb}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=vbn}
C {ipin.sym} -400 -290 0 0 {name=p6 lab=in_p}
C {ipin.sym} -400 -260 0 0 {name=p7 lab=in_n}
C {opin.sym} -400 -230 0 0 {name=p8 lab=out_p}
C {opin.sym} -400 -200 0 0 {name=p9 lab=out_n}
C {opin.sym} -400 -170 0 0 {name=p10 lab=clk_p}
C {opin.sym} -400 -140 0 0 {name=p11 lab=clk_n}
T {Pin follower and sink, p side} 0 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 40 -80 0 0 {name=QF_P model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 60 -110 0 1 {name=l1 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 20 -80 0 0 {name=l2 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 60 -50 0 1 {name=l3 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 60 -80 0 1 {name=l4 sig_type=std_logic lab=gnd}
T {two emitters, about 10 mA peak; one pulled the tank 400 MHz low} 190 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 60 60 0 0 {name=RC_P model=rppd spiceprefix=X body=gnd b=0 m=1 w=5.4u l=0.70u}
C {lab_pin.sym} 60 30 0 1 {name=l5 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 60 90 0 1 {name=l6 sig_type=std_logic lab=sink_p}
T {47 Ohm, drops 0.22 V} 210 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 40 190 0 0 {name=QS_P model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 60 160 0 1 {name=l7 sig_type=std_logic lab=sink_p}
C {lab_pin.sym} 20 190 0 0 {name=l8 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 60 220 0 1 {name=l9 sig_type=std_logic lab=sink_e_p}
C {lab_pin.sym} 60 190 0 1 {name=l10 sig_type=std_logic lab=gnd}
T {4.8 mA, three emitters} 190 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 60 330 0 0 {name=RE_P model=rppd spiceprefix=X body=gnd b=0 m=1 w=5.4u l=0.82u}
C {lab_pin.sym} 60 300 0 1 {name=l11 sig_type=std_logic lab=sink_e_p}
C {lab_pin.sym} 60 360 0 1 {name=l12 sig_type=std_logic lab=sink_sw_p}
T {52 Ohm, sets 4.8 mA from vbn} 210 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 460 0 0 {name=MS_P model=sg13_hv_nmos spiceprefix=X w=300u l=0.45u ng=60 m=1}
C {lab_pin.sym} 60 430 0 1 {name=l13 sig_type=std_logic lab=sink_sw_p}
C {lab_pin.sym} 20 460 0 0 {name=l14 sig_type=std_logic lab=en}
C {lab_pin.sym} 60 490 0 1 {name=l15 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 60 460 0 1 {name=l16 sig_type=std_logic lab=gnd}
T {6.6 Ohm on} 190 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 590 0 0 {name=MZ_P model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {lab_pin.sym} 60 560 0 1 {name=l17 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 590 0 0 {name=l18 sig_type=std_logic lab=enb}
C {lab_pin.sym} 60 620 0 1 {name=l19 sig_type=std_logic lab=sink_e_p}
C {lab_pin.sym} 60 590 0 1 {name=l20 sig_type=std_logic lab=gnd}
T {ties emitter to base when off} 190 580 0 0 0.2 0.2 {}
T {Pin follower and sink, n side} 700 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 740 -80 0 0 {name=QF_N model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 760 -110 0 1 {name=l21 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 720 -80 0 0 {name=l22 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 760 -50 0 1 {name=l23 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 760 -80 0 1 {name=l24 sig_type=std_logic lab=gnd}
T {two emitters, about 10 mA peak; one pulled the tank 400 MHz low} 890 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 760 60 0 0 {name=RC_N model=rppd spiceprefix=X body=gnd b=0 m=1 w=5.4u l=0.70u}
C {lab_pin.sym} 760 30 0 1 {name=l25 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 760 90 0 1 {name=l26 sig_type=std_logic lab=sink_n}
T {47 Ohm, drops 0.22 V} 910 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 740 190 0 0 {name=QS_N model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 760 160 0 1 {name=l27 sig_type=std_logic lab=sink_n}
C {lab_pin.sym} 720 190 0 0 {name=l28 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 760 220 0 1 {name=l29 sig_type=std_logic lab=sink_e_n}
C {lab_pin.sym} 760 190 0 1 {name=l30 sig_type=std_logic lab=gnd}
T {4.8 mA, three emitters} 890 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 760 330 0 0 {name=RE_N model=rppd spiceprefix=X body=gnd b=0 m=1 w=5.4u l=0.82u}
C {lab_pin.sym} 760 300 0 1 {name=l31 sig_type=std_logic lab=sink_e_n}
C {lab_pin.sym} 760 360 0 1 {name=l32 sig_type=std_logic lab=sink_sw_n}
T {52 Ohm, sets 4.8 mA from vbn} 910 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 460 0 0 {name=MS_N model=sg13_hv_nmos spiceprefix=X w=300u l=0.45u ng=60 m=1}
C {lab_pin.sym} 760 430 0 1 {name=l33 sig_type=std_logic lab=sink_sw_n}
C {lab_pin.sym} 720 460 0 0 {name=l34 sig_type=std_logic lab=en}
C {lab_pin.sym} 760 490 0 1 {name=l35 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 760 460 0 1 {name=l36 sig_type=std_logic lab=gnd}
T {6.6 Ohm on} 890 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 590 0 0 {name=MZ_N model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {lab_pin.sym} 760 560 0 1 {name=l37 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 720 590 0 0 {name=l38 sig_type=std_logic lab=enb}
C {lab_pin.sym} 760 620 0 1 {name=l39 sig_type=std_logic lab=sink_e_n}
C {lab_pin.sym} 760 590 0 1 {name=l40 sig_type=std_logic lab=gnd}
T {ties emitter to base when off} 890 580 0 0 0.2 0.2 {}
T {div1 follower and sink, p side} 0 700 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 40 820 0 0 {name=QFD_P model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 60 790 0 1 {name=l41 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 20 820 0 0 {name=l42 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 60 850 0 1 {name=l43 sig_type=std_logic lab=dout_p}
C {lab_pin.sym} 60 820 0 1 {name=l44 sig_type=std_logic lab=gnd}
T {two emitters; one failed the power-down operating point} 190 810 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 360 960 0 0 {name=RSD_P model=rppd spiceprefix=X body=gnd b=0 m=1 w=2.4u l=2.1u}
C {lab_pin.sym} 360 930 0 1 {name=l45 sig_type=std_logic lab=dout_p}
C {lab_pin.sym} 360 990 0 1 {name=l46 sig_type=std_logic lab=clk_p}
T {256 Ohm, halves the current into div1's input} 430 950 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 60 960 0 0 {name=RCD_P model=rppd spiceprefix=X body=gnd b=0 m=1 w=2.4u l=0.85u}
C {lab_pin.sym} 60 930 0 1 {name=l47 sig_type=std_logic lab=dout_p}
C {lab_pin.sym} 60 990 0 1 {name=l48 sig_type=std_logic lab=dsink_p}
T {121 Ohm, drops 0.23 V} 210 950 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 40 1090 0 0 {name=QSD_P model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 60 1060 0 1 {name=l49 sig_type=std_logic lab=dsink_p}
C {lab_pin.sym} 20 1090 0 0 {name=l50 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 60 1120 0 1 {name=l51 sig_type=std_logic lab=dsink_e_p}
C {lab_pin.sym} 60 1090 0 1 {name=l52 sig_type=std_logic lab=gnd}
T {1.9 mA, two emitters} 190 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 60 1230 0 0 {name=RED_P model=rppd spiceprefix=X body=gnd b=0 m=1 w=2.4u l=1.12u}
C {lab_pin.sym} 60 1200 0 1 {name=l53 sig_type=std_logic lab=dsink_e_p}
C {lab_pin.sym} 60 1260 0 1 {name=l54 sig_type=std_logic lab=dsink_sw_p}
T {150 Ohm, sets 1.9 mA from vbn} 210 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 1360 0 0 {name=MSD_P model=sg13_hv_nmos spiceprefix=X w=130u l=0.45u ng=26 m=1}
C {lab_pin.sym} 60 1330 0 1 {name=l55 sig_type=std_logic lab=dsink_sw_p}
C {lab_pin.sym} 20 1360 0 0 {name=l56 sig_type=std_logic lab=en}
C {lab_pin.sym} 60 1390 0 1 {name=l57 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 60 1360 0 1 {name=l58 sig_type=std_logic lab=gnd}
T {15 Ohm on} 190 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 1490 0 0 {name=MZD_P model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {lab_pin.sym} 60 1460 0 1 {name=l59 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 1490 0 0 {name=l60 sig_type=std_logic lab=enb}
C {lab_pin.sym} 60 1520 0 1 {name=l61 sig_type=std_logic lab=dsink_e_p}
C {lab_pin.sym} 60 1490 0 1 {name=l62 sig_type=std_logic lab=gnd}
T {ties emitter to base when off} 190 1480 0 0 0.2 0.2 {}
T {div1 follower and sink, n side} 700 700 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 740 820 0 0 {name=QFD_N model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 760 790 0 1 {name=l63 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 720 820 0 0 {name=l64 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 760 850 0 1 {name=l65 sig_type=std_logic lab=dout_n}
C {lab_pin.sym} 760 820 0 1 {name=l66 sig_type=std_logic lab=gnd}
T {two emitters; one failed the power-down operating point} 890 810 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1060 960 0 0 {name=RSD_N model=rppd spiceprefix=X body=gnd b=0 m=1 w=2.4u l=2.1u}
C {lab_pin.sym} 1060 930 0 1 {name=l67 sig_type=std_logic lab=dout_n}
C {lab_pin.sym} 1060 990 0 1 {name=l68 sig_type=std_logic lab=clk_n}
T {256 Ohm, halves the current into div1's input} 1130 950 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 760 960 0 0 {name=RCD_N model=rppd spiceprefix=X body=gnd b=0 m=1 w=2.4u l=0.85u}
C {lab_pin.sym} 760 930 0 1 {name=l69 sig_type=std_logic lab=dout_n}
C {lab_pin.sym} 760 990 0 1 {name=l70 sig_type=std_logic lab=dsink_n}
T {121 Ohm, drops 0.23 V} 910 950 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 740 1090 0 0 {name=QSD_N model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 760 1060 0 1 {name=l71 sig_type=std_logic lab=dsink_n}
C {lab_pin.sym} 720 1090 0 0 {name=l72 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 760 1120 0 1 {name=l73 sig_type=std_logic lab=dsink_e_n}
C {lab_pin.sym} 760 1090 0 1 {name=l74 sig_type=std_logic lab=gnd}
T {1.9 mA, two emitters} 890 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 760 1230 0 0 {name=RED_N model=rppd spiceprefix=X body=gnd b=0 m=1 w=2.4u l=1.12u}
C {lab_pin.sym} 760 1200 0 1 {name=l75 sig_type=std_logic lab=dsink_e_n}
C {lab_pin.sym} 760 1260 0 1 {name=l76 sig_type=std_logic lab=dsink_sw_n}
T {150 Ohm, sets 1.9 mA from vbn} 910 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 1360 0 0 {name=MSD_N model=sg13_hv_nmos spiceprefix=X w=130u l=0.45u ng=26 m=1}
C {lab_pin.sym} 760 1330 0 1 {name=l77 sig_type=std_logic lab=dsink_sw_n}
C {lab_pin.sym} 720 1360 0 0 {name=l78 sig_type=std_logic lab=en}
C {lab_pin.sym} 760 1390 0 1 {name=l79 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 760 1360 0 1 {name=l80 sig_type=std_logic lab=gnd}
T {15 Ohm on} 890 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 1490 0 0 {name=MZD_N model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {lab_pin.sym} 760 1460 0 1 {name=l81 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 720 1490 0 0 {name=l82 sig_type=std_logic lab=enb}
C {lab_pin.sym} 760 1520 0 1 {name=l83 sig_type=std_logic lab=dsink_e_n}
C {lab_pin.sym} 760 1490 0 1 {name=l84 sig_type=std_logic lab=gnd}
T {ties emitter to base when off} 890 1480 0 0 0.2 0.2 {}
T {The pins and div1 have a follower pair each, so the pin load does not reach
the divider. Each sink is sized from its own load on the falling edge.
The pin sink is set by the drawn buffer's row at iref 90 uA with 0.37 V a
side on the bases (slow_cold), the div1 sink by the same row with RS in place.
The sinks run one emitter per 1 to 1.6 mA. With one per 0.5 mA their
collector charge, taken from the output through RC, cost about 0.36 mA
of follower current at fast_hot. RE is trimmed for the Vbe that the denser
sinks add against the vbn master.
RC drops 0.22 V in the pin pair and 0.23 V in the div1 pair, so each sink
stays under 1.5 V of Vce at 2.75 V (1.45 V on QSD at fast_hot, 85 C).
RS lowers the current that div1's input draws, and div1 still sees about
0.7 V pp with 0.37 V a side on the bases. In power-down MZ ties each sink
emitter to vbn.} 0 1700 0 0 0.2 0.2 {}
