* ------------------------------------------------------------------------------
* loop_filter.spice  PLL loop filter on vtune, charge pump holding
* ------------------------------------------------------------------------------
* The charge pump is off between its pulses, so the network is held at the
* tuning voltage through 1 MOhm. noisy=0 leaves its resistors silent in .noise,
* for estimates of the LO's own noise.
.subckt loop_filter set pin gnd noisy=1
rhold    set    pin   1meg noisy={noisy}
cpin     pin    gnd   2p
rzero    pin    zero  2k   noisy={noisy}
czero    zero   gnd   20p
.ends loop_filter
