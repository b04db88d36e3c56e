* ------------------------------------------------------------------------------
* startup.spice  Wake-up of the whole LO from a 1 mV tank seed
* ------------------------------------------------------------------------------
.include ../spice/lo24.spice
.include pll_input.spice
.include lo_input.spice
.include loop_filter.spice

.param band=0 vtune=1.25
.param t_enable=0.3n
.param seed=1

* Seed charge per side for 1 mV across the tank: half a millivolt on the
* 0.35 pF of one side, delivered in 2 ps, well inside a quarter period
.param c_side=0.35p
.param seed_amps={seed*0.5m*c_side/2p}

* ==============================================================================
* Supplies and inputs
* ==============================================================================
* The bench reference and the PLL input models have supplies of their own,
* so vcc carries the LO alone.
vcc     vcc      0 {vdd}
vref    vrefsup  0 {vdd}
* reference with 10 MOhm output resistance
iref    vrefsup  iref 100u
rref    vrefsup  iref 10meg
vpll    vccpll   0 {vdd}
vpllq   vccpllq  0 {vdd}
vlo     vcclo    0 {vdd}
venable en_src   0 pwl(0 0 {t_enable} 0 {t_enable+50p} {vdd})
renable en_src   enable 1k
vband   band_src 0 {band*vdd}
rband   band_src band 1k
vtune   tune_src 0 {vtune}
xfilter tune_src vt 0 loop_filter

* ==============================================================================
* Device under test and load
* ==============================================================================
xlo    vcc 0 vt band enable iref vco_p vco_n div_p div_n divq_p divq_n lo24
xpll   vccpll  0 div_p  div_n  pll_input
xpll_q vccpllq 0 divq_p divq_n pll_input
xload  vcclo   0 vco_p  vco_n  lo_input

* Tank seed at the enable edge, charging tank_p up and tank_n down
iseed_p 0 xlo.tank_p pwl(0 0 {t_enable} 0 {t_enable+0.5p} {seed_amps} {t_enable+2p} {seed_amps} {t_enable+2.5p} 0)
iseed_n xlo.tank_n 0 pwl(0 0 {t_enable} 0 {t_enable+0.5p} {seed_amps} {t_enable+2p} {seed_amps} {t_enable+2.5p} 0)

* Trapezoidal rule held at 2 ps. It reads the frequency about 0.8% low, the
* same at the end of the run as at the settle time, and the settle time comes
* out within one divided cycle of a 1.5 ps run (doc/notes/startup_bench_time.md).
.options method=trap
.save v(xlo.tank_p) v(xlo.tank_n) v(vco_p) v(vco_n) v(div_p) v(div_n) v(vt) v(xfilter.zero) i(vcc)

* ngspice -b runs the control block before any .tran card and then the card
* as well, so the one analysis is started from the control block
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* wake-up with +1 mV, to 42 ns so that the last 3 ns is the settled reference
tran 2p 42n 0 2p
wrdata plus.txt v(xlo.tank_p) v(xlo.tank_n) v(vco_p) v(vco_n) v(div_p) v(div_n) v(vt) v(xfilter.zero) i(vcc)
rusage time
destroy all

* The opposite seed only has to show its phase, read at 8 ns
alterparam seed=-1
reset
tran 2p 9n 0 2p
wrdata minus.txt v(xlo.tank_p) v(xlo.tank_n) v(vco_p) v(vco_n) v(div_p) v(div_n)
rusage time
.endc
