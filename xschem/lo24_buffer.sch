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
T {Follower and sink, p side} 0 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 40 -80 0 0 {name=QF_P model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 60 -110 0 1 {name=l1 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 20 -80 0 0 {name=l2 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 60 -50 0 1 {name=l3 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 60 -80 0 1 {name=l4 sig_type=std_logic lab=gnd}
T {two emitters, 6 mA peak} 190 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 60 60 0 0 {name=RC_P model=rppd spiceprefix=X body=gnd b=0 m=1 w=6u l=0.70u}
C {lab_pin.sym} 60 30 0 1 {name=l5 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 60 90 0 1 {name=l6 sig_type=std_logic lab=sink_p}
T {42 Ohm, sink Vce under 1.5 V} 210 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 40 190 0 0 {name=QS_P model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 60 160 0 1 {name=l7 sig_type=std_logic lab=sink_p}
C {lab_pin.sym} 20 190 0 0 {name=l8 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 60 220 0 1 {name=l9 sig_type=std_logic lab=sink_e_p}
C {lab_pin.sym} 60 190 0 1 {name=l10 sig_type=std_logic lab=gnd}
T {5 mA, ten vbn units} 190 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 60 330 0 0 {name=RE_P model=rppd spiceprefix=X body=gnd b=0 m=1 w=6u l=1.21u}
C {lab_pin.sym} 60 300 0 1 {name=l11 sig_type=std_logic lab=sink_e_p}
C {lab_pin.sym} 60 360 0 1 {name=l12 sig_type=std_logic lab=sink_sw_p}
T {64 Ohm, 700/10 less switch} 210 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 460 0 0 {name=MS_P model=sg13_hv_nmos spiceprefix=X w=330u l=0.45u ng=66 m=1}
C {lab_pin.sym} 60 430 0 1 {name=l13 sig_type=std_logic lab=sink_sw_p}
C {lab_pin.sym} 20 460 0 0 {name=l14 sig_type=std_logic lab=en}
C {lab_pin.sym} 60 490 0 1 {name=l15 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 60 460 0 1 {name=l16 sig_type=std_logic lab=gnd}
T {6 Ohm on} 190 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 590 0 0 {name=MZ_P model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {lab_pin.sym} 60 560 0 1 {name=l17 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 590 0 0 {name=l18 sig_type=std_logic lab=enb}
C {lab_pin.sym} 60 620 0 1 {name=l19 sig_type=std_logic lab=sink_e_p}
C {lab_pin.sym} 60 590 0 1 {name=l20 sig_type=std_logic lab=gnd}
T {ties emitter to base when off} 190 580 0 0 0.2 0.2 {}
T {Follower and sink, n side} 600 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 640 -80 0 0 {name=QF_N model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 660 -110 0 1 {name=l21 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 620 -80 0 0 {name=l22 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 660 -50 0 1 {name=l23 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 660 -80 0 1 {name=l24 sig_type=std_logic lab=gnd}
T {two emitters, 6 mA peak} 790 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 660 60 0 0 {name=RC_N model=rppd spiceprefix=X body=gnd b=0 m=1 w=6u l=0.70u}
C {lab_pin.sym} 660 30 0 1 {name=l25 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 660 90 0 1 {name=l26 sig_type=std_logic lab=sink_n}
T {42 Ohm, sink Vce under 1.5 V} 810 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 640 190 0 0 {name=QS_N model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 660 160 0 1 {name=l27 sig_type=std_logic lab=sink_n}
C {lab_pin.sym} 620 190 0 0 {name=l28 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 660 220 0 1 {name=l29 sig_type=std_logic lab=sink_e_n}
C {lab_pin.sym} 660 190 0 1 {name=l30 sig_type=std_logic lab=gnd}
T {5 mA, ten vbn units} 790 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 660 330 0 0 {name=RE_N model=rppd spiceprefix=X body=gnd b=0 m=1 w=6u l=1.21u}
C {lab_pin.sym} 660 300 0 1 {name=l31 sig_type=std_logic lab=sink_e_n}
C {lab_pin.sym} 660 360 0 1 {name=l32 sig_type=std_logic lab=sink_sw_n}
T {64 Ohm, 700/10 less switch} 810 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 460 0 0 {name=MS_N model=sg13_hv_nmos spiceprefix=X w=330u l=0.45u ng=66 m=1}
C {lab_pin.sym} 660 430 0 1 {name=l33 sig_type=std_logic lab=sink_sw_n}
C {lab_pin.sym} 620 460 0 0 {name=l34 sig_type=std_logic lab=en}
C {lab_pin.sym} 660 490 0 1 {name=l35 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 660 460 0 1 {name=l36 sig_type=std_logic lab=gnd}
T {6 Ohm on} 790 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 590 0 0 {name=MZ_N model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {lab_pin.sym} 660 560 0 1 {name=l37 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 620 590 0 0 {name=l38 sig_type=std_logic lab=enb}
C {lab_pin.sym} 660 620 0 1 {name=l39 sig_type=std_logic lab=sink_e_n}
C {lab_pin.sym} 660 590 0 1 {name=l40 sig_type=std_logic lab=gnd}
T {ties emitter to base when off} 790 580 0 0 0.2 0.2 {}
T {RC drops 0.21 V, so the sink stays under 1.5 V Vce at 2.75 V and 85 C.
Each sink carries 5 mA, so the follower keeps 0.3 mA on its falling edge
with iref 10% high. With 3.5 mA it fell to 0.16 mA at slow_cold and -20 C.
The sink degeneration is the 0.35 V of the vbn contract. A 0.5 V drop would
need a sink Vbe 0.15 V below that of the vbn master.
In power-down the sink collectors float near vcc, so MZ ties each emitter
to vbn and BVCES applies.} 0 700 0 0 0.2 0.2 {}
