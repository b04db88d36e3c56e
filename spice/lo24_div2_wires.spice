* ------------------------------------------------------------------------------
* lo24_div2_wires.spice  Estimated wire loads of the second divider stage
* ------------------------------------------------------------------------------
* Routing between the stages is carried by lo24_wires in the top cell.

.subckt lo24_div2_wires gnd clk_p clk_n mq_p mq_n sq_p sq_n mout_p mout_n

* clock lines to both latches
cw_clk_p   clk_p   gnd  6f
cw_clk_n   clk_n   gnd  6f

* collector loops between the latches
cw_mq_p    mq_p    gnd  5f
cw_mq_n    mq_n    gnd  5f
cw_sq_p    sq_p    gnd  5f
cw_sq_n    sq_n    gnd  5f

* master followers to the dummy
cw_mout_p  mout_p  gnd  4f
cw_mout_n  mout_n  gnd  4f

.ends lo24_div2_wires
