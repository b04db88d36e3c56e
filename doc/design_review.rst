.. ---------------------------------------------------------------------------
.. design_review.rst  Review findings of lo24 and what covers them
.. ---------------------------------------------------------------------------

=======================
lo24 design review
=======================

1 Findings
==========

The plan was reviewed twice before any circuit existed, both times by hand
calculation from the kit's model cards and with nothing simulated. The table
below keeps each failing case with its severity, the fix that the design
carries, and the run that covers it. A run named here is a bench of
``signoff/lo24.toml``. Where no run covers a finding yet, the last column says
so.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Varactor sources and drains tied to vtune put the C-V step at vtune
       0.55 to 0.75 V. At slow_cold a range then tunes 3 to 4% instead of
       6.5%, and the bank step opens a hole between the ranges.
     - serious
     - An sg13_hv_nmos source follower of about 100 uA drives the varactor
       sources and drains at vtune - 0.85 V, and V_G is 0.8 V, so the step
       sits near vtune 1.2 V and both range ends lie on flat parts of the
       C-V curve.
     - tune at every corner, -20 and 85 C (coverage_low, coverage_high,
       band_overlap). The 13-point tuning plot is not made yet.
   * - DR2
     - With V_G pulled to gnd in power-down and vtune held at 2.0 V, the
       varactor gate-drain sees 2.0 V against 1.3 V.
     - serious
     - V_G stays at 0.8 V in power-down, fed from iref. vtune above 2.4 V is
       an absolute maximum.
     - stress, a transient through both enable edges (lv_oxide)
   * - DR3
     - A 3 mA tail gives 0.43 to 0.65 V per side on the tank, which breaks
       the oxide window and forward-biases the core's base-collector
       junction.
     - serious
     - The tail is sized from the amplitude, about 2 mA for 0.3 V per side.
     - tune prints tank amplitude and peak varactor gate voltage; stress
       (lv_oxide, hbt_vce)
   * - DR4
     - A resistor-tailed driver reaches 1.57 V Vce at fast_hot, and the latch
       clock pair reaches 1.46 to 1.50 V with V_T of 0.5 V.
     - serious
     - The driver has a degenerated mirror tail and AC-coupled bases. Latch
       V_T is 0.6 V at tt.
     - stress at every corner at 2.75 V (hbt_vce)
   * - DR5
     - The CPU budget left out fault reruns and drawn stages, and the
       trapezoidal rule lowers an LC frequency by 0.19% at a 1 ps step.
     - serious
     - Frequency-measuring runs use a 0.5 ps maximum step from a settled
       start, and the budget counts every run.
     - CI wall time and core count, recorded in the README
   * - DR6
     - A resistor sink gives the buffer 1.85 mA at slow_cold, less than the
       2.6 mA that following the tank needs, so the follower cuts off.
     - serious
     - Degenerated npn13G2 mirror sinks of 3 mA per side.
     - tune prints the smallest buffer emitter current; chain prints the
       smallest vco swing
   * - DR7
     - The 1 mV tank seed rings down in about 0.2 ns while the tail arrived
       3 ns after enable, so the start was seeded by round-off.
     - minor
     - Bias lines stay alive in power-down and enable switches the mirror
       emitter legs.
     - startup with +1 mV and -1 mV, printing the phase between the two runs
   * - DR8
     - Holding every HBT base low in power-down is impossible, since tank
       and latch-load bases sit at vcc.
     - minor
     - Tails and sinks open, bias-driven bases fall, and the power-down Vce
       is printed.
     - powerdown (powerdown_current); stress prints vce_off_max_v
   * - DR9
     - Clock rectification raises a resistor tail's mean current by 16 to
       25%, and base current through the replica lowers it by about 10%.
     - minor
     - Each replica carries at least 20 times its stage's base current.
     - mc_divider; chain prints each stage's mean clock-pair tail current
   * - DR10
     - 3 mA on one emitter heats the junction with rth cth near 5 ns, so
       tail currents drift for about 15 ns after enable.
     - minor
     - No device runs above the card's current per emitter, and the
       start-up budget carries the thermal settling.
     - startup (settling includes thermal drift, self-heating left on)
   * - SR1
     - At 2.75 V with enable low, latch loads and data-pair bases sit at vcc
       while the clock-pair bases fall, so the clock pair sees about 2.3 V
       DC collector-emitter. The stress row was taken with the LO enabled.
     - serious
     - See section 2.
     - stress takes vce_max_v over both enable states
   * - SR2
     - Once the stages are drawn, the chain and yield benches would still
       simulate the schematic dividers, so a layout that loses the ratio,
       the swing or the yield could ship.
     - serious
     - Not built yet. When the stages are drawn, chain and mc_divider must
       include both extracted stages from the same CI run and fail if either
       is absent.
     - not covered yet (the layout is pending)
   * - SR3
     - The start-up row runs only at vtune 0.5 and 2.0 V, on the flat parts
       of the C-V curve, where a residue on the varactor bias costs little
       frequency. At vtune 1.25 V a 50 mV residue is 50 MHz or more, and
       "correct frequency" had no reference.
     - serious
     - The start-up bench also runs at vtune 1.25 V and judges settling
       against a separately settled run at the same point, within 0.1% over
       eight divided cycles. V_G is driven from a low-impedance point.
     - startup_mid (own row at vtune 1.25 V); startup

2 Power-down stress
===================

Case SR1 holds for the plan as written. With enable low every tail, sink and
feed is open, and an HBT whose collector stays near vcc while its emitter
floats below a live base can see more than 1.5 V. The first whole-LO stress
run at fast_hot found 1.91 V on the reference leg of lo24_bias and 1.63 V on
the VCO tail. Each such device now has its power-down potential defined, as
listed below, and the stress bench takes vce_max_v as the larger of the
enabled time average and the power-down operating point, with both printed.

.. list-table::
   :header-rows: 1

   * - Device
     - Power-down measure
   * - lo24_bias reference leg Q1
     - an sg13_hv_nmos on en opens its collector as well as its emitter, and
       one on enb ties the collector to the base
   * - lo24_vco tail QT and step QB, lo24_buffer sinks QS
     - an sg13_hv_nmos on enb ties the emitter to vbn, its base
   * - lo24_driver tail QT
     - an sg13_hv_nmos on enb ties the emitter to vbn
   * - divider clock pairs
     - the replica feed to the clock bases is cut and the bias node is
       pulled to vcc, so the clock bases rise with the rest of the stack
