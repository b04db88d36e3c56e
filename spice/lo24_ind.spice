* ------------------------------------------------------------------------------
* lo24_ind.spice  Lumped centre-tapped tank inductor
* ------------------------------------------------------------------------------
* The PDK has no inductor model. Each half is an ideal inductor with a series
* resistor, uncoupled, so the differential inductance is 250 pH and Q is 15
* at 24.125 GHz (R = 2 pi f L / Q = 2.526 Ohm differential).

.subckt lo24_ind p n ct

l_p  p    mid_p  125p
r_p  mid_p  ct   1.263
l_n  n    mid_n  125p
r_n  mid_n  ct   1.263

.ends lo24_ind
