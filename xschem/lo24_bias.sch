v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
lo24_bias.sch  Reference, vbn master, vg and divider replicas
------------------------------------------------------------} -40 -360 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vcc}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=gnd}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=en}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=enb}
C {ipin.sym} -400 -180 0 0 {name=p5 lab=iref}
C {opin.sym} -400 -150 0 0 {name=p6 lab=vbn}
C {opin.sym} -400 -120 0 0 {name=p7 lab=vg}
C {opin.sym} -400 -90 0 0 {name=p8 lab=vrep1}
C {opin.sym} -400 -60 0 0 {name=p9 lab=vrep2}
C {opin.sym} -400 -30 0 0 {name=p10 lab=vbt}
T {Always-on reference (iref only)} -200 20 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -100 120 0 0 {name=RA model=rppd spiceprefix=X body=gnd b=0 m=1 w=1u l=18.75u}
C {lab_pin.sym} -100 90 0 0 {name=l10 sig_type=std_logic lab=iref}
C {lab_pin.sym} -100 150 0 0 {name=l11 sig_type=std_logic lab=vg}
T {puts iref 0.1 V above vbn} -55 100 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -100 240 0 0 {name=QG model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} -80 210 0 0 {name=l12 sig_type=std_logic lab=vg}
C {lab_pin.sym} -120 240 0 1 {name=l13 sig_type=std_logic lab=vg}
C {lab_pin.sym} -80 270 0 0 {name=l14 sig_type=std_logic lab=eg}
C {lab_pin.sym} -80 240 0 0 {name=l15 sig_type=std_logic lab=gnd}
T {100 uA diode, 360 Ohm at vg} -55 220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -80 330 0 0 {name=RDG model=rppd spiceprefix=X body=gnd b=0 m=1 w=4u l=1.27u}
C {lab_pin.sym} -80 300 0 0 {name=l16 sig_type=std_logic lab=eg}
C {lab_pin.sym} -80 360 0 0 {name=l17 sig_type=std_logic lab=gnd}
T {trims vg to 0.8 V} -35 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 240 0 0 {name=CVG model=cap_cmim spiceprefix=X m=1 w=40u l=40u}
C {lab_pin.sym} 100 210 0 0 {name=l18 sig_type=std_logic lab=vg}
C {lab_pin.sym} 100 270 0 0 {name=l19 sig_type=std_logic lab=gnd}
T {2.4 pF against varactor steps} 145 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 100 0 0 {name=MVT model=sg13_hv_nmos spiceprefix=X ng=2 m=1 w=10u l=0.45u}
C {lab_pin.sym} 60 100 0 1 {name=l106 sig_type=std_logic lab=enb}
C {lab_pin.sym} 100 100 0 0 {name=l107 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 100 70 0 0 {name=l20 sig_type=std_logic lab=iref}
C {lab_pin.sym} 100 130 0 0 {name=l21 sig_type=std_logic lab=vbn}
T {ties vbn to iref in power-down} 145 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -260 -30 0 0 {name=MVP model=sg13_hv_pmos spiceprefix=X ng=4 m=1 w=20u l=0.45u}
C {lab_pin.sym} -240 -60 0 0 {name=l112 sig_type=std_logic lab=iref}
C {lab_pin.sym} -280 -30 0 1 {name=l113 sig_type=std_logic lab=en}
C {lab_pin.sym} -240 0 0 0 {name=l114 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -240 -30 0 0 {name=l115 sig_type=std_logic lab=vcc}
T {passes the tie at slow_cold,
where MVT is barely on} -200 -50 0 0 0.2 0.2 {}
T {Master leg, 100 uA} 300 20 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 380 240 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 400 210 0 0 {name=l22 sig_type=std_logic lab=c1q}
C {lab_pin.sym} 360 240 0 1 {name=l23 sig_type=std_logic lab=iref}
C {lab_pin.sym} 400 270 0 0 {name=l24 sig_type=std_logic lab=e1}
C {lab_pin.sym} 400 240 0 0 {name=l25 sig_type=std_logic lab=gnd}
T {copies QG: RA + RDG in its emitter} 425 220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 330 0 0 {name=R1 model=rppd spiceprefix=X body=gnd b=0 m=1 w=1u l=18.85u}
C {lab_pin.sym} 400 300 0 0 {name=l26 sig_type=std_logic lab=e1}
C {lab_pin.sym} 400 360 0 0 {name=l27 sig_type=std_logic lab=s1}
T {RA + RDG less switch} 445 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 440 0 0 {name=M1 model=sg13_hv_nmos spiceprefix=X ng=4 m=1 w=20u l=0.45u}
C {lab_pin.sym} 400 410 0 0 {name=l28 sig_type=std_logic lab=s1}
C {lab_pin.sym} 360 440 0 1 {name=l29 sig_type=std_logic lab=en}
C {lab_pin.sym} 400 470 0 0 {name=l30 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 400 440 0 0 {name=l31 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 400 130 0 0 {name=RC model=rppd spiceprefix=X body=gnd b=0 m=1 w=1u l=1u}
C {lab_pin.sym} 400 100 0 0 {name=l32 sig_type=std_logic lab=pg}
C {lab_pin.sym} 400 160 0 0 {name=l33 sig_type=std_logic lab=c1}
T {Q1 Vce under 1.4 V at 2.75 V} 445 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 -60 0 0 {name=P1 model=sg13_hv_pmos spiceprefix=X ng=1 m=4 l=0.5u w=3u}
C {lab_pin.sym} 400 -90 0 0 {name=l34 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 360 -60 0 1 {name=l35 sig_type=std_logic lab=pg}
C {lab_pin.sym} 400 -30 0 0 {name=l36 sig_type=std_logic lab=pg}
C {lab_pin.sym} 400 -60 0 0 {name=l37 sig_type=std_logic lab=vcc}
T {4 units of 25 uA} 425 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 -60 0 0 {name=CK model=cap_cmim spiceprefix=X m=1 w=12u l=12u}
C {lab_pin.sym} 200 -90 0 0 {name=l38 sig_type=std_logic lab=pg}
C {lab_pin.sym} 200 -30 0 0 {name=l39 sig_type=std_logic lab=enb}
T {0.22 pF kick, scaled to the 71 PMOS units on pg} 245 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 -240 0 0 {name=MPG model=sg13_hv_pmos spiceprefix=X ng=1 m=1 l=0.45u w=1u}
C {lab_pin.sym} 200 -270 0 0 {name=l108 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 160 -240 0 1 {name=l109 sig_type=std_logic lab=en}
C {lab_pin.sym} 200 -210 0 0 {name=l110 sig_type=std_logic lab=pg}
C {lab_pin.sym} 200 -240 0 0 {name=l111 sig_type=std_logic lab=vcc}
T {holds pg at vcc in power-down} 245 -260 0 0 0.2 0.2 {}
T {enb steps pg by about 1 V on enable, so the PMOS feeds start
within 0.2 ns instead of slewing on the 100 uA of Q1.} 150 -170 0 0 0.2 0.2 {}
T {vbn master, 0.5 mA} 700 20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 -60 0 0 {name=P2 model=sg13_hv_pmos spiceprefix=X ng=1 m=20 l=0.5u w=3u}
C {lab_pin.sym} 800 -90 0 0 {name=l40 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 760 -60 0 1 {name=l41 sig_type=std_logic lab=pg}
C {lab_pin.sym} 800 -30 0 0 {name=l42 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 800 -60 0 0 {name=l43 sig_type=std_logic lab=vcc}
T {20 units, 0.5 mA} 825 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 -60 0 0 {name=P2B model=sg13_hv_pmos spiceprefix=X ng=1 m=1 l=0.5u w=1u}
C {lab_pin.sym} 980 -90 0 0 {name=l44 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 940 -60 0 1 {name=l45 sig_type=std_logic lab=pg}
C {lab_pin.sym} 980 -30 0 0 {name=l46 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 980 -60 0 0 {name=l47 sig_type=std_logic lab=vcc}
T {trims base-current make-up} 1005 -80 0 0 0.2 0.2 {}
T {P2 and P2B carry 0.5 mA plus 1 uA for QM and about 12 uA for
the bases of 12 mA of LO mirrors (beta near 680 at tt).} 700 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 780 240 0 0 {name=QM model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 800 210 0 0 {name=l48 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 760 240 0 1 {name=l49 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 800 270 0 0 {name=l50 sig_type=std_logic lab=em}
C {lab_pin.sym} 800 240 0 0 {name=l51 sig_type=std_logic lab=gnd}
T {0.5 mA into 700 Ohm} 825 220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 330 0 0 {name=RM model=rppd spiceprefix=X body=gnd b=0 m=1 w=2u l=4.8u}
C {lab_pin.sym} 800 300 0 0 {name=l52 sig_type=std_logic lab=em}
C {lab_pin.sym} 800 360 0 0 {name=l53 sig_type=std_logic lab=sm}
T {655 Ohm + 42 Ohm switch} 845 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 440 0 0 {name=MM model=sg13_hv_nmos spiceprefix=X ng=8 m=1 w=40u l=0.45u}
C {lab_pin.sym} 800 410 0 0 {name=l54 sig_type=std_logic lab=sm}
C {lab_pin.sym} 760 440 0 1 {name=l55 sig_type=std_logic lab=en}
C {lab_pin.sym} 800 470 0 0 {name=l56 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 800 440 0 0 {name=l57 sig_type=std_logic lab=gnd}
T {switch of every mirror, per emitter} 825 420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 980 240 0 0 {name=CVBN model=cap_cmim spiceprefix=X m=1 w=45u l=45u}
C {lab_pin.sym} 980 210 0 0 {name=l58 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 980 270 0 0 {name=l59 sig_type=std_logic lab=gnd}
T {3 pF} 1025 220 0 0 0.2 0.2 {}
T {Divider replicas} 1200 20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 -60 0 0 {name=P3 model=sg13_hv_pmos spiceprefix=X ng=1 m=18 l=0.5u w=3u}
C {lab_pin.sym} 1300 -90 0 0 {name=l60 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1260 -60 0 1 {name=l61 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1300 -30 0 0 {name=l62 sig_type=std_logic lab=vrep1}
C {lab_pin.sym} 1300 -60 0 0 {name=l63 sig_type=std_logic lab=vcc}
T {450 uA, 50 times the div1 clock base current} 1325 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1280 240 0 0 {name=QR1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1300 210 0 0 {name=l64 sig_type=std_logic lab=vrep1}
C {lab_pin.sym} 1260 240 0 1 {name=l65 sig_type=std_logic lab=vrep1}
C {lab_pin.sym} 1300 270 0 0 {name=l66 sig_type=std_logic lab=er1}
C {lab_pin.sym} 1300 240 0 0 {name=l67 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 1300 330 0 0 {name=RR1 model=rppd spiceprefix=X body=gnd b=0 m=1 w=1u l=5.47u}
C {lab_pin.sym} 1300 300 0 0 {name=l68 sig_type=std_logic lab=er1}
C {lab_pin.sym} 1300 360 0 0 {name=l69 sig_type=std_logic lab=gnd}
T {1.48 kOhm, same vrep1 as 24 x R_T1 at 150 uA} 1345 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1580 -60 0 0 {name=P4 model=sg13_hv_pmos spiceprefix=X ng=1 m=9 l=0.5u w=3u}
C {lab_pin.sym} 1600 -90 0 0 {name=l70 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1560 -60 0 1 {name=l71 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1600 -30 0 0 {name=l72 sig_type=std_logic lab=vrep2}
C {lab_pin.sym} 1600 -60 0 0 {name=l73 sig_type=std_logic lab=vcc}
T {225 uA, 50 times the div2 clock base current} 1625 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1580 240 0 0 {name=QR2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1600 210 0 0 {name=l74 sig_type=std_logic lab=vrep2}
C {lab_pin.sym} 1560 240 0 1 {name=l75 sig_type=std_logic lab=vrep2}
C {lab_pin.sym} 1600 270 0 0 {name=l76 sig_type=std_logic lab=er2}
C {lab_pin.sym} 1600 240 0 0 {name=l77 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 1600 330 0 0 {name=RR2 model=rppd spiceprefix=X body=gnd b=0 m=1 w=1u l=10.82u}
C {lab_pin.sym} 1600 300 0 0 {name=l78 sig_type=std_logic lab=er2}
C {lab_pin.sym} 1600 360 0 0 {name=l79 sig_type=std_logic lab=gnd}
T {2.87 kOhm, same vrep2 as 24 x R_T2 at 75 uA} 1645 310 0 0 0.2 0.2 {}
T {VCO tail master, 0.5 mA} 1900 20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1980 -60 0 0 {name=P5 model=sg13_hv_pmos spiceprefix=X ng=1 m=20 l=0.5u w=3u}
C {lab_pin.sym} 2000 -90 0 0 {name=l300 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1960 -60 0 1 {name=l301 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2000 -30 0 0 {name=l302 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 2000 -60 0 0 {name=l303 sig_type=std_logic lab=vcc}
T {20 units, 0.5 mA} 2025 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1980 240 0 0 {name=QVT model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2000 210 0 0 {name=l304 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 1960 240 0 1 {name=l305 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 2000 270 0 0 {name=l306 sig_type=std_logic lab=evt}
C {lab_pin.sym} 2000 240 0 0 {name=l307 sig_type=std_logic lab=gnd}
T {0.5 mA into 120 Ohm} 2025 220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 330 0 0 {name=RVT model=rppd spiceprefix=X body=gnd b=0 m=1 w=4u l=0.93u}
C {lab_pin.sym} 2000 300 0 0 {name=l308 sig_type=std_logic lab=evt}
C {lab_pin.sym} 2000 360 0 0 {name=l309 sig_type=std_logic lab=svt}
T {78 Ohm + 42 Ohm switch} 2045 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1980 440 0 0 {name=MVS model=sg13_hv_nmos spiceprefix=X ng=8 m=1 w=40u l=0.45u}
C {lab_pin.sym} 2000 410 0 0 {name=l310 sig_type=std_logic lab=svt}
C {lab_pin.sym} 1960 440 0 1 {name=l311 sig_type=std_logic lab=en}
C {lab_pin.sym} 2000 470 0 0 {name=l312 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2000 440 0 0 {name=l313 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 2180 240 0 0 {name=CVBT model=cap_cmim spiceprefix=X m=1 w=20u l=20u}
C {lab_pin.sym} 2180 210 0 0 {name=l314 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 2180 270 0 0 {name=l315 sig_type=std_logic lab=gnd}
T {0.6 pF, small, since it is tied to vbn in power-down} 2225 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1980 640 0 0 {name=MBT model=sg13_hv_nmos spiceprefix=X ng=2 m=1 w=10u l=0.45u}
C {lab_pin.sym} 2000 610 0 0 {name=l316 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 1960 640 0 1 {name=l317 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2000 670 0 0 {name=l318 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2000 640 0 0 {name=l319 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2280 640 0 0 {name=MBTP model=sg13_hv_pmos spiceprefix=X ng=2 m=1 w=10u l=0.45u}
C {lab_pin.sym} 2300 610 0 0 {name=l320 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 2260 640 0 1 {name=l321 sig_type=std_logic lab=en}
C {lab_pin.sym} 2300 670 0 0 {name=l322 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2300 640 0 0 {name=l323 sig_type=std_logic lab=vcc}
T {tie vbt to vbn when off} 2045 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1980 800 0 0 {name=MEV model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1u l=0.45u}
C {lab_pin.sym} 2000 770 0 0 {name=l324 sig_type=std_logic lab=evt}
C {lab_pin.sym} 1960 800 0 1 {name=l325 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2000 830 0 0 {name=l326 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 2000 800 0 0 {name=l327 sig_type=std_logic lab=gnd}
T {ties QVT emitter to its base when off} 2045 760 0 0 0.2 0.2 {}
T {The VCO tail has its own line with 0.06 V of degeneration, because the
0.35 V of vbn left the tail saturated by 0.2 V at 2.25 V and -20 C.
In power-down vbt is tied to vbn, so the tied tail emitters sit where
the other mirrors' do.} 1900 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 640 0 0 {name=MC model=sg13_hv_nmos spiceprefix=X ng=2 m=1 w=10u l=0.45u}
C {lab_pin.sym} 120 610 0 1 {name=l90 sig_type=std_logic lab=c1}
C {lab_pin.sym} 80 640 0 0 {name=l91 sig_type=std_logic lab=en}
C {lab_pin.sym} 120 670 0 1 {name=l92 sig_type=std_logic lab=c1q}
C {lab_pin.sym} 120 640 0 1 {name=l93 sig_type=std_logic lab=gnd}
T {opens Q1 collector when off, keeps Vce low} 160 600 0 0 0.2 0.2 {}
T {QG runs without self-heating. At 100 uA it warms by well under 1 K, and
its thermal node stalled the power-down operating point of the whole LO.} -200 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 800 0 0 {name=MCT model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1u l=0.45u}
C {lab_pin.sym} 120 770 0 1 {name=l94 sig_type=std_logic lab=c1q}
C {lab_pin.sym} 80 800 0 0 {name=l95 sig_type=std_logic lab=enb}
C {lab_pin.sym} 120 830 0 1 {name=l96 sig_type=std_logic lab=iref}
C {lab_pin.sym} 120 800 0 1 {name=l97 sig_type=std_logic lab=gnd}
T {ties Q1 collector to its base when off} 160 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 960 0 0 {name=MET model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1u l=0.45u}
C {lab_pin.sym} 120 930 0 1 {name=l98 sig_type=std_logic lab=e1}
C {lab_pin.sym} 80 960 0 0 {name=l99 sig_type=std_logic lab=enb}
C {lab_pin.sym} 120 990 0 1 {name=l100 sig_type=std_logic lab=iref}
C {lab_pin.sym} 120 960 0 1 {name=l101 sig_type=std_logic lab=gnd}
T {ties Q1 emitter to its base when off} 160 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 960 0 0 {name=MEM model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1u l=0.45u}
C {lab_pin.sym} 520 930 0 1 {name=l102 sig_type=std_logic lab=em}
C {lab_pin.sym} 480 960 0 0 {name=l103 sig_type=std_logic lab=enb}
C {lab_pin.sym} 520 990 0 1 {name=l104 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 520 960 0 1 {name=l105 sig_type=std_logic lab=gnd}
T {ties QM emitter to its base when off} 560 920 0 0 0.2 0.2 {}
T {In power-down every emitter of the cell is tied to its base, so no node
is left to junction leakage and the operating point stays well posed.} 100 1060 0 0 0.2 0.2 {}
