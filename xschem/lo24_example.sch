v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
lo24_example.sch  Both views of lo24 into the PLL input
------------------------------------------------------------} -600 -520 0 0 0.4 0.4 {}
T {Transistor view} -120 -300 0 0 0.4 0.4 {}
C {lo24.sym} 0 0 0 0 {name=lo_transistor view=transistor}
C {lab_pin.sym} 0 -140 0 0 {name=l1 sig_type=std_logic lab=vcc_transistor}
C {gnd.sym} 0 220 0 0 {name=l2 lab=GND}
C {lab_pin.sym} -120 -60 0 0 {name=l3 sig_type=std_logic lab=vtune_transistor}
C {lab_pin.sym} -120 -20 0 0 {name=l4 sig_type=std_logic lab=band_transistor}
C {lab_pin.sym} -120 20 0 0 {name=l5 sig_type=std_logic lab=enable_transistor}
C {lab_pin.sym} -120 60 0 0 {name=l6 sig_type=std_logic lab=iref_transistor}
C {lab_pin.sym} 120 -60 0 1 {name=l7 sig_type=std_logic lab=vco_p_transistor}
C {lab_pin.sym} 120 -20 0 1 {name=l8 sig_type=std_logic lab=vco_n_transistor}
C {lab_pin.sym} 120 20 0 1 {name=l9 sig_type=std_logic lab=div_p_transistor}
C {lab_pin.sym} 120 60 0 1 {name=l10 sig_type=std_logic lab=div_n_transistor}
N 120 20 490 20 {}
N 120 60 490 60 {}
C {pll_input.sym} 560 40 0 0 {name=xpll_transistor embed=true}
[
v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist pll_input"
template="name=xpll"
}
V {}
S {}
E {}
L 4 -50 -50 50 -50 {}
L 4 -50 50 50 50 {}
L 4 -50 -50 -50 50 {}
L 4 50 -50 50 50 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
L 4 -70 -20 -50 -20 {}
L 4 -70 20 -50 20 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=vcc dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=gnd dir=inout}
B 5 -72.5 -22.5 -67.5 -17.5 {name=in_p dir=in}
B 5 -72.5 17.5 -67.5 22.5 {name=in_n dir=in}
T {in_p} -45 -27 0 0 0.2 0.2 {}
T {in_n} -45 13 0 0 0.2 0.2 {}
T {vcc} 5 -45 0 0 0.2 0.2 {}
T {gnd} 5 31 0 0 0.2 0.2 {}
T {pll_input} -35 -5 0 0 0.25 0.25 {}
T {@name} 55 -50 0 0 0.2 0.2 {}
]
C {gnd.sym} 560 110 0 0 {name=l11 lab=GND}
N 560 -30 560 -60 {}
N 560 -60 740 -60 {}
N 740 -60 740 10 {}
C {lab_pin.sym} 740 -60 0 1 {name=l12 sig_type=std_logic lab=vccpll_transistor}
C {vsource.sym} 740 40 0 0 {name=Vpll_transistor value=\{vdd\} savecurrent=false}
C {gnd.sym} 740 70 0 0 {name=l13 lab=GND}
C {lab_pin.sym} 120 100 0 1 {name=l49 sig_type=std_logic lab=divq_p_transistor}
C {lab_pin.sym} 120 140 0 1 {name=l50 sig_type=std_logic lab=divq_n_transistor}
C {pll_input.sym} 900 260 0 0 {name=xpllq_transistor}
C {lab_pin.sym} 830 240 0 0 {name=l51 sig_type=std_logic lab=divq_p_transistor}
C {lab_pin.sym} 830 280 0 0 {name=l52 sig_type=std_logic lab=divq_n_transistor}
C {gnd.sym} 900 330 0 0 {name=l53 lab=GND}
N 900 190 900 160 {}
N 900 160 1080 160 {}
N 1080 160 1080 230 {}
C {lab_pin.sym} 1080 160 0 1 {name=l54 sig_type=std_logic lab=vccpllq_transistor}
C {vsource.sym} 1080 260 0 0 {name=Vpllq_transistor value=\{vdd\} savecurrent=false}
C {gnd.sym} 1080 290 0 0 {name=l55 lab=GND}
C {vsource.sym} -720 400 0 0 {name=Vcc_transistor value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -720 370 0 0 {name=l14 sig_type=std_logic lab=vcc_transistor}
C {gnd.sym} -720 430 0 0 {name=l15 lab=GND}
C {vsource.sym} -480 400 0 0 {name=Vref_transistor value=\{vdd\} savecurrent=false}
C {gnd.sym} -480 430 0 0 {name=l16 lab=GND}
N -480 370 -360 370 {}
N -360 370 -240 370 {}
C {lab_pin.sym} -480 370 0 1 {name=l17 sig_type=std_logic lab=vref_transistor}
C {isource.sym} -360 400 0 0 {name=Iref_transistor value=100u}
C {res.sym} -240 400 0 0 {name=Rref_transistor value=10meg m=1}
N -360 430 -240 430 {}
C {lab_pin.sym} -240 430 0 1 {name=l18 sig_type=std_logic lab=iref_transistor}
T {100 uA, 10 MOhm source resistance} -480 470 0 0 0.2 0.2 {}
C {res.sym} 60 320 0 0 {name=Renable_transistor value=1k m=1}
C {lab_pin.sym} 60 290 0 0 {name=l19 sig_type=std_logic lab=enable_transistor}
N 60 350 60 370 {}
C {vsource.sym} 60 400 0 0 {name=Venable_transistor value=\{vdd\} savecurrent=false}
C {gnd.sym} 60 430 0 0 {name=l20 lab=GND}
C {res.sym} 300 320 0 0 {name=Rband_transistor value=1k m=1}
C {lab_pin.sym} 300 290 0 0 {name=l21 sig_type=std_logic lab=band_transistor}
N 300 350 300 370 {}
C {vsource.sym} 300 400 0 0 {name=Vband_transistor value=\{band*vdd\} savecurrent=false}
C {gnd.sym} 300 430 0 0 {name=l22 lab=GND}
C {res.sym} 540 320 0 0 {name=Rvtune_transistor value=1k m=1}
C {lab_pin.sym} 540 290 0 0 {name=l23 sig_type=std_logic lab=vtune_transistor}
N 540 350 540 370 {}
C {vsource.sym} 540 400 0 0 {name=Vvtune_transistor value=\{vtune\} savecurrent=false}
C {gnd.sym} 540 430 0 0 {name=l24 lab=GND}
T {Model view} 1780 -300 0 0 0.4 0.4 {}
C {lo24.sym} 1900 0 0 0 {name=lo_model view=model}
C {lab_pin.sym} 1900 -140 0 0 {name=l25 sig_type=std_logic lab=vcc_model}
C {gnd.sym} 1900 220 0 0 {name=l26 lab=GND}
C {lab_pin.sym} 1780 -60 0 0 {name=l27 sig_type=std_logic lab=vtune_model}
C {lab_pin.sym} 1780 -20 0 0 {name=l28 sig_type=std_logic lab=band_model}
C {lab_pin.sym} 1780 20 0 0 {name=l29 sig_type=std_logic lab=enable_model}
C {lab_pin.sym} 1780 60 0 0 {name=l30 sig_type=std_logic lab=iref_model}
C {lab_pin.sym} 2020 -60 0 1 {name=l31 sig_type=std_logic lab=vco_p_model}
C {lab_pin.sym} 2020 -20 0 1 {name=l32 sig_type=std_logic lab=vco_n_model}
C {lab_pin.sym} 2020 20 0 1 {name=l33 sig_type=std_logic lab=div_p_model}
C {lab_pin.sym} 2020 60 0 1 {name=l34 sig_type=std_logic lab=div_n_model}
N 2020 20 2390 20 {}
N 2020 60 2390 60 {}
C {pll_input.sym} 2460 40 0 0 {name=xpll_model}
C {gnd.sym} 2460 110 0 0 {name=l35 lab=GND}
N 2460 -30 2460 -60 {}
N 2460 -60 2640 -60 {}
N 2640 -60 2640 10 {}
C {lab_pin.sym} 2640 -60 0 1 {name=l36 sig_type=std_logic lab=vccpll_model}
C {vsource.sym} 2640 40 0 0 {name=Vpll_model value=\{vdd\} savecurrent=false}
C {gnd.sym} 2640 70 0 0 {name=l37 lab=GND}
C {lab_pin.sym} 2020 100 0 1 {name=l56 sig_type=std_logic lab=divq_p_model}
C {lab_pin.sym} 2020 140 0 1 {name=l57 sig_type=std_logic lab=divq_n_model}
C {pll_input.sym} 2800 260 0 0 {name=xpllq_model}
C {lab_pin.sym} 2730 240 0 0 {name=l58 sig_type=std_logic lab=divq_p_model}
C {lab_pin.sym} 2730 280 0 0 {name=l59 sig_type=std_logic lab=divq_n_model}
C {gnd.sym} 2800 330 0 0 {name=l60 lab=GND}
N 2800 190 2800 160 {}
N 2800 160 2980 160 {}
N 2980 160 2980 230 {}
C {lab_pin.sym} 2980 160 0 1 {name=l61 sig_type=std_logic lab=vccpllq_model}
C {vsource.sym} 2980 260 0 0 {name=Vpllq_model value=\{vdd\} savecurrent=false}
C {gnd.sym} 2980 290 0 0 {name=l62 lab=GND}
C {vsource.sym} 1180 400 0 0 {name=Vcc_model value=\{vdd\} savecurrent=false}
C {lab_pin.sym} 1180 370 0 0 {name=l38 sig_type=std_logic lab=vcc_model}
C {gnd.sym} 1180 430 0 0 {name=l39 lab=GND}
C {vsource.sym} 1420 400 0 0 {name=Vref_model value=\{vdd\} savecurrent=false}
C {gnd.sym} 1420 430 0 0 {name=l40 lab=GND}
N 1420 370 1540 370 {}
N 1540 370 1660 370 {}
C {lab_pin.sym} 1420 370 0 1 {name=l41 sig_type=std_logic lab=vref_model}
C {isource.sym} 1540 400 0 0 {name=Iref_model value=100u}
C {res.sym} 1660 400 0 0 {name=Rref_model value=10meg m=1}
N 1540 430 1660 430 {}
C {lab_pin.sym} 1660 430 0 1 {name=l42 sig_type=std_logic lab=iref_model}
C {res.sym} 1960 320 0 0 {name=Renable_model value=1k m=1}
C {lab_pin.sym} 1960 290 0 0 {name=l43 sig_type=std_logic lab=enable_model}
N 1960 350 1960 370 {}
C {vsource.sym} 1960 400 0 0 {name=Venable_model value=\{vdd\} savecurrent=false}
C {gnd.sym} 1960 430 0 0 {name=l44 lab=GND}
C {res.sym} 2200 320 0 0 {name=Rband_model value=1k m=1}
C {lab_pin.sym} 2200 290 0 0 {name=l45 sig_type=std_logic lab=band_model}
N 2200 350 2200 370 {}
C {vsource.sym} 2200 400 0 0 {name=Vband_model value=\{band*vdd\} savecurrent=false}
C {gnd.sym} 2200 430 0 0 {name=l46 lab=GND}
C {res.sym} 2440 320 0 0 {name=Rvtune_model value=1k m=1}
C {lab_pin.sym} 2440 290 0 0 {name=l47 sig_type=std_logic lab=vtune_model}
N 2440 350 2440 370 {}
C {vsource.sym} 2440 400 0 0 {name=Vvtune_model value=\{vtune\} savecurrent=false}
C {gnd.sym} 2440 430 0 0 {name=l48 lab=GND}
C {code_shown.sym} -600 620 0 0 {name=simulator only_toplevel=true place=header
format="tcleval(@value )"
value=".control
pre_osdi [xschem get current_dirname]/../build/model/lo24.osdi
set num_threads=1
.endc"}
T {Run ngspice with SPICE_USERINIT_DIR set to the kit's ngspice folder, whose .spiceinit
loads the MOS models. The model view loads build/model/lo24.osdi, compiled by openvaf
from model/lo24.va, and its fitted parameters from model/lo24_tt.mod.} -600 540 0 0 0.2 0.2 {}
C {code_shown.sym} -600 780 0 0 {name=models only_toplevel=true
format="tcleval(@value )"
value=".lib $::MODELS_NGSPICE/cornerMOSlv.lib mos_tt
.lib $::MODELS_NGSPICE/cornerMOShv.lib mos_tt
.lib $::MODELS_NGSPICE/cornerHBT.lib hbt_typ
.lib $::MODELS_NGSPICE/cornerRES.lib res_typ
.lib $::MODELS_NGSPICE/cornerCAP.lib cap_typ
.lib $::MODELS_NGSPICE/cornerDIO.lib dio_tt
.include [xschem get current_dirname]/../build/cells/lo24_ctrl.spice
.include [xschem get current_dirname]/../build/cells/lo24_bias.spice
.include [xschem get current_dirname]/../build/cells/lo24_vco.spice
.include [xschem get current_dirname]/../build/cells/lo24_buffer.spice
.include [xschem get current_dirname]/../build/cells/lo24_latch1.spice
.include [xschem get current_dirname]/../build/cells/lo24_latch2.spice
.include [xschem get current_dirname]/../build/cells/lo24_driver.spice
.include [xschem get current_dirname]/../spice/lo24.spice
.include [xschem get current_dirname]/../benches/pll_input.spice
.include [xschem get current_dirname]/../model/lo24_tt.mod"}
C {code_shown.sym} 600 620 0 0 {name=conditions only_toplevel=true
value=".param vdd=2.5 band=0 vtune=1.25
.temp 27
.options reltol=1e-4 rshunt=1e12 method=trap"}
C {code_shown.sym} 600 780 0 0 {name=kick only_toplevel=true
value="ikick_p xlo_transistor.tank_p 0 pwl(0 0 5p 2m 20p 2m 25p 0)
ikick_n 0 xlo_transistor.tank_n pwl(0 0 5p 2m 20p 2m 25p 0)"}
T {The transistor view sits at its balanced operating point until it is disturbed,
so a 20 ps kick into the tank starts it near its amplitude. The model starts by itself.
The kick names the instance, so rename both together.
The transient keeps the trapezoidal rule at 0.5 ps, as the model was fitted.
Gear at 1 ps reads the tank about 0.7% low.} 600 690 0 0 0.2 0.2 {}
C {code_shown.sym} 1500 620 0 0 {name=transient only_toplevel=true
value=".control
set wr_singlescale
set wr_vecnames
save v(div_p_transistor) v(div_n_transistor) v(div_p_model) v(div_n_model)
save v(divq_p_transistor) v(divq_n_transistor) v(divq_p_model) v(divq_n_model)
tran 0.5p 20n 0 0.5p
wrdata lo24_example.txt v(div_p_transistor) v(div_n_transistor) v(div_p_model) v(div_n_model) v(divq_p_transistor) v(divq_n_transistor) v(divq_p_model) v(divq_n_model)
.endc"}
