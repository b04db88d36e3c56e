* ------------------------------------------------------------------------------
* div1.spice  First divider stage at the top of its input range
* ------------------------------------------------------------------------------
* Drive at the highest VCO frequency of any corner, 26 GHz, through the
* buffer's output impedance (39 Ohm) with its smallest swing (1.0 V pp open
* circuit, differential), as in mc_divider
.param drive_ohm = 39
.param drive_vpp = 1.0
.param f_in      = 26e9
.param v_in      = {vdd - 0.9}

.include ../build/cells/lo24_bias.spice
.include ../build/layout/lo24_div2.spice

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
cwire_p in_p   0  20f
cwire_n in_n   0  20f

* ==============================================================================
* Stage and its load
* ==============================================================================
xbias   vcc    0 en enb iref vbn vg vrep1 vrep2 vbt                       lo24_bias
xdut    vccdut 0 en enb vrep1 in_p in_n out_p out_n                      lo24_div1
xload   vcc    0 en enb vrep2 out_p out_n next_p next_n nextq_p nextq_n  lo24_div2

* routing to the next stage, as in lo24_wires
cwire_out_p  out_p  0  8f
cwire_out_n  out_n  0  8f

* Settled start: a 20 ps pull on one slave collector of each stage sets its
* loop in one state, so the run does not wait for round-off to tip a balanced
* latch. An .ic there left no operating point at ss, 2.25 V and 85 C.
ikick_dut   xdut.sq_n   0  pwl(0 0 5p 0.5m 20p 0.5m 25p 0)
ikick_load  xload.sq_n  0  pwl(0 0 5p 0.5m 20p 0.5m 25p 0)

.options method=gear maxord=2

.control
set wr_singlescale
set wr_vecnames
set num_threads=1
save v(src_p) v(src_n) v(out_p) v(out_n) v(xdut.mout_p) v(xdut.mout_n) i(vdut)
tran 0.5p 3n 0 1p
wrdata stage.txt v(src_p) v(src_n) v(out_p) v(out_n) v(xdut.mout_p) v(xdut.mout_n) i(vdut)
.endc

.end
