# Merged extraction of the drawn blocks

## 1 Design

Every whole-LO bench of signoff/lo24.toml simulates the drawn divider stages
and the driver through the `extracted` key of their [[cell]] entries, which
points at build/merged/CELL.spice. That netlist is signoff's own extraction
(`signoff extract signoff/CELL.toml CELL`, written to
build/extracted/CELL.spice) with the parallel fingers of each MOS device
merged into one instance by lo24/extraction.py. Every other line, the
capacitors, resistors, HBTs and floating-node resistors included, is written
back unchanged and in its place. `make layout` rebuilds both netlists
whenever the cell's GDS, its LVS netlist or its configuration changes.

Each cell is extracted with its own configuration, since that is the one its
sign-off judges and the one that names its LVS netlist: build/layout/CELL.spice
for the divider stages (stage and latch) and build/cells/CELL.spice for the
driver and the buffer.

## 2 Merge rule

Fingers are merged when they lie in the same subcircuit and agree in model,
gate, bulk, the pair of drain and source nets, l and every parameter other
than those summed. The merged instance takes the name and place of the first
finger and carries the values below.

| Parameter | Merged value |
|---|---|
| w | sum over the fingers |
| ng | sum over the fingers (1 for a finger without ng) |
| ad, as, pd, ps | sums over the fingers, per terminal |
| l, m and the rest | as the fingers |

Magic names the two diffusions of each finger in the order it meets them, so
half the fingers of a switch come out with drain and source exchanged. The
kit's MOS is symmetric, and such a finger joins its group with ad and as, and
pd and ps, exchanged. A single finger is left exactly as extracted.

The kit's subcircuits (sg13g2_moshv_mod.lib, sg13g2_moslv_mod.lib and their
mismatch variants) pass non-zero ad, as, pd and ps to PSP as given, with no ng
correction, and compute them from w and ng only when as is 0. PSP takes w as
the total width of ng fingers. The mismatch draws of delvto and factuo have a
sigma of the kit's constant over sqrt(m l w) and are made once per instance.
A merged instance with the summed w and ng therefore keeps the mismatch of its
fingers in the mean square, where m copies would share one draw. The agauss
offsets on w and l are absolute (3 nm for sg13_hv_nmos), so a merged device
sees one width offset instead of one per finger, which is negligible at the
widths drawn here.

## 3 Device counts

The table below gives the MOS devices of each netlist, from `make layout` of
2026-12-20 (the buffer from its drawing at commit 28046bd).

| Cell | Fingers extracted | Merged instances |
|---|---|---|
| lo24_div1 | 29 | 8 |
| lo24_div2 | 17 | 8 |
| lo24_driver | 34 | 3 |
| lo24_buffer | 134 | 4 |

## 4 Tests

tests/test_extraction.py runs the merge on hand-written netlists in
tests/cases/extraction/, in the format of signoff's extraction. It checks
that every capacitor line comes through unchanged and in order, that a merged
instance carries the sums of its fingers' w, ng, ad, as, pd and ps with ad and
as taken per terminal, that fingers differing in drain, source, gate, bulk, l
or m stay apart, and that the result does not depend on which finger comes
first. A missing, empty, binary, unterminated or garbled netlist, or a finger
whose width does not parse, stops the command with a message and a non-zero
exit, and no netlist is written.

## 5 Simulation time and waveforms

One chain run (tt, band 0, vtune 1.25 V) and one start-up run (tt, band 0,
vtune 0.5 V) were made with the buffer and the driver as schematics and as
merged extractions, both with the merged divider stages, in a copy of commit
28046bd carrying the driver of driver_design.md (2026-12-20). The two runs of
each pair ran side by side with `signoff sim ... -j 1` on a machine that other
runs kept loaded, and the CPU time is the user plus system time of the whole
command, ngspice and the bench script included.

| Run | Schematic buffer and driver (s) | Merged extraction (s) | signoff's extraction, unmerged (s) |
|---|---|---|---|
| chain | 59.2 | 65.1 | 103.3 |
| startup | 326.1 | 333.3 | not run |

The unmerged chain run was made afterwards on the same machine, with every
drawn block as signoff's extraction. Its waveforms match those of the merged
run within 0.9 mV on vco_p and vco_n and 2.6 mV on the divided outputs over
the whole 6 ns, and its VCO frequency within 10 kHz, so the merge changes
nothing that the benches can see.

The figures of both benches are compared below. The extracted buffer's
wiring loads the tank, so the VCO runs 39 MHz lower and the two runs drift
apart in phase (10 ps at the divided output after 6 ns). Aligned by its
offset of 3.3 ps, the divided output of the chain run differs by at most
40 mV between 1 and 2 ns (7 mV rms).

| Figure | Schematic | Merged |
|---|---|---|
| chain f_vco_ghz | 22.98351 | 22.94439 |
| chain swing_mv (I, Q) | 542.5, 542.4 | 543.9, 543.7 |
| chain iq_phase_deg | 89.35 | 89.34 |
| chain power_mw | 85.516 | 85.509 |
| chain vco_swing_min_mv | 1241.0 | 1237.2 |
| startup settle_ns | 4.382 | 4.567 |
| startup full_swing_mv | 488.3 | 489.3 |
