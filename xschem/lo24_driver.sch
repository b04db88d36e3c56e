v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
lo24_driver.sch  CML output driver of the divided signal
------------------------------------------------------------} -40 -360 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vcc}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=gnd}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=en}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=enb}
C {ipin.sym} -400 -180 0 0 {name=p5 lab=vbn}
C {ipin.sym} -400 -150 0 0 {name=p6 lab=in_p}
C {ipin.sym} -400 -120 0 0 {name=p7 lab=in_n}
C {opin.sym} -400 -90 0 0 {name=p8 lab=out_p}
C {opin.sym} -400 -60 0 0 {name=p9 lab=out_n}
T {Base bias} -200 20 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -100 120 0 0 {name=RTOP model=rppd spiceprefix=X body=gnd b=0 m=1 w=0.5u l=7.4u}
C {lab_pin.sym} -100 90 0 0 {name=l1 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -100 150 0 0 {name=l2 sig_type=std_logic lab=vb}
T {0.40 V drop at 2.5 V, tracks vcc} -55 100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -100 240 0 0 {name=RBOT model=rppd spiceprefix=X body=gnd b=0 m=1 w=0.5u l=40.1u}
C {lab_pin.sym} -100 210 0 0 {name=l3 sig_type=std_logic lab=vb}
C {lab_pin.sym} -100 270 0 0 {name=l4 sig_type=std_logic lab=sb}
T {100 uA divider} -55 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -120 350 0 0 {name=MB model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=2u l=0.45u}
C {lab_pin.sym} -100 320 0 0 {name=l5 sig_type=std_logic lab=sb}
C {lab_pin.sym} -140 350 0 1 {name=l6 sig_type=std_logic lab=en}
C {lab_pin.sym} -100 380 0 0 {name=l7 sig_type=std_logic lab=gnd}
C {lab_pin.sym} -100 350 0 0 {name=l8 sig_type=std_logic lab=gnd}
T {opens in power-down} -75 330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 180 0 0 {name=CB model=cap_cmim spiceprefix=X m=1 w=10u l=10u}
C {lab_pin.sym} 300 150 0 0 {name=l9 sig_type=std_logic lab=vb}
C {lab_pin.sym} 300 210 0 0 {name=l10 sig_type=std_logic lab=gnd}
T {0.15 pF, settles in 5 ns} 345 160 0 0 0.2 0.2 {}
T {With MB open, vb and both bases rest at vcc.} -200 420 0 0 0.2 0.2 {}
T {Input coupling} 700 20 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 800 120 0 0 {name=CC_P model=cap_cmim spiceprefix=X m=1 w=8u l=8u}
C {lab_pin.sym} 800 90 0 0 {name=l11 sig_type=std_logic lab=b_p}
C {lab_pin.sym} 800 150 0 0 {name=l12 sig_type=std_logic lab=in_p}
T {96 fF, bottom plate on in_p} 845 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 120 0 0 {name=CC_N model=cap_cmim spiceprefix=X m=1 w=8u l=8u}
C {lab_pin.sym} 1200 90 0 0 {name=l13 sig_type=std_logic lab=b_n}
C {lab_pin.sym} 1200 150 0 0 {name=l14 sig_type=std_logic lab=in_n}
C {sg13g2_pr/rppd.sym} 800 260 0 0 {name=RB_P model=rppd spiceprefix=X body=gnd b=0 m=1 w=1u l=7.5u}
C {lab_pin.sym} 800 230 0 0 {name=l15 sig_type=std_logic lab=vb}
C {lab_pin.sym} 800 290 0 0 {name=l16 sig_type=std_logic lab=b_p}
T {2 kOhm, corner near 0.6 GHz} 845 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 260 0 0 {name=RB_N model=rppd spiceprefix=X body=gnd b=0 m=1 w=1u l=7.5u}
C {lab_pin.sym} 1200 230 0 0 {name=l17 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1200 290 0 0 {name=l18 sig_type=std_logic lab=b_n}
T {Pair and loads} 1500 20 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1600 120 0 0 {name=RL_P model=rppd spiceprefix=X body=gnd b=0 m=1 w=2u l=0.86u}
C {lab_pin.sym} 1600 90 0 0 {name=l19 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1600 150 0 0 {name=l20 sig_type=std_logic lab=out_p}
T {146 Ohm, 0.55 V pp diff at tt} 1645 100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1950 120 0 0 {name=RL_N model=rppd spiceprefix=X body=gnd b=0 m=1 w=2u l=0.86u}
C {lab_pin.sym} 1950 90 0 0 {name=l21 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1950 150 0 0 {name=l22 sig_type=std_logic lab=out_n}
C {sg13g2_pr/npn13G2.sym} 1600 260 0 0 {name=Q_P model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1620 230 0 0 {name=l23 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 1580 260 0 1 {name=l24 sig_type=std_logic lab=b_p}
C {lab_pin.sym} 1620 290 0 0 {name=l25 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1620 260 0 0 {name=l26 sig_type=std_logic lab=gnd}
T {1.0 mA per emitter when on} 1645 240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1950 260 0 0 {name=Q_N model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1970 230 0 0 {name=l27 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 1930 260 0 1 {name=l28 sig_type=std_logic lab=b_n}
C {lab_pin.sym} 1970 290 0 0 {name=l29 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1970 260 0 0 {name=l30 sig_type=std_logic lab=gnd}
T {Tail mirror, 2 mA} 2250 20 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 2350 260 0 0 {name=QT model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 2370 230 0 0 {name=l31 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2330 260 0 1 {name=l32 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2370 290 0 0 {name=l33 sig_type=std_logic lab=et}
C {lab_pin.sym} 2370 260 0 0 {name=l34 sig_type=std_logic lab=gnd}
T {4 x 0.5 mA from vbn} 2395 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2370 350 0 0 {name=RT model=rppd spiceprefix=X body=gnd b=0 m=1 w=8u l=4.8u}
C {lab_pin.sym} 2370 320 0 0 {name=l35 sig_type=std_logic lab=et}
C {lab_pin.sym} 2370 380 0 0 {name=l36 sig_type=std_logic lab=st}
T {655 Ohm / 4} 2415 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2350 440 0 0 {name=MT model=sg13_hv_nmos spiceprefix=X ng=8 m=4 w=40u l=0.45u}
C {lab_pin.sym} 2370 410 0 0 {name=l37 sig_type=std_logic lab=st}
C {lab_pin.sym} 2330 440 0 1 {name=l38 sig_type=std_logic lab=en}
C {lab_pin.sym} 2370 470 0 0 {name=l39 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2370 440 0 0 {name=l40 sig_type=std_logic lab=gnd}
T {one master switch per emitter} 2395 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2750 440 0 0 {name=MTIE model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1u l=0.45u}
C {lab_pin.sym} 2770 410 0 0 {name=l41 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2730 440 0 1 {name=l42 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2770 470 0 0 {name=l43 sig_type=std_logic lab=st}
C {lab_pin.sym} 2770 440 0 0 {name=l44 sig_type=std_logic lab=gnd}
T {no current, any size} 2795 420 0 0 0.2 0.2 {}
T {In power-down MTIE ties the tail emitter to vbn. With the emitter
left floating, QT would hold 1.65 V at fast_hot.} 2650 540 0 0 0.2 0.2 {}
