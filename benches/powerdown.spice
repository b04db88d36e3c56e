* ------------------------------------------------------------------------------
* powerdown.spice  Supply current of the whole LO with enable low
* ------------------------------------------------------------------------------
.include ../spice/lo24.spice
.include pll_input.spice
.include lo_input.spice
.include loop_filter.spice

.param band=0 vtune=2.0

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
venable en_src   0 0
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

* Current from a transient, since a failed operating point would pass silently
.options method=gear maxord=2
.tran 10p 20n
.meas tran icc avg i(vcc) from=10n to=20n
.meas tran idd_ua param='-icc*1e6'

* The reference still flows in power-down, from a supply of its own
.meas tran iref_avg avg i(vref) from=10n to=20n
.meas tran iref_sleep_ua param='-iref_avg*1e6'
.meas tran iref_sleep_uw param='-iref_avg*vdd*1e6'

.control
set num_threads=1
.endc
