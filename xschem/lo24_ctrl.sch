v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
lo24_ctrl.sch  Enable and band inverters
------------------------------------------------------------} -40 -360 0 0 0.4 0.4 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=vcc}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=gnd}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=enable}
C {ipin.sym} -300 -110 0 0 {name=p4 lab=band}
C {opin.sym} -300 -80 0 0 {name=p5 lab=en}
C {opin.sym} -300 -50 0 0 {name=p6 lab=enb}
C {opin.sym} -300 -20 0 0 {name=p7 lab=bank}
T {Enable chain} 0 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 -150 0 0 {name=MP1 model=sg13_hv_pmos spiceprefix=X ng=4 m=1 w=40u l=0.4u}
C {lab_pin.sym} 60 -180 0 0 {name=l8 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 20 -150 0 1 {name=l9 sig_type=std_logic lab=enable}
C {lab_pin.sym} 60 -120 0 0 {name=l10 sig_type=std_logic lab=enb}
C {lab_pin.sym} 60 -150 0 0 {name=l11 sig_type=std_logic lab=vcc}
T {drives MP2 gate} 85 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 -50 0 0 {name=MN1 model=sg13_hv_nmos spiceprefix=X ng=2 m=1 w=12u l=0.45u}
C {lab_pin.sym} 60 -80 0 0 {name=l12 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 -50 0 1 {name=l13 sig_type=std_logic lab=enable}
C {lab_pin.sym} 60 -20 0 0 {name=l14 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 60 -50 0 0 {name=l15 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 -150 0 0 {name=MP2 model=sg13_hv_pmos spiceprefix=X ng=20 m=1 w=200u l=0.4u}
C {lab_pin.sym} 360 -180 0 0 {name=l16 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 320 -150 0 1 {name=l17 sig_type=std_logic lab=enb}
C {lab_pin.sym} 360 -120 0 0 {name=l18 sig_type=std_logic lab=en}
C {lab_pin.sym} 360 -150 0 0 {name=l19 sig_type=std_logic lab=vcc}
T {en rises in 0.5 ns into 3 pF} 385 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 -50 0 0 {name=MN2 model=sg13_hv_nmos spiceprefix=X ng=6 m=1 w=60u l=0.45u}
C {lab_pin.sym} 360 -80 0 0 {name=l20 sig_type=std_logic lab=en}
C {lab_pin.sym} 320 -50 0 1 {name=l21 sig_type=std_logic lab=enb}
C {lab_pin.sym} 360 -20 0 0 {name=l22 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 360 -50 0 0 {name=l23 sig_type=std_logic lab=gnd}
T {Band} 640 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 -150 0 0 {name=MP3 model=sg13_hv_pmos spiceprefix=X ng=4 m=1 w=24u l=0.4u}
C {lab_pin.sym} 700 -180 0 0 {name=l24 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 660 -150 0 1 {name=l25 sig_type=std_logic lab=band}
C {lab_pin.sym} 700 -120 0 0 {name=l26 sig_type=std_logic lab=bank}
C {lab_pin.sym} 700 -150 0 0 {name=l27 sig_type=std_logic lab=vcc}
T {bank = NOT band} 725 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 -50 0 0 {name=MN3 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=8u l=0.45u}
C {lab_pin.sym} 700 -80 0 0 {name=l28 sig_type=std_logic lab=bank}
C {lab_pin.sym} 660 -50 0 1 {name=l29 sig_type=std_logic lab=band}
C {lab_pin.sym} 700 -20 0 0 {name=l30 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 700 -50 0 0 {name=l31 sig_type=std_logic lab=gnd}
