* ------------------------------------------------------------------------------
* pll_input.spice  Modelled PLL input stage for the divided output
* ------------------------------------------------------------------------------
.subckt pll_input vcc gnd in_p in_n

* ==============================================================================
* Wire and coupling
* ==============================================================================
cwire_p  in_p   gnd  20f
cwire_n  in_n   gnd  20f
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
* The loads hang from a shared 400 Ohm drop, so Vce stays near 1.1 V at rest
* and the driven pair swings 0.4 V per side without saturating.
xq_p     cp     bp   e    gnd  npn13G2 Nx=1
xq_n     cn     bn   e    gnd  npn13G2 Nx=1
xrcm     vcc    vl   gnd  rppd w=1u l=1.3u  b=0 m=1
xrl_p    vl     cn   gnd  rppd w=1u l=1.3u  b=0 m=1
xrl_n    vl     cp   gnd  rppd w=1u l=1.3u  b=0 m=1
xrt      e      gnd  gnd  rppd w=1u l=2.65u b=0 m=1
.ends pll_input
