v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------
lo24_latch1.sch  Stage-1 ECL latch with resistor tail
----------------------------------------------------------------------} -40 -620 0 0 0.3 0.3 {}
C {iopin.sym} -40 -440 0 0 {name=p1 lab=vcc}
C {iopin.sym} -40 -410 0 0 {name=p2 lab=gnd}
C {ipin.sym} -40 -380 0 0 {name=p3 lab=en}
C {ipin.sym} -40 -350 0 0 {name=p4 lab=enb}
C {ipin.sym} -40 -320 0 0 {name=p5 lab=clk_p}
C {ipin.sym} -40 -290 0 0 {name=p6 lab=clk_n}
C {ipin.sym} -40 -260 0 0 {name=p7 lab=d_p}
C {ipin.sym} -40 -230 0 0 {name=p8 lab=d_n}
C {opin.sym} -40 -200 0 0 {name=p9 lab=q_p}
C {opin.sym} -40 -170 0 0 {name=p10 lab=q_n}
C {opin.sym} -40 -140 0 0 {name=p11 lab=out_p}
C {opin.sym} -40 -110 0 0 {name=p12 lab=out_n}
C {sg13g2_pr/rppd.sym} 560 -400 0 0 {name=R1 w=2u l=0.5u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 -430 0 1 {name=l1 lab=vcc}
C {lab_pin.sym} 560 -370 0 1 {name=l2 lab=q_n}
T {R_C 100 Ohm, 300 mV at 3 mA} 620 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 820 -400 0 0 {name=R2 w=2u l=0.5u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 820 -430 0 1 {name=l3 lab=vcc}
C {lab_pin.sym} 820 -370 0 1 {name=l4 lab=q_p}
C {sg13g2_pr/npn13G2.sym} 300 -200 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 -230 0 1 {name=l5 lab=q_n}
C {lab_pin.sym} 280 -200 0 0 {name=l6 lab=d_p}
C {lab_pin.sym} 320 -170 0 1 {name=l7 lab=data}
C {lab_pin.sym} 320 -200 0 1 {name=l8 lab=gnd}
T {Q1 to Q6 Nx=1, 1.5 to 3 mA, near peak fT} 360 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 560 -200 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 580 -230 0 1 {name=l9 lab=q_p}
C {lab_pin.sym} 540 -200 0 0 {name=l10 lab=d_n}
C {lab_pin.sym} 580 -170 0 1 {name=l11 lab=data}
C {lab_pin.sym} 580 -200 0 1 {name=l12 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 820 -200 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 840 -230 0 1 {name=l13 lab=q_n}
C {lab_pin.sym} 800 -200 0 0 {name=l14 lab=q_p}
C {lab_pin.sym} 840 -170 0 1 {name=l15 lab=hold}
C {lab_pin.sym} 840 -200 0 1 {name=l16 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1080 -200 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1100 -230 0 1 {name=l17 lab=q_p}
C {lab_pin.sym} 1060 -200 0 0 {name=l18 lab=q_n}
C {lab_pin.sym} 1100 -170 0 1 {name=l19 lab=hold}
C {lab_pin.sym} 1100 -200 0 1 {name=l20 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 -30 0 1 {name=l21 lab=data}
C {lab_pin.sym} 280 0 0 0 {name=l22 lab=clk_p}
C {lab_pin.sym} 320 30 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 320 0 0 1 {name=l24 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 560 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 580 -30 0 1 {name=l25 lab=hold}
C {lab_pin.sym} 540 0 0 0 {name=l26 lab=clk_n}
C {lab_pin.sym} 580 30 0 1 {name=l27 lab=tail}
C {lab_pin.sym} 580 0 0 1 {name=l28 lab=gnd}
C {sg13g2_pr/rppd.sym} 560 200 0 0 {name=R3 w=2u l=1.13u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 170 0 1 {name=l29 lab=tail}
C {lab_pin.sym} 560 230 0 1 {name=l30 lab=tail_sw}
T {R_T 181 Ohm, 200 Ohm with M1} 620 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 400 0 0 {name=M1 l=0.45u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 370 0 1 {name=l31 lab=tail_sw}
C {lab_pin.sym} 540 400 0 0 {name=l32 lab=en}
C {lab_pin.sym} 580 430 0 1 {name=l33 lab=gnd}
C {lab_pin.sym} 580 400 0 1 {name=l34 lab=gnd}
T {21 Ohm on at tt} 620 380 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1340 -200 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1360 -230 0 1 {name=l35 lab=vcc}
C {lab_pin.sym} 1320 -200 0 0 {name=l36 lab=q_p}
C {lab_pin.sym} 1360 -170 0 1 {name=l37 lab=out_p}
C {lab_pin.sym} 1360 -200 0 1 {name=l38 lab=gnd}
T {followers 0.75 mA, enough for the div2 clock input alone} 1400 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1600 -200 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 -230 0 1 {name=l39 lab=vcc}
C {lab_pin.sym} 1580 -200 0 0 {name=l40 lab=q_n}
C {lab_pin.sym} 1620 -170 0 1 {name=l41 lab=out_n}
C {lab_pin.sym} 1620 -200 0 1 {name=l42 lab=gnd}
C {sg13g2_pr/rppd.sym} 1340 200 0 0 {name=R4 w=1u l=6.7u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1340 170 0 1 {name=l43 lab=out_p}
C {lab_pin.sym} 1340 230 0 1 {name=l44 lab=sink_p}
T {1.80 kOhm sink} 1400 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 200 0 0 {name=R5 w=1u l=6.7u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 170 0 1 {name=l45 lab=out_n}
C {lab_pin.sym} 1600 230 0 1 {name=l46 lab=sink_n}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 400 0 0 {name=M2 l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 370 0 1 {name=l47 lab=sink_p}
C {lab_pin.sym} 1320 400 0 0 {name=l48 lab=en}
C {lab_pin.sym} 1360 430 0 1 {name=l49 lab=gnd}
C {lab_pin.sym} 1360 400 0 1 {name=l50 lab=gnd}
T {170 Ohm on, part of the sink} 1400 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 400 0 0 {name=M3 l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 1 {name=l51 lab=sink_n}
C {lab_pin.sym} 1580 400 0 0 {name=l52 lab=en}
C {lab_pin.sym} 1620 430 0 1 {name=l53 lab=gnd}
C {lab_pin.sym} 1620 400 0 1 {name=l54 lab=gnd}
T {enb has no load in the latch, it keeps the port order of the LO cells} 300 -560 0 0 0.2 0.2 {}
