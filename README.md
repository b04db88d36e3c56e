# lo24: 24 GHz LO for a Doppler vital-sign radar

lo24 is the local-oscillator source of a duty-cycled 24 GHz Doppler radar in
a wearable chest patch, in IHP SG13G2 on one 2.5 V rail. A cross-coupled
npn13G2 LC VCO with two switched tuning ranges drives an emitter-follower
buffer, which feeds the differential VCO output and two static divide-by-2
stages. The stages are low-voltage ECL latches whose tail current sources are
replaced by bias resistors, with HBTs at peak-fT current density,
emitter-follower outputs and 300 mV swing. Two CML drivers deliver the VCO
frequency over four to the PLL, I from the second stage's slave and Q from
its master. Enable and band are static levels that drive sg13_hv switches, so
the LO wakes and sleeps many times a second.

Both divider stages, the buffer and the driver are drawn in Magic and each
is signed off on its own extracted layout. Every bench of the whole LO
simulates all four drawn blocks through their extraction, with the parallel
fingers of each MOS device merged, and the VCO, bias and control as
schematics. Every port is driven or loaded by the circuit that the radar
chip puts there (section 1). A Verilog-A model of the whole LO, fitted at
each corner to transistor runs, serves PLL design and the records too long
for CI. doc/datasheet.md is the datasheet.

## 1 Block diagram

```
  vtune   band                              vco_p, vco_n
    |      |                                     ^
 +--v------v---+    +-----------+                |
 | lo24_vco    |--->| lo24_     |----------------+
 | tank + core |    | buffer    |----+
 +------^------+    +-----------+    |  24 GHz, AC-coupled
        |                       +----v------+   +-----------+ I +-------------+
 +------+------+  vbn, vg,      | lo24_div1 |-->| lo24_div2 |-->| lo24_driver |--> div_p, div_n
 | lo24_bias   |--------------->| /2        |   | /2        |   +-------------+
 | lo24_ctrl   |  vrep1, vrep2, +-----------+   |           | Q +-------------+
 +--^------^---+  vbt                           |           |-->| lo24_driver |--> divq_p, divq_n
    |      |                                    +-----------+   +-------------+
  iref   enable
```

The ports of the top cell lo24 are listed below.

| Port | Direction | Level | Function |
|---|---|---|---|
| vcc | supply | 2.25 to 2.75 V | single rail |
| gnd | ground | 0 V | return and substrate |
| vtune | input | 0.5 to 2.0 V, 2.4 V absolute maximum | tuning voltage, one sg13_hv gate |
| band | input | 0 or vcc | 0 selects the lower range (bank switched in) |
| enable | input | 0 or vcc | 1 runs the LO, 0 powers it down |
| iref | input | 100 uA into the pin | bench reference, flows in power-down too |
| vco_p, vco_n | output | about 1 V pp differential | buffered VCO signal |
| div_p, div_n | output | at least 0.3 V pp differential | VCO frequency over four (I), into the PLL input stage |
| divq_p, divq_n | output | at least 0.3 V pp differential | VCO frequency over four (Q), a quarter cycle ahead of I |

The benches drive and load the ports with the rated circuits below.

| Port | Rated load or source | Bench model |
|---|---|---|
| vco_p, vco_n | LO input of the transmit and receive chain, an npn13G2 pair of two emitters a device, AC-coupled, 30 fF of wire a side | benches/lo_input.spice |
| div_p to divq_n | PLL input stage, 20 fF of wire a side | benches/pll_input.spice |
| vtune | PLL loop filter, charge pump holding | benches/loop_filter.spice |

## 2 Results

The table below gives every row of the specification, and the project's own
rows, from the sign-off run of CI (`bash .ci/run` on a clean clone of commit
3ed16d1, which runs `signoff run` on each configuration in signoff/) on the
design machine, dated 2026-12-20. Both divider stages, the buffer and the
driver are extracted layouts in every bench of the whole LO, with their MOS
fingers merged, and the VCO, bias and control are schematic netlists with
estimated wire loads between the blocks. The model rows compare the fitted
Verilog-A model with the model bench's own transistor runs. The typical
column is the tt corner at its nominal condition, or the least margin among
equally nominal ones, and the worst column is the least margin over every
corner and condition that the row runs. Limits are those of the
specification, or the project's own where marked.

| Row | Limit | Typical (tt) | Worst over corners | Where worst | Status |
|---|---|---|---|---|---|
| coverage_low | at most 23.9 | 22.69 | 23.14 | fast_hot, 85 C | met |
| coverage_high | at least 24.35 | 24.95 | 24.67 | slow_cold, -20 C | met |
| band_overlap | at least 0 | 226.9 | 132.2 | slow_cold, 85 C | met |
| function_typical | 3.99 to 4.01 | 3.99999 | 3.99999 | tt, band 0, vtune 1.25 V | met |
| divide_ratio | 3.99 to 4.01 | 3.99999 | 4.00001 | slow_cold, band 0, vtune 1.25 V | met |
| divided_swing | at least 300 | 529.9 | 496.7 | fast_hot, band 1, vtune 0.5 V | met |
| startup | at most 40 | 4.165 | 6.643 | slow_cold, band 1, vtune 2.0 V | met |
| divider_yield | at least 0.966 | 1 | 1 | fast_hot, -20 C, 2.25 V, mean of 30 samples | met |
| hbt_vce | at most 1.5 | 1.382 | 1.452 | fast_hot, band 0, 2.75 V, vtune 2.0 V | met |
| lv_oxide | at most 1.3 | 1.05 | 1.1 | slow_cold, band 0, 2.75 V, vtune 2.0 V | met |
| power | at most 95 | 89.89 | 89.89 | tt, band 0, vtune 1.25 V | met |
| powerdown_current | at most 5 | not run at tt | 1.767 | fast_hot | met |
| model_agreement | at most 0.5 | 0.0709 | 0.0718 | slow_cold | met |
| phase_noise (stretch) | at most -97 | -95.52 | -95.52 | tt | unmet, stretch |
| band_change_settle (own) | at most 40 | 3.595 | 3.674 | fast_hot | met |
| bank_node_low (own) | at least -0.3 | -0.0706 | -0.094 | slow_cold | met |
| wake_bias_shift (own) | at most 10 | 1.586 | 3.724 | slow_cold | met |
| wake_tune_shift (own) | at most 2 | 0.145 | 0.39 | slow_cold, band 0, vtune 2.0 V | met |
| startup_mid (own) | at most 40 | 4.302 | 6.615 | slow_cold, band 0, vtune 1.25 V | met |
| tail_headroom (own) | at least 0 | 0.305 | 0.078 | slow_cold, -20 C | met |
| buffer_current (own) | at least 0.3 | 0.4763 | 0.4198 | fast_hot, iref 90 uA, 85 C | met |
| power_tuning (own) | at most 92 | 89.89 | 90.95 | tt, band 0, vtune 2.0 V | met |
| iq_phase_error (own) | at most 3 | 0.28 | 0.35 | slow_cold, band 1, vtune 2.0 V | met |
| iq_phase_mismatch (own) | -3 to 3 | -4.383 | 6.343 | slow_cold, -20 C, 2.25 V, 3sigma of 30 samples | unmet, pending |
| quadrature_swing (own) | at least 300 | 530 | 496.9 | fast_hot, band 1, vtune 0.5 V | met |
| model_range_low (own) | at most 23.9 | 22.62 | 23.15 | fast_hot | met |
| model_range_high (own) | at least 24.35 | 25.03 | 24.68 | slow_cold | met |

Every row of the specification is met at every corner. Two figures are not
met, and both stand in signoff/pending, which CI prints. The own row
iq_phase_mismatch judges the mean and three standard deviations of the
signed I/Q phase error over the 30 mismatch samples of each corner, and
reads -4.38 to +4.38 degrees at tt, -6.06 to +6.34 degrees at slow_cold and
-3.24 to +3.11 degrees at fast_hot against 3 degrees, after three recorded
attempts (doc/notes/iq_mismatch.md). The phase-noise estimate reads
-95.52 dBc/Hz against its stretch limit of -97 dBc/Hz, which gates nothing.
The signoff/lo24.toml configuration therefore ends SIGNOFF OPEN, and the
other four end SIGNOFF PASS. The datasheet (doc/datasheet.md, section 6)
gives the minimum, typical and maximum of every row from the same run, and
section 12 lists the known behaviour.

Each drawn block passes DRC in the kit's KLayout deck with no error, matches
LVS and meets its own rows on its extracted layout in the same run: lo24_div1
(ratio and swing at 26 GHz), lo24_div2 (ratio and swing of I and Q at
13 GHz), lo24_buffer (pin and clock swing, follower current and div1 ratio at
24.6 GHz with the rated load on the pins) and lo24_driver (ratio, swing and
supply current into the PLL input at 6 GHz). The planted faults are caught
in the same run: follower_leak (the vtune follower's sink switch left on)
raises the power-down current to 695 uA, varactor_coupling (both varactor
coupling capacitors at a quarter of their area) moves the model's lowest
frequency to 27.3 to 29.1 GHz, which fails model_range_low, and tail_resistor (the slave tail resistor of div1 drawn at
half length) fails LVS, which compares the drawn rppd length here.

## 3 Commands

The whole LO runs at the typical corner, and the table of its figures is
printed, with:

    make typical

The tests and the sign-off, as CI runs them, are:

    make check

`make check` netlists the xschem leaf cells into build/, draws the four drawn
blocks with Magic (`make layout`, which writes build/layout/, extracts each
block with `signoff extract` into build/extracted/ and merges its parallel
MOS fingers into build/merged/ with lo24/extraction.py), compiles the
Verilog-A model (`make model`, build/model/lo24.osdi), runs the Python tests,
prints the open list signoff/pending and runs `signoff run` on each
configuration in signoff/.

The other targets are listed below.

| Target | Does | Time on this machine |
|---|---|---|
| make layout-png | redraws the layout pictures in doc/ (PICTURES=cell for one) | not timed |
| make model-cards | runs the model bench at the three corners and writes model/lo24_CORNER.mod | 13.5 minutes with the machine shared |
| make example | netlists and runs xschem/lo24_example.sch, the transistor and the model views side by side | 2.2 minutes, one core |
| make records | the model records of doc/records.md: 1,000 duty-cycled wakes and the full tuning curves at every corner | 7.6 minutes |
| make divider-window | the input window of the extracted first divider stage, doc/divider_window.md | 10.3 minutes on three cores |
| make supply-ramp | the whole LO from a vcc ramp of 10 to 60 ns at every corner, doc/supply_ramp.md, for the rise time of the vcc rating | 34 minutes on eight cores |
| make datasheet RUN=folder | the plots and tables of doc/datasheet.md from a whole sign-off run (default build/signoff/lo24) | seconds |
| make char | fT against collector current of one npn13G2 emitter, from which the latches are sized | not timed |

## 4 Sign-off tool

The project needs `signoff`, the sign-off command installed on the design
machine, next to xschem, ngspice 45, OpenVAF, Magic, KLayout and the IHP
SG13G2 kit under PDK_ROOT. Its last line is the verdict, and only SIGNOFF
PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
open list signoff/pending, which CI prints. The specification's corners and
rows are in signoff/lo24.limits.toml, an unchanged copy of the locked file,
and signoff/lo24.toml adds the cells, benches, own rows and planted faults.
signoff/lo24_div1.toml, lo24_div2.toml, lo24_buffer.toml and
lo24_driver.toml sign off each drawn block on its own (DRC in the kit's
KLayout deck, LVS, extraction, and rows at every corner).

The whole of CI (`bash .ci/run` on a clean clone of commit 3ed16d1, which
calls `make check`) passed on 2026-12-20 in 2346 s of wall time on 8 cores,
and used 16,003 s of user and 124 s of system CPU time, 269 CPU minutes, as
the two figures that .ci/run prints. Two more ngspice runs of the start-up
bench shared the machine for about 8 of those minutes. The sign-off of
signoff/lo24.toml took 2122 s and 255 CPU minutes, its two planted faults
included, and the four drawn blocks 140 s together. CI is therefore over
both of its aims, 30 minutes on 8 cores and 180 CPU minutes. Its CPU time
alone would take about 135 minutes on 2 cores, past the 120 minutes that CI
has there.
doc/notes/ci_time.md gives the CPU time of every bench from that run and the
shortenings that remain.

CI on a clean clone of commit 8bd54dc, which adds the documents, the refitted
model cards and a refactor of the model bench that writes the same decks,
passed on 2026-12-20 with nothing else on the machine in 1985 s of wall time
and 234 CPU minutes (13,916 s user, 108 s system) on 8 cores, with the same
figures and verdicts. The sign-off of signoff/lo24.toml took 1792 s of it.

## 5 Files

| Folder | Contents |
|---|---|
| xschem/ | leaf cells (control, bias, VCO, buffer, latches, driver), the symbol lo24.sym and the example testbench |
| spice/ | divider stages, top cell, tank inductor model, estimated wire loads between blocks |
| layout/ | Magic Tcl scripts of the divider stages, the buffer and the driver, and the GDS fix-up |
| model/ | the Verilog-A model and its fitted cards of the three corners |
| benches/ | ngspice testbenches and their measurement scripts, the rated port circuits (PLL input, LO input, loop filter), the model bench |
| lo24/ | waveform reader, measurements (frequency, ratio, swing, settling, phase, tuning curves) and the finger merge of the extractions |
| tests/ | tests of the measurement code; tests/cases/ holds own inputs, tests/faults/ the planted faults |
| signoff/ | sign-off configurations, locked limits, open list |
| doc/ | datasheet, records, design review table, design notes and pictures |
| scripts/ | device characterisation, the typical run, the records, the supply ramp record and the datasheet plots |
