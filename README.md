# lo24: 24 GHz LO for a Doppler vital-sign radar

lo24 is the local-oscillator source of a duty-cycled 24 GHz Doppler radar in
a wearable chest patch, in IHP SG13G2 on one 2.5 V rail. A cross-coupled
npn13G2 LC VCO with two switched tuning ranges drives an emitter-follower
buffer, which feeds the differential VCO output and two static divide-by-2
stages. The stages are low-voltage ECL latches whose tail current sources are
replaced by bias resistors, with HBTs at peak-fT current density,
emitter-follower outputs and 300 mV swing. A CML driver delivers the VCO
frequency over four to the PLL. Enable and band are static levels that drive
sg13_hv switches, so the LO wakes and sleeps many times a second.

## 1 Block diagram

```
  vtune   band                              vco_p, vco_n
    |      |                                     ^
 +--v------v---+    +-----------+                |
 | lo24_vco    |--->| lo24_     |----------------+
 | tank + core |    | buffer    |----+
 +------^------+    +-----------+    |  24 GHz, AC-coupled
        |                       +----v------+   +-----------+   +-------------+
 +------+------+  vbn, vg,      | lo24_div1 |-->| lo24_div2 |-->| lo24_driver |--> div_p, div_n
 | lo24_bias   |--------------->| /2        |   | /2        |   | CML         |    to the PLL
 | lo24_ctrl   |  vrep1, vrep2  +-----------+   +-----------+   +-------------+
 +--^------^---+
    |      |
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
| div_p, div_n | output | at least 0.3 V pp differential | VCO frequency over four, into the PLL input stage |

## 2 Results

RESULTS_TABLE

## 3 Commands

The whole LO runs at the typical corner, and the table of its figures is
printed, with:

    make typical

The tests and the sign-off, as CI runs them, are:

    make check

`make check` netlists the xschem leaf cells into build/, runs the Python
tests, prints the open list signoff/pending and runs `signoff run` on each
configuration in signoff/. `make char` prints fT against collector current
of one npn13G2 emitter, from which the latches are sized.

## 4 Sign-off tool

The project needs `signoff`, the sign-off command installed on the design
machine, next to xschem, ngspice 45 and the IHP SG13G2 kit under PDK_ROOT.
Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed is on the open list
signoff/pending, which CI prints. The specification's corners and rows are
in signoff/lo24.limits.toml, an unchanged copy of the locked file, and
signoff/lo24.toml adds the cells and benches.

CI_TIME

## 5 Files

| Folder | Contents |
|---|---|
| xschem/ | leaf cells (control, bias, VCO, buffer, latches, driver) |
| spice/ | divider stages, top cell, tank inductor model, estimated wire loads |
| benches/ | ngspice testbenches and their measurement scripts, PLL input model |
| lo24/ | waveform reader and measurements (frequency, ratio, swing, settling) |
| tests/ | tests of the measurement code; tests/cases/ holds own inputs |
| signoff/ | sign-off configuration, locked limits, open list |
| doc/ | design review table and design notes |
| scripts/ | device characterisation and the typical run |
