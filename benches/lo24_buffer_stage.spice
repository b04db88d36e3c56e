* ------------------------------------------------------------------------------
* lo24_buffer_stage.spice  Drawn buffer between a tank source and its loads
* ------------------------------------------------------------------------------
* Drive at 24.6 GHz, the frequency of the divider yield bench, with 0.3 V a
* side on the tank level. The tank's centre tap sits at vcc, so its sides
* rest within 2 mV of the supply in the tune bench. The follower row runs
* 0.37 V a side at both ends of iref, the largest tank amplitude of the tune
* bench at slow_cold (0.373 V, iref 110 uA, -20 C, schematic, 2026-12-20).
* At iref 90 uA the tank of that bench stays below 0.31 V at slow_cold. At
* fast_hot it reaches 0.44 V, and the tune bench's own buffer_current row
* covers that corner.
.param drive_ohm = 25
.param drive_amp = 0.3
.param f_in      = 24.6e9
.param iref_ua   = 100

.include ../build/cells/lo24_bias.spice
.include ../build/layout/lo24_div1.spice
.include ../spice/lo24_wires.spice
.include lo_input.spice

* ==============================================================================
* Supplies and controls
* ==============================================================================
* The buffer has a supply of its own, so its current is read apart
vcc     vcc      0  {vdd}
vdut    vccdut   0  {vdd}
vref    vrefsup  0  {vdd}
vlo     vcclo    0  {vdd}
* reference with 10 MOhm output resistance
iref    vrefsup  iref  {iref_ua * 1u}
rref    vrefsup  iref  10meg
ven     en_src   0  {vdd}
ren     en_src   en    1k
venb    enb_src  0  0
renb    enb_src  enb   1k

* ==============================================================================
* Tank source
* ==============================================================================
* The tank is resonant with the follower bases as part of its capacitance, so
* it is stood for by a sine behind a small resistance rather than its own
* parallel resistance.
vin_p   src_p  0  dc {vdd}  sin({vdd}  {drive_amp}  {f_in}  0  0    0)
vin_n   src_n  0  dc {vdd}  sin({vdd}  {drive_amp}  {f_in}  0  0  180)
rin_p   src_p  tank_p  {drive_ohm}
rin_n   src_n  tank_n  {drive_ohm}

* ==============================================================================
* Buffer and its load
* ==============================================================================
* The pins carry the rated LO input of the transmit and receive chain, on a
* supply of its own, and the div1 pair drives the extracted stage.
xbias   vcc    0 en enb iref vbn vg vrep1 vrep2 vbt          lo24_bias
xdut    vccdut 0 en enb vbn tank_p tank_n vco_p vco_n clk_p clk_n lo24_buffer
xdiv1   vcc    0 en enb vrep1 clk_p clk_n half_p half_n      lo24_div1

* Wires of lo24_wires. There is no div2 here, so its pins go to ground.
xwires  0 tank_p tank_n vco_p vco_n clk_p clk_n half_p half_n 0 0 0 0 vbn vrep1 vrep2 lo24_wires
xload   vcclo 0 vco_p vco_n lo_input

* Settled start of div1, as in its own bench
ikick   xdiv1.sq_n  0  pwl(0 0 5p 0.5m 20p 0.5m 25p 0)

.options method=gear maxord=2

.control
set wr_singlescale
set wr_vecnames
set num_threads=1
save v(src_p) v(src_n) v(vco_p) v(vco_n) v(clk_p) v(clk_n) v(half_p) v(half_n) i(vdut)
save @q.xdut.xqf_p.qnpn13g2[ie] @q.xdut.xqf_n.qnpn13g2[ie] @q.xdut.xqfd_p.qnpn13g2[ie] @q.xdut.xqfd_n.qnpn13g2[ie]
tran 0.5p 4n 0 1p
wrdata buffer.txt v(src_p) v(src_n) v(vco_p) v(vco_n) v(clk_p) v(clk_n) v(half_p) v(half_n) i(vdut) @q.xdut.xqf_p.qnpn13g2[ie] @q.xdut.xqf_n.qnpn13g2[ie] @q.xdut.xqfd_p.qnpn13g2[ie] @q.xdut.xqfd_n.qnpn13g2[ie]
.endc

.end
