* ------------------------------------------------------------------------------
* lo24_wires.spice  Estimated wire loads between the blocks
* ------------------------------------------------------------------------------
* Plain capacitors that stand for routing until the blocks are drawn and
* extracted. A drawn block drops the part of its own nets.

.subckt lo24_wires gnd tank_p tank_n vco_p vco_n clk_p clk_n half_p half_n quarter_p quarter_n quarterq_p quarterq_n vbn vrep1 vrep2

* Tank to buffer bases, short and symmetric
ctank_p     tank_p     gnd  5f
ctank_n     tank_n     gnd  5f

* Pin followers to the vco pins at the block edge
cvco_p      vco_p      gnd  20f
cvco_n      vco_n      gnd  20f

* div1 followers to the div1 clock input, beside the buffer
cclk_p      clk_p      gnd  8f
cclk_n      clk_n      gnd  8f

* div1 to div2, div2 to the I and Q drivers
chalf_p     half_p     gnd  8f
chalf_n     half_n     gnd  8f
cquarter_p  quarter_p  gnd  8f
cquarter_n  quarter_n  gnd  8f
cquarterq_p quarterq_p gnd  8f
cquarterq_n quarterq_n gnd  8f

* Bias lines across the block
cvbn        vbn        gnd  30f
cvrep1      vrep1      gnd  10f
cvrep2      vrep2      gnd  10f

.ends lo24_wires
