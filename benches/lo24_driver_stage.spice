* ------------------------------------------------------------------------------
* lo24_driver_stage.spice  Drawn CML driver between div2 and the PLL input
* ------------------------------------------------------------------------------
* Drive at the divided ISM band, 6 GHz, through the output impedance of a div2
* follower (V_T / 0.5 mA, 60 Ohm at 85 C) with the smallest div2 swing that
* its own row allows (0.4 V pp differential), at the div2 output level of one
* Vbe and half a latch swing below vcc
.param drive_ohm = 60
.param drive_vpp = 0.4
.param f_in      = 6e9
.param v_in      = {vdd - 1.1}

.include ../build/cells/lo24_bias.spice
.include pll_input.spice

* ==============================================================================
* Supplies and controls
* ==============================================================================
* The driver has a supply of its own, so its current is read apart
vcc     vcc      0  {vdd}
vdut    vccdut   0  {vdd}
vref    vrefsup  0  {vdd}
* reference with 10 MOhm output resistance
iref    vrefsup  iref  100u
rref    vrefsup  iref  10meg
vpll    vccpll   0  {vdd}
ven     en_src   0  {vdd}
ren     en_src   en    1k
venb    enb_src  0  0
renb    enb_src  enb   1k

* ==============================================================================
* Drive
* ==============================================================================
vin_p   src_p  0  dc {v_in}  sin({v_in}  {drive_vpp / 4}  {f_in}  0  0    0)
vin_n   src_n  0  dc {v_in}  sin({v_in}  {drive_vpp / 4}  {f_in}  0  0  180)
rin_p   src_p  in_p  {drive_ohm}
rin_n   src_n  in_n  {drive_ohm}

* routing from div2, as in lo24_wires
cwire_p in_p   0  8f
cwire_n in_n   0  8f

* ==============================================================================
* Driver and its load
* ==============================================================================
xbias   vcc    0 en enb iref vbn vg vrep1 vrep2 vbt          lo24_bias
xdut    vccdut 0 en enb vbn in_p in_n div_p div_n        lo24_driver
xpll    vccpll 0 div_p div_n                             pll_input

.options method=gear maxord=2

.control
set wr_singlescale
set wr_vecnames
set num_threads=1
save v(src_p) v(src_n) v(div_p) v(div_n) v(xdut.tail) v(xdut.vb) v(vbn) i(vdut)
tran 0.5p 4n 0 1p
wrdata driver.txt v(src_p) v(src_n) v(div_p) v(div_n) v(xdut.tail) v(xdut.vb) v(vbn) i(vdut)
.endc

.end
