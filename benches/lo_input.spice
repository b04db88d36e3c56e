* ------------------------------------------------------------------------------
* lo_input.spice  LO input of the transmit and receive chain
* ------------------------------------------------------------------------------
* The load that the radar chip puts on vco_p and vco_n. It is the PLL input
* stage with two emitters a device, run at twice its current.
.subckt lo_input vcc gnd in_p in_n

* ==============================================================================
* Wire and coupling
* ==============================================================================
cwire_p  in_p   gnd  30f
cwire_n  in_n   gnd  30f
xcc_p    in_p   bp   cap_cmim w=10u l=10u m=1
xcc_n    in_n   bn   cap_cmim w=10u l=10u m=1

* ==============================================================================
* Base bias, 1.6 V at 2.5 V
* ==============================================================================
xrtop    vcc    vb   gnd  rppd w=1u l=34.7u b=0 m=1
xrbot    vb     gnd  gnd  rppd w=1u l=62u   b=0 m=1
xcb      vb     gnd  cap_cmim w=30u l=30u m=1
xrb_p    vb     bp   gnd  rppd w=1u l=7.5u  b=0 m=1
xrb_n    vb     bn   gnd  rppd w=1u l=7.5u  b=0 m=1

* ==============================================================================
* Pair, loads and tail
* ==============================================================================
* Twice the PLL input stage's current through half its resistances, so the
* collector and emitter levels are those of that stage
xq_p     cp     bp   e    gnd  npn13G2 Nx=2
xq_n     cn     bn   e    gnd  npn13G2 Nx=2
xrcm     vcc    vl   gnd  rppd w=2u l=1.3u  b=0 m=1
xrl_p    vl     cn   gnd  rppd w=2u l=1.3u  b=0 m=1
xrl_n    vl     cp   gnd  rppd w=2u l=1.3u  b=0 m=1
xrt      e      gnd  gnd  rppd w=2u l=2.65u b=0 m=1
.ends lo_input
