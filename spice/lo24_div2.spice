* ------------------------------------------------------------------------------
* lo24_div2.spice  Second static divide-by-2 stage
* ------------------------------------------------------------------------------

.subckt lo24_div2 vcc gnd en enb vrep in_p in_n out_p out_n qout_p qout_n

* ==============================================================================
* Master and slave latches
* ==============================================================================
* The slave feeds back into the master from its collectors, crossed for the
* inversion. The slave's followers give the I output and the master's, a
* quarter of the output period earlier or later, the Q output. Each drives
* a driver input of its own, so both latches are loaded alike.

xmaster  vcc gnd en enb clk_p clk_n sq_n sq_p mq_p mq_n qout_p qout_n  lo24_latch2
xslave   vcc gnd en enb clk_n clk_p mq_p mq_n sq_p sq_n out_p  out_n   lo24_latch2

* ==============================================================================
* Clock input
* ==============================================================================

* coupling, 97 fF, bottom plate on the driven side
xcc_p  clk_p  in_p  cap_cmim  w=8u  l=8u  m=1
xcc_n  clk_n  in_n  cap_cmim  w=8u  l=8u  m=1

* replica base bias, 2 kOhm
xrb_p  clk_p  bias  gnd  rppd  w=1u  l=7.5u  m=1  b=0
xrb_n  clk_n  bias  gnd  rppd  w=1u  l=7.5u  m=1  b=0

* In power-down the bias node is cut from vrep and pulled to vcc, so the
* clock bases rise with the rest of the stack and no HBT is left with the
* supply across it. xmb_on is sized for the base current of the clock pairs
* at ss, 85 C and 2.25 V.
xmb_on    vrep  enb  bias  vcc  sg13_hv_pmos  w=40u   l=0.45u  ng=4  m=1
xmb_off   bias  en   vcc   vcc  sg13_hv_pmos  w=0.5u  l=0.45u  ng=1  m=1

.ends lo24_div2
