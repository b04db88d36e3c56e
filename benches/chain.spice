* ------------------------------------------------------------------------------
* chain.spice  Whole LO into the PLL input model
* ------------------------------------------------------------------------------
.include ../spice/lo24.spice
.include pll_input.spice
.include lo_input.spice
.include loop_filter.spice

.param band=0 vtune=1.25

* ==============================================================================
* Supplies and inputs
* ==============================================================================
* The bench reference and the PLL input models have supplies of their own,
* so vcc carries the LO alone.
vcc     vcc     0  {vdd}
vref    vrefsup 0  {vdd}
* The reference source has 10 MOhm of output resistance, as a real one does.
* Fed by an ideal source, the iref node is left to junction currents alone
* while ngspice seeks the operating point, and it failed at fast_hot.
iref    vrefsup iref 100u
rref    vrefsup iref 10meg
vpll    vccpll  0  {vdd}
vpllq   vccpllq 0  {vdd}
vlo     vcclo    0 {vdd}
venable en_src  0  {vdd}
renable en_src  enable 1k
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

* Settled start: a 20 ps kick puts about 40 fC on each side of the tank, so
* the oscillation starts near its amplitude instead of growing from noise
ikick_p xlo.tank_p 0 pwl(0 0 5p 2m 20p 2m 25p 0)
ikick_n 0 xlo.tank_n pwl(0 0 5p 2m 20p 2m 25p 0)

.options method=gear maxord=2


* ngspice -b runs the control block before any .tran card and then the card
* as well, so the one analysis is started from the control block
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vco_p) v(vco_n) v(div_p) v(div_n) v(divq_p) v(divq_n)
save @q.xlo.xdiv1.xmaster_xq1.qnpn13g2[ie] @q.xlo.xdiv1.xmaster_xq2.qnpn13g2[ie]
save @q.xlo.xdiv1.xslave_xq1.qnpn13g2[ie] @q.xlo.xdiv1.xslave_xq2.qnpn13g2[ie]
save @q.xlo.xdiv2.xmaster_xq1.qnpn13g2[ie] @q.xlo.xdiv2.xmaster_xq2.qnpn13g2[ie]
save @q.xlo.xdiv2.xslave_xq1.qnpn13g2[ie] @q.xlo.xdiv2.xslave_xq2.qnpn13g2[ie]
save i(vcc)
tran 1p 6n
wrdata chain.txt v(vco_p) v(vco_n) v(div_p) v(div_n) v(divq_p) v(divq_n) i(vcc) @q.xlo.xdiv1.xmaster_xq1.qnpn13g2[ie] @q.xlo.xdiv1.xmaster_xq2.qnpn13g2[ie] @q.xlo.xdiv1.xslave_xq1.qnpn13g2[ie] @q.xlo.xdiv1.xslave_xq2.qnpn13g2[ie] @q.xlo.xdiv2.xmaster_xq1.qnpn13g2[ie] @q.xlo.xdiv2.xmaster_xq2.qnpn13g2[ie] @q.xlo.xdiv2.xslave_xq1.qnpn13g2[ie] @q.xlo.xdiv2.xslave_xq2.qnpn13g2[ie]
.endc
