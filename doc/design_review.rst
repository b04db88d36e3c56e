.. ---------------------------------------------------------------------------
.. design_review.rst  Review findings of lo24 and what covers them
.. ---------------------------------------------------------------------------

=======================
lo24 design review
=======================

1 Findings
==========

The plan was reviewed twice before any circuit existed, both times by hand
calculation from the kit's model cards and with nothing simulated (DR and SR
rows). The landed schematic circuit was then reviewed a third time from its
netlists and waveforms, with cases that the sign-off does not run, and every
block's shortest bench was run once at the crossed corners (CR rows). The
table below keeps each failing case with its severity, the fix that the
design carries, and the run that covers it. A run named here is a bench of
``signoff/lo24.toml`` unless it names a stage configuration. Where no run
covers a finding yet, the last column says so. The quadrature output was
reviewed after it was built, from its netlists and with runs of its own (QR
rows).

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
     - startup with +1 mV and -1 mV, printing the phase between the two runs.
       With the stages extracted the two phases are 130 to 149 degrees apart
       in band 1 (tt and slow_cold, vtune 1.25 V) against 164 degrees with
       the schematic stages, because the enable chain brings the tail about
       0.6 ns after the pin while the seed has decayed to a few percent, and
       the layout's small input asymmetry then kicks the tank as hard. The
       start is set by the circuit, not by round-off, and the start-up rows
       are met.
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
     - Both stages are drawn, and signoff/lo24.toml lists them with their
       layouts, so every bench of the whole LO simulates their extraction
       from the same run, and a row fails where a layout is missing.
     - chain, startup, mc_divider, stress, powerdown, wake and bandswitch on
       the extracted stages; lo24_div1 and lo24_div2 configurations (drc,
       lvs, pex, a ratio and a swing row each)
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
   * - SR4
     - The separately settled run of SR3 is read at 6 ns and still drifts.
       It reads 0.04 to 0.09% above the late frequency of the 42 ns wake-up
       run (0.036 and 0.039% at tt, vtune 1.25 V), so settling is judged on
       a slow tail, and an offset of 0.1% would fail an LO that has settled.
     - serious
     - The settled frequency and swing are the last 3 ns of the wake-up run
       itself. They count only if that window is within 0.01% of the same
       window 10 ns earlier and divides the VCO by four, else settle_ns is
       nan. The 0.1% window, eight cycles and 90% swing are unchanged. At
       tt, vtune 1.25 V, settle_ns moves from 10.58 and 11.40 ns to 8.84 and
       9.44 ns (schematic).
     - startup and startup_mid print settled_drift_pct and settled_ratio;
       tests of startup_post.py with a drifting and a divide-by-3 wake-up
   * - SR5
     - The yield judgement takes its clock from in_p and in_n, behind the
       39 Ohm source resistors. With no drive (tt, 2.25 V, -20 C, nominal
       devices) the chain runs free at 22.65 GHz, 8.1 mV pp of kickback at
       90.6 GHz on the input reads as the clock, and the sample prints
       divides = 1 at a ratio of 4.0003.
     - serious
     - The deck writes src_p and src_n ahead of the resistors, and the
       judgement takes its clock from them through source_division in
       lo24/measure.py. A source without whole cycles stops the script with
       an error.
     - mc_divider (divider_yield); tests on tests/cases/free_running.txt and
       on a chain running free beside a driven source
   * - SR6
     - The start-up rows take 63% of the CPU time of a sign-off run. Each of
       the 18 runs simulates 60 ns of the whole LO with Gear at 1 ps (a 6 ns
       reference, the 42 ns and a 12 ns wake-up), 162 to 179 CPU seconds at
       tt, which leaves little of the 30 minutes of CI for the extracted
       stages and later benches.
     - serious
     - The reference run is dropped (SR4), the -1 mV run stops at 9 ns, and
       the trapezoidal rule runs at a fixed 1.5 ps step, whose settle time
       lies within one divided cycle of a 0.5 ps run. A run takes 77 to
       101 CPU seconds at tt (schematic), with 39% fewer Newton iterations.
     - CPU time printed by rusage in each start-up run log; CI wall time in
       the README
   * - CR1
     - A band change while the LO runs. Turning the bank off leaves the
       channel charge of MB on bank_p and bank_n, which 21 kOhm to ground
       held. At tt they fell to -1.47 V, the junctions conducted, MB turned
       on again, the tank amplitude fell from 0.33 to 0.21 V and the
       frequency took 12.7 ns to come within 0.1%. Turning it on pushed the
       nodes to +1.22 V.
     - serious
     - A local inverter drives bank_dc, the complement of bank, and RK_P and
       RK_N (2 kOhm) tie the nodes to it, so they rest at 0 V with the bank
       on and at vcc with it off. MB's gate follows bank_dc through an RC
       delay and three inverters, 4 ns later on turn-off and 2 ns later on
       turn-on, so the nodes move first and the channel charge leaves
       through RK. MTB, which adds the band-0 tail step, follows MB's gate
       as well, so the tail step no longer drops before the bank has
       switched. In the CI run of 2026-12-20 the lowest node is -0.090 V,
       settling takes at most 3.6 ns and the smallest amplitude is 0.23 to
       0.28 V, against about 0.27 to 0.33 V in steady state.
     - bandswitch at every corner (band_change_settle, bank_node_low); it
       also prints the smallest tank amplitude and the highest bank node
   * - CR2
     - With enable low at fast_hot and 2.75 V, the driver tail QT held
       1.465 V from collector to emitter, and the VCO tail and buffer sinks
       1.43 to 1.44 V, 35 mV under the limit. Their emitters are tied to
       vbn, which rested at the iref pin voltage.
     - minor
     - RA and R1 are each 1 kOhm longer, so the iref pin sits about 0.1 V
       above the running vbn with the master current unchanged, and vbn is
       tied to the iref pin in power-down (CR3). The largest power-down Vce
       at fast_hot is 1.375 V, on QT.
     - stress at every corner (hbt_vce), which prints vce_off_max_v
   * - CR3
     - The power-down ties pulled vbn down by 0.29 to 0.38 V when enable
       fell, and RH restored it with a time constant of 0.23 to 0.57 us.
       After 200 ns of sleep vbn was 156 to 225 mV below its level after a
       long sleep, and 101 to 187 mV below it 1 and 4 ns after the wake.
     - minor
     - A transmission gate (MVT, MVP) replaces RH and ties vbn to the iref
       pin in power-down, and MPG holds pg at vcc, so every wake starts from
       the same bias. After 200 ns of sleep vbn differs by at most 0.9 mV
       before the wake and 3.0 mV after it (schematic).
     - powerdown at every corner (wake_bias_shift)

   * - CR4
     - Phase noise estimated at -85.1 dBc/Hz against the -97 dBc/Hz stretch
       limit. Each range tuned about twice what coverage needs (0.9 to
       1.3 GHz of margin), the vtune follower ran at 31 uA with 10.6 nV/rtHz
       of flicker noise, and the estimate left out the gate resistors.
     - stretch
     - Ranges cut to coverage with 265 and 327 MHz of margin at the worst
       locked or crossed corner, follower 80 by 1 um at 0.25 mA, 1 kOhm gate
       feed, 50 Ohm core emitter resistors, both gates counted. Three
       attempts and the final figure are in doc/notes/vco_phase_noise.md;
       the CI run of 2026-12-20 gives -97.0 dBc/Hz, at the limit.
     - phasenoise (phase_noise, stretch); tune at every corner
   * - CR5
     - At slow_cold the VCO tail's base-collector junction was forward-biased
       by 0.15 to 0.2 V in steady state, with Vce down to 0.61 V.
     - serious
     - The tail has its own line vbt with 0.06 V of degeneration, and the
       core bases sit at 2 Vbe + 0.58 (vcc - 2 Vbe) from a divider on two
       diodes, so the tail keeps headroom at 2.25 V, -20 C and stays under
       1.5 V Vce at 2.75 V, 85 C (doc/notes/vco_tail_headroom.md).
     - tune prints tail_vcb_mean_v and tail_vcb_min_v (own row tail_headroom
       at every corner); stress (hbt_vce)
   * - CR6
     - With iref 10% high at slow_cold the buffer follower's smallest
       current fell to about 66 uA (band 1, vtune 2.0 V), near the cut-off
       that DR6 fixed.
     - serious
     - Buffer sinks of 5 mA per side with RC 42 Ohm, so the follower keeps
       at least 0.78 mA at every locked and crossed corner with iref 90 and
       110 uA (doc/notes/buffer_sink.md).
     - tune with iref_ua 90 and 110 (own row buffer_current at every corner)
   * - CR7
     - For about 2 ns after enable the divider runs free at about three times
       its output frequency into the PLL input. With too little drive the
       chain runs free with full swing (near 76 GHz of input at tt and
       68 GHz at slow_cold), so a weak VCO shows as a wrong divided
       frequency. At slow_cold the chain divides inputs from about 5 GHz up.
     - note
     - No change. The behaviour is stated for the datasheet.
     - not covered by a row (datasheet text)
   * - CR8
     - Crossed corner ss, bcs passives, wcs HBTs, 2.25 V, 85 C: div1 swung
       300 mV and div2 would not start its transient. The replica of each
       stage lost 13% of its current to clock-pair base current at low beta,
       and the 10 um bias pass switch dropped 75 mV. An .ic on the slave
       left no operating point there.
     - serious
     - Replica currents tripled (450 and 225 uA) with their resistors
       scaled to the same vrep at tt, the pass switch widened to 40 um in
       both layouts, and the stage benches set the slave with a 20 ps current
       pull instead of an .ic (doc/notes/layout_bias_switch.md,
       doc/notes/div_bias_replica.md).
     - div1 and div2 in their stage configurations; the crossed corner runs
       of doc/notes/crossed_corners.md
   * - CR9
     - The planted short tail resistor was meant to pass LVS and show only
       after extraction, but LVS compares the drawn rppd length here.
     - note
     - The fault entry names lvs, which reports the slave R3 at 0.57 um
       against 1.13 um.
     - lo24_div1 configuration (fault tail_resistor)
   * - QR1
     - Quadrature output, reviewed after it was built. The I/Q phase row
       ran without mismatch. Over 30 fixed-seed mismatch samples at 2.25 V
       and -20 C, Q against I spread from 87.56 to 91.18 degrees at tt and
       from 87.04 to 91.77 degrees at slow_cold (sigma 1.25, worst sample
       2.96 degrees from 90), so mismatch alone takes the whole 3 degrees.
     - minor
     - No circuit change. The yield runs now also measure Q against I, and
       own row iq_phase_mismatch holds every sample within 3 degrees of 90.
       The datasheet gives the spread.
     - mc_divider (own row iq_phase_mismatch, 30 samples at every corner)
   * - QR2
     - With 8 fF more on each Q net between div2 and its driver, the I/Q
       error at slow_cold, band 1, vtune 2.0 V rose from 0.89 to 3.66
       degrees (0.35 degree per fF). The drawn Q ports sit 64 um apart
       against 21 um for I, and extract 1.5 fF more a side, while the wire
       estimate gives both paths 8 fF.
     - minor
     - No change in the blocks. The datasheet states that the Q route from
       div2 to its driver must match the I route within about 5 fF a side.
     - not covered by a row (datasheet floorplan note)
   * - QR3
     - The I/Q row took the distance from the nearer of 90 and 270 degrees,
       so a Q output of the wrong sign (269.1 degrees at tt, band 1, vtune
       2.0 V with its pins swapped) passed with 0.89 degrees of error.
     - minor
     - The error is now the distance from 90 degrees with Q leading, so a
       swapped Q reads about 180 degrees.
     - chain (own row iq_phase_error); tests/test_quadrature.py
   * - QR4
     - The 142 degrees between the start-up phases of the +1 mV and -1 mV
       seeds at tt, band 1, vtune 1.25 V came from a run with the drawn
       driver and buffer. The committed netlists give 157 degrees.
     - note
     - None needed.
     - startup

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

3 Rated interfaces
==================

The landed design was benched a fourth time against the circuits that the
radar chip puts on its ports, with cases that the sign-off did not run (IR
rows). The plan for that work was then reviewed by hand calculation from the
kit's cards and the landed netlists, with nothing simulated (PR rows). The
table keeps both in the form of section 1.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - IR1
     - The benches loaded vco_p and vco_n with div1 and 20 fF only. With
       25 fF more a side the buffer follower fell to 0.22 mA at slow_cold
       (iref 110 uA, band 1, vtune 2.0 V), and with 50 fF it cut off and
       pulled the tank by 0.61%.
     - serious
     - Every bench that reaches the pins loads them with the LO input of
       the transmit and receive chain (benches/lo_input.spice). The buffer
       has a pin pair and a div1 pair, each sink sized from its own load
       (doc/notes/buffer_two_pairs.md).
     - tune (own row buffer_current, all four followers, iref 90 and
       110 uA, -20 and 85 C); lo24_buffer configuration
       (buffer_follower_current with the rated load)
   * - IR2
     - The power row ran at mid-range only, and the LO drew 91.4 mW at
       vtune 2.0 V against 90.2 mW at 1.25 V.
     - minor
     - Power is printed at every chain point and held in an own row over
       the tuning range. The drivers run at 2 mA each.
     - chain (own row power_tuning at tt, both bands, vtune 0.5, 1.25 and
       2.0 V)
   * - IR3
     - In power-down the vtune follower's channel was fully inverted under
       vtune. Each wake gave 0.17 pC back to the pin, 17 mV on 10 pF and
       20.6 MHz at tt, band 0, vtune 1.25 V. The benches drove vtune from an
       ideal source through 1 kOhm, which hid it.
     - serious
     - Every whole-LO bench and tune drive vtune through the PLL loop
       filter (benches/loop_filter.spice). A keeper holds the follower's
       source a subthreshold Vth below vtune in power-down, and an hv MOS
       capacitor returns the running channel charge at each wake
       (doc/notes/vco_vtune_charge.md).
     - startup (own row wake_tune_shift, every corner, both bands, vtune
       0.5, 1.25 and 2.0 V)
   * - IR4
     - With the bands inverted (band 0 at 24.40 to 25.80 GHz, band 1 at
       22.40 to 24.30 GHz) the overlap was taken as the top of band 0 less
       the bottom of band 1, and the coverage from the union of the four
       ends, so a 100 MHz hole inside the specified band passed all three
       coverage rows.
     - moderate
     - One measurement (lo24/tuning.py) gives coverage and overlap for the
       tune bench and the model, and refuses a band 0 that is not the lower
       range.
     - tests/test_tuning.py and tests/test_benches.py (inverted bands with
       a hole)
   * - IR5
     - iq_phase_mismatch held every one of 30 samples within 3 degrees, and
       the worst of the CI draw was 2.959 degrees. Another draw gave a
       signed mean of about -0.6 degrees and a sigma of 0.65 to 0.92
       degrees, so about one draw in three would fail.
     - moderate
     - The row judges the signed error's mean and three sigma. The Q ports
       of div2 are now the mirror image of the I ports, which took the
       nominal error from -0.66 to -0.15 degrees at slow_cold. The spread
       is not reduced: the row reads -6.06 to +6.34 degrees at slow_cold in
       the CI run of 3ed16d1 and stands in signoff/pending after three
       recorded attempts (doc/notes/iq_mismatch.md).
     - mc_divider (own row iq_phase_mismatch, statistic 3sigma, 30 samples
       at every corner)
   * - IR6
     - The datasheet said that frequency falls with temperature, while
       every tune run shows it rising, and it gave neither the supply
       inrush at enable nor the reference current in sleep.
     - minor
     - The datasheet is corrected and states both, each with its run.
     - startup (inrush_ma); powerdown (iref_sleep_ua)
   * - IR7
     - The whole-LO benches simulated the drawn buffer and driver as
       schematics, since their finger-by-finger extraction slowed every run
       2.4 to 2.6 times.
     - minor
     - Every whole-LO bench simulates all four drawn blocks through their
       merged extraction (lo24/extraction.py).
     - tests/test_extraction.py; every bench of signoff/lo24.toml
   * - IR8
     - CI took 1810 s on 8 cores, past its 30 minutes, and the sign-off of
       signoff/lo24.toml used 343 CPU minutes, so CI would not finish on 2
       cores.
     - serious
     - Every deck runs ngspice on one thread. Decks without
       ``set num_threads=1`` ran two OpenMP threads and used about 2.4
       times the CPU for the same result. With the rated loads, the merged
       extractions and the new rows, CI on 3ed16d1 still took 2346 s and
       269 CPU minutes, so the finding stays open (doc/notes/ci_time.md).
     - .ci/run prints wall and CPU time; signoff/pending (ci_time)
   * - IR9
     - The stress bench held vcc steady, but a 25 ns ramp to 2.75 V put
       1.313 V on the varactor gates at slow_cold.
     - moderate
     - vcc is rated to rise in 30 ns or more.
     - make supply-ramp, outside CI
   * - PR1
     - Deep sleep at fast_hot and 2.75 V: with iref off, vbn falls to about
       0.53 V and the tails, sinks and driver tails hold about 2.0 V Vce.
     - serious
     - Planned for the deep-sleep state: a keeper from vcc holds vbn and vg.
     - not covered yet, since the deep-sleep state is not built
   * - PR2
     - A pin follower pair at 2.5 mA a side is cut off by 0.2 to 1.5 mA
       each cycle with 44 to 64 fF of pin load.
     - serious
     - Each pair's sink is sized from its own load: 4.8 mA for the pin pair
       and 1.9 mA for the div1 pair at tt.
     - tune (buffer_current); lo24_buffer configuration
   * - PR3
     - Power: the repaired buffer and halved drivers still leave more than
       92 mW, and halved drivers leave about 327 mV at fast_hot.
     - moderate
     - Drivers at 2 mA (497 mV at fast_hot on the extracted driver), div1
       followers at 0.75 mA, and an own row of 92 mW over the tuning range,
       met with 90.95 mW at worst (doc/notes/power_budget.md).
     - chain (power_tuning, divided_swing, quadrature_swing)
   * - PR4
     - CPU: the added benches and merged extractions take the sign-off to
       281 to 347 CPU minutes against 180.
     - serious
     - Decks on one thread, and a run table from measured CPU seconds in
       doc/notes/ci_time.md. The whole CI used 269 CPU minutes on 3ed16d1,
       so the budget is not met yet.
     - .ci/run prints the CPU time; README; signoff/pending (ci_time)
   * - PR5
     - signoff accepts the project's own extraction with a schematic match
       and half of Magic's capacitance, so 4 fF lost on a tank node would
       pass.
     - moderate
     - The merge step is product code with tests: every capacitor line is
       unchanged, and each merged instance carries its fingers' sums.
     - tests/test_extraction.py
   * - PR6
     - 2 mV of vtune kick was given as 3 MHz at 1.5 GHz/V, but the cards
       peak at 2.3 to 3.1 GHz/V, so it is up to 6 MHz.
     - minor
     - Corrected in the plan; the own row holds 2 mV.
     - startup (wake_tune_shift)
