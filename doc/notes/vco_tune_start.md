# Settled start and integration of the tune bench

## Failure

An .ic of 0.3 V per side on the tank made the operating point force 0.24 A
through the inductor's series resistance, and the transient stopped at 7 ps
with a time step too small in the tail transistor. With Gear integration at a
0.5 ps step the tank frequency read 25.706 GHz at tt, band 1 and vtune 2.0 V,
against 25.748 GHz with the trapezoidal rule and 25.758 GHz with the
trapezoidal rule at 0.25 ps.

## Cause

The inductor model is an ideal inductor with a series resistor, which is a
short at DC, so any DC voltage across the tank drives a large current through
it. Gear integration of second order lowers an LC frequency by about
(wh)^2/3, 0.22% at 0.5 ps, where the trapezoidal rule loses (wh)^2/12, 0.05%.

## Fix

The bench seeds the tank with a current instead. A source across the tank
carries 16 mA through the inductor at the operating point and falls to zero
within 2 ps, so the tank starts near its amplitude of about 0.3 V per side and
has settled within 1 ns (the frequency over 3 to 4 ns differs from that over
1 to 2 ns by 20 ppm). The runs keep the trapezoidal rule, and every figure is
taken over the last nanosecond of a 2 ns run.
