* ------------------------------------------------------------------------------
* bandswitch.spice  Band change while the VCO runs, both directions
* ------------------------------------------------------------------------------
.include ../spice/lo24_div1.spice
.include ../spice/lo24_wires.spice
.include lo_input.spice
.include loop_filter.spice

.param band_from=0 tune_v=1.25
.param t_switch=2n t_edge=100p

* ==============================================================================
* Supplies and inputs
* ==============================================================================
vcc     vcc      0 {vdd}
vref    vrefsup  0 {vdd}
vlo     vcclo    0 {vdd}
* reference with 10 MOhm output resistance
iref    vrefsup  iref 100u
rref    vrefsup  iref 10meg
venable en_src   0 {vdd}
renable en_src   enable 1k
vband   band_src 0 pwl(0 {band_from*vdd} {t_switch} {band_from*vdd} {t_switch+t_edge} {(1-band_from)*vdd})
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

* Settled start, as in the tune bench
iseed   tank_n   tank_p pwl(0 16m 2p 0)

* ==============================================================================
* One run per direction
* ==============================================================================
* 48 ns after the change leave room for settling up to the 40 ns limit
* ahead of the 4 ns over which the post takes the final frequency. The
* 2 ps step lowers the tank frequency by about 0.5%, which cancels against
* the run's own final frequency; at tt the figures match a 1 ps run within
* 0.02 ns, 0.3 mV and 0.1 mV.
.control
set wr_singlescale
set wr_vecnames
set num_threads=1

foreach from 0 1
  alterparam band_from = $from
  reset
  save v(tank_p) v(tank_n) v(xvco.bank_p) v(xvco.bank_n)
  tran 2p 50n 0 2p
  wrdata bandswitch_from{$from}.txt v(tank_p) v(tank_n) v(xvco.bank_p) v(xvco.bank_n)
  destroy all
end
.endc

.end
