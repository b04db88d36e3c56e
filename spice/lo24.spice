* ------------------------------------------------------------------------------
* lo24.spice  Top cell of the 24 GHz LO
* ------------------------------------------------------------------------------
.include lo24_div1.spice
.include lo24_div2.spice
.include lo24_wires.spice

.subckt lo24 vcc gnd vtune band enable iref vco_p vco_n div_p div_n divq_p divq_n

* ==============================================================================
* Control and bias
* ==============================================================================
xctrl   vcc gnd enable band en enb bank                          lo24_ctrl
xbias   vcc gnd en enb iref vbn vg vrep1 vrep2 vbt               lo24_bias

* ==============================================================================
* Oscillator and buffer
* ==============================================================================
xvco    vcc gnd en enb vbt vg vtune bank tank_p tank_n           lo24_vco
xbuffer vcc gnd en enb vbn tank_p tank_n vco_p vco_n clk_p clk_n lo24_buffer

* ==============================================================================
* Dividers and drivers
* ==============================================================================
* div2's slave drives the I output and its master the Q output
xdiv1     vcc gnd en enb vrep1 clk_p clk_n half_p half_n                               lo24_div1
xdiv2     vcc gnd en enb vrep2 half_p half_n quarter_p quarter_n quarterq_p quarterq_n lo24_div2
xdriver   vcc gnd en enb vbn quarter_p quarter_n div_p div_n                           lo24_driver
xdriver_q vcc gnd en enb vbn quarterq_p quarterq_n divq_p divq_n                       lo24_driver

* ==============================================================================
* Estimated wiring between blocks
* ==============================================================================
xwires  gnd tank_p tank_n vco_p vco_n clk_p clk_n half_p half_n quarter_p quarter_n quarterq_p quarterq_n vbn vrep1 vrep2 lo24_wires

.ends lo24
