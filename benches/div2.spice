* ------------------------------------------------------------------------------
* div2.spice  Second divider stage at the top of its input range
* ------------------------------------------------------------------------------
* Drive at half the highest VCO frequency of any corner, 13 GHz, through the
* output impedance of a div1 follower (30 Ohm at 1 mA) with the smallest div1
* swing that its own row allows (0.4 V pp differential), at the div1 output
* level of one Vbe and half a latch swing below vcc
.param drive_ohm = 30
.param drive_vpp = 0.4
.param f_in      = 13e9
.param v_in      = {vdd - 1.1}

.include ../build/cells/lo24_bias.spice
.include ../build/cells/lo24_driver.spice
.include pll_input.spice

* ==============================================================================
* Supplies and controls
* ==============================================================================
* The stage has a supply of its own, so its current is read apart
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
cwire_p in_p   0  8f
cwire_n in_n   0  8f

* ==============================================================================
* Stage and its load
* ==============================================================================
xbias   vcc    0 en enb iref vbn vg vrep1 vrep2 vbt                 lo24_bias
xdut    vccdut 0 en enb vrep2 in_p in_n out_p out_n qout_p qout_n  lo24_div2
xdrv    vcc    0 en enb vbn out_p out_n div_p div_n                lo24_driver
xdrv_q  vcc    0 en enb vbn qout_p qout_n divq_p divq_n            lo24_driver
xpll    vccpll 0 div_p div_n                                       pll_input
xpll_q  vccpll 0 divq_p divq_n                                     pll_input

* routing to the drivers, as in lo24_wires
cwire_out_p   out_p   0  8f
cwire_out_n   out_n   0  8f
cwire_qout_p  qout_p  0  8f
cwire_qout_n  qout_n  0  8f

* Settled start: a 20 ps pull on one slave collector sets the loop in one
* state, so the run does not wait for round-off to tip a balanced latch. An
* .ic there left no operating point at ss, 2.25 V and 85 C.
ikick_dut   xdut.sq_n   0  pwl(0 0 5p 0.5m 20p 0.5m 25p 0)

.options method=gear maxord=2

.control
set wr_singlescale
set wr_vecnames
set num_threads=1
save v(src_p) v(src_n) v(out_p) v(out_n) v(qout_p) v(qout_n) i(vdut)
tran 0.5p 4n 0 1p
wrdata stage.txt v(src_p) v(src_n) v(out_p) v(out_n) v(qout_p) v(qout_n) i(vdut)
.endc

.end
