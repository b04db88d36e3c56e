* ------------------------------------------------------------------------------
* wake.spice  vbn around a wake after a short and a long sleep
* ------------------------------------------------------------------------------
.include ../spice/lo24.spice
.include pll_input.spice
.include lo_input.spice
.include loop_filter.spice

.param band=0 vtune=2.0
.param en_start=0 t_sleep=1n t_wake=20n

* ==============================================================================
* Supplies and inputs
* ==============================================================================
* The bench reference has a supply of its own, so vcc carries the LO alone.
* The PLL input models sit on supplies of their own, since they are not part
* of the LO.
vcc     vcc      0 {vdd}
vref    vrefsup  0 {vdd}
* reference with 10 MOhm output resistance
iref    vrefsup  iref 100u
rref    vrefsup  iref 10meg
vpll    vccpll   0 {vdd}
vpllq   vccpllq  0 {vdd}
vlo     vcclo    0 {vdd}
venable en_src   0 pwl(0 {en_start*vdd} {t_sleep} {en_start*vdd} {t_sleep+50p} 0 {t_wake} 0 {t_wake+50p} {vdd})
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

.options method=gear maxord=2

* ==============================================================================
* vbn around a wake
* ==============================================================================
* The long sleep starts from the power-down operating point. The short one
* follows a running LO that was disabled 200 ns before the wake.
.control
set num_threads=1

tran 10p 25n
meas tran vbn_long_before find v(xlo.vbn) at=19.9n
meas tran vbn_long_after find v(xlo.vbn) at=21n
meas tran vbn_long_later find v(xlo.vbn) at=24n
set long_before = "$&vbn_long_before"
set long_after = "$&vbn_long_after"
set long_later = "$&vbn_long_later"
destroy all

alterparam en_start=1
alterparam t_sleep=20n
alterparam t_wake=220n
reset
tran 10p 225n
meas tran vbn_run find v(xlo.vbn) at=19.9n
meas tran vbn_short_before find v(xlo.vbn) at=219.9n
meas tran vbn_short_after find v(xlo.vbn) at=221n
meas tran vbn_short_later find v(xlo.vbn) at=224n
let vbn_sleep_shift_mv = 1e3*abs(vbn_short_before - $long_before)
let vbn_wake_shift_mv = 1e3*max(abs(vbn_short_after - $long_after), abs(vbn_short_later - $long_later))
print vbn_sleep_shift_mv
print vbn_wake_shift_mv
.endc

.end
