* ------------------------------------------------------------------------------
* mc_divider.spice  Divider chain at 24.6 GHz, one mismatch sample
* ------------------------------------------------------------------------------
* Output of the buffer's div1 pair at slow_cold, -20 C: 322 Ohm magnitude at
* 24 GHz, of which the follower gives 46 Ohm and RS the rest (AC run of the
* lo24_buffer schematic with 280 Ohm per side of tank behind it, 2026-12-20).
* The open-circuit drive is the follower's emitter swing, which is the
* tank's: 1.0 V pp differential at the bench's iref of 100 uA. The smallest
* vco swing of the tune runs at slow_cold, -20 C reads 1.18 V pp with iref
* 110 uA and 0.953 V pp with iref 90 uA (schematic, 2026-12-20).
.param drive_ohm = 322
.param drive_vpp = 1.0

.include ../spice/lo24_div1.spice
.include ../spice/lo24_div2.spice
.include pll_input.spice

.param f_in   = 24.6e9
.param v_in   = {vdd - 0.9}

* ==============================================================================
* Supplies and controls
* ==============================================================================
vcc     vcc      0  {vdd}
vref    vrefsup  0  {vdd}
* reference with 10 MOhm output resistance
iref    vrefsup  iref  100u
rref    vrefsup  iref  10meg
ven     en_src   0  {vdd}
ren     en_src   en    1k
venb    enb_src  0  0
renb    enb_src  enb   1k

* ==============================================================================
* Drive
* ==============================================================================
* A sine through the buffer's output impedance, at the buffer's output level.
* The 8 fF per side is the clk_p and clk_n wire of lo24_wires.
vin_p   src_p  0  dc {v_in}  sin({v_in}  {drive_vpp / 4}  {f_in}  0  0    0)
vin_n   src_n  0  dc {v_in}  sin({v_in}  {drive_vpp / 4}  {f_in}  0  0  180)
rin_p   src_p  in_p  {drive_ohm}
rin_n   src_n  in_n  {drive_ohm}
cwire_p in_p   0  8f
cwire_n in_n   0  8f

* ==============================================================================
* Divider chain and load
* ==============================================================================
xbias   vcc 0 en enb iref vbn vg vrep1 vrep2 vbt                 lo24_bias
xdiv1   vcc 0 en enb vrep1 in_p  in_n  mid_p mid_n               lo24_div1
xdiv2   vcc 0 en enb vrep2 mid_p mid_n out_p out_n qout_p qout_n lo24_div2
xdrv    vcc 0 en enb vbn   out_p  out_n  div_p  div_n            lo24_driver
xdrv_q  vcc 0 en enb vbn   qout_p qout_n divq_p divq_n           lo24_driver
xpll    vcc 0 div_p  div_n                                       pll_input
xpll_q  vcc 0 divq_p divq_n                                      pll_input

* routing between the blocks, as in lo24_wires
cwire_mid_p   mid_p   0  8f
cwire_mid_n   mid_n   0  8f
cwire_out_p   out_p   0  8f
cwire_out_n   out_n   0  8f
cwire_qout_p  qout_p  0  8f
cwire_qout_n  qout_n  0  8f

* Settled start: both slaves begin in one state, so the run does not wait
* for noise to tip a balanced latch
.ic v(xdiv1.sq_p)={vdd} v(xdiv1.sq_n)={vdd - 0.3}
.ic v(xdiv2.sq_p)={vdd} v(xdiv2.sq_n)={vdd - 0.3}

.options method=gear maxord=2

* ngspice -b runs the control block before any .tran card and then the card
* as well, so the one analysis is started from the control block
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5p 5n 0 1p
wrdata mc_divider.txt v(src_p) v(src_n) v(div_p) v(div_n) v(divq_p) v(divq_n)
.endc

.end
