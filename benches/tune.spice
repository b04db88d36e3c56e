* ------------------------------------------------------------------------------
* tune.spice  Range ends of both bands, VCO and buffer into div1
* ------------------------------------------------------------------------------
.include ../spice/lo24_div1.spice
.include ../spice/lo24_wires.spice
.include lo_input.spice
.include loop_filter.spice

.param band_bit=0 tune_v=0.5
.param iref_ua=100

* ==============================================================================
* Supplies and inputs
* ==============================================================================
vcc     vcc      0 {vdd}
vref    vrefsup  0 {vdd}
vlo     vcclo    0 {vdd}
* reference with 10 MOhm output resistance
iref    vrefsup  iref {iref_ua * 1u}
rref    vrefsup  iref 10meg
venable en_src   0 {vdd}
renable en_src   enable 1k
vband   band_src 0 {band_bit*vdd}
rband   band_src band 1k
vtune   tune_src 0 {tune_v}
xfilter tune_src vt 0 loop_filter

* ==============================================================================
* Blocks under test and load
* ==============================================================================
xctrl   vcc 0 enable band en enb bank                  lo24_ctrl
xbias   vcc 0 en enb iref vbn vg vrep1 vrep2 vbt           lo24_bias
xvco    vcc 0 en enb vbt vg vt bank tank_p tank_n      lo24_vco
xbuffer vcc 0 en enb vbn tank_p tank_n vco_p vco_n clk_p clk_n lo24_buffer
xdiv1   vcc 0 en enb vrep1 clk_p clk_n half_p half_n   lo24_div1

* There is no div2 here, so its wire pins go to ground.
xwires  0 tank_p tank_n vco_p vco_n clk_p clk_n half_p half_n 0 0 0 0 vbn vrep1 vrep2 lo24_wires
xload   vcclo 0 vco_p vco_n lo_input

* Settled start: the operating point carries 16 mA through the inductor, and
* released within 2 ps it rings into about 0.3 V per side. An .ic on the tank
* would instead force 0.24 A through the inductor's series resistance.
iseed   tank_n   tank_p pwl(0 16m 2p 0)

* ==============================================================================
* Four range ends
* ==============================================================================
* At a 0.5 ps step the trapezoidal rule pulls the tank frequency down by 0.05%
* and Gear integration by 0.22%, so the runs keep the trapezoidal rule.
.control
set wr_singlescale
set wr_vecnames
set num_threads=1

foreach band 0 1
  foreach tune 0.5 2.0
    alterparam band_bit = $band
    alterparam tune_v = $tune
    reset
    save v(tank_p) v(tank_n) v(vco_p) v(vco_n) v(xvco.gate_p) v(xvco.gate_n) v(xvco.vsd)
    save @q.xbuffer.xqf_p.qnpn13g2[ie] @q.xbuffer.xqf_n.qnpn13g2[ie] @q.xbuffer.xqfd_p.qnpn13g2[ie] @q.xbuffer.xqfd_n.qnpn13g2[ie]
    save v(xvco.tail) v(vbt) v(xvco.base_p) v(xvco.base_n)
    tran 0.5p 2n 0 0.5p
    wrdata tune_b{$band}_v{$tune}.txt v(tank_p) v(tank_n) v(vco_p) v(vco_n) v(xvco.gate_p) v(xvco.gate_n) v(xvco.vsd) @q.xbuffer.xqf_p.qnpn13g2[ie] @q.xbuffer.xqf_n.qnpn13g2[ie] @q.xbuffer.xqfd_p.qnpn13g2[ie] @q.xbuffer.xqfd_n.qnpn13g2[ie] v(xvco.tail) v(vbt) v(xvco.base_p) v(xvco.base_n)
    destroy all
  end
end
.endc

.end
