# lo24 24 GHz local oscillator, datasheet

## 1 Description

lo24 is the local-oscillator source of a duty-cycled 24 GHz Doppler radar for
vital signs, in IHP SG13G2 on one 2.5 V rail. A cross-coupled npn13G2 LC VCO
with two switched tuning ranges drives an emitter-follower buffer. The buffer
delivers the differential VCO output and clocks two static divide-by-2
stages. Each stage is a master-slave pair of low-voltage ECL latches whose
tail current sources are replaced by bias resistors, with HBTs at peak-fT
current density, emitter-follower outputs and 300 mV of swing. Two CML
drivers deliver the VCO frequency over four to the PLL input stages, I from
the second stage's slave and Q, a quarter of a divided cycle ahead, from its
master. Enable and band are static levels that switch sg13_hv devices, so the
LO can wake and sleep many times a second, and it starts within 40 ns of
enable.

The tank inductor is a lumped model of 250 pH (differential) with Q of 15 at
24.125 GHz, since the PDK has no inductor model. The varactors are
inversion-mode sg13_lv nmos devices, AC-coupled to the tank through cap_cmim,
with their sources and drains on a node that follows vtune. A cap_cmim bank
switched by the band bit selects the lower or the upper range. Bias comes
from an external 100 uA reference through degenerated npn13G2 mirrors, and
each divider stage sets its tail current from a replica of its own Vbe and
resistor ratio.

Both divider stages, the buffer and the driver are drawn in Magic, signed
off on their own extracted layout, and simulated as extracted layout in
every whole-LO bench, with the parallel fingers of each MOS device merged.
The VCO, the bias and the control logic are schematics, with estimated wire
loads between the blocks. The buffer has one follower pair for the output
pins and one for the first divider, so the divider's drive does not depend
on the load on vco_p and vco_n.

## 2 Block diagram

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

## 3 Ports

The ports of the top cell lo24 are listed below, in the order of the
subcircuit, the symbol xschem/lo24.sym and the model.

| Port | Direction | Level | Function |
|---|---|---|---|
| vcc | supply | 2.25 to 2.75 V | single rail |
| gnd | ground | 0 V | return and substrate |
| vtune | input | 0.5 to 2.0 V | tuning voltage, one sg13_hv gate |
| band | input | 0 or vcc | 0 selects the lower range (bank switched in), 1 the upper |
| enable | input | 0 or vcc | 1 runs the LO, 0 powers it down |
| iref | input | 100 uA into the pin | reference current, flows in power-down too |
| vco_p, vco_n | output | about 1.1 V pp differential | buffered VCO signal |
| div_p, div_n | output | at least 0.3 V pp differential | VCO frequency over four (I), into the PLL input stage |
| divq_p, divq_n | output | at least 0.3 V pp differential | VCO frequency over four (Q), a quarter cycle ahead of I |

Each port is rated with the circuit that the radar chip puts there, and
every bench that reaches a port drives or loads it so. The rated loads and
sources are listed below.

| Port | Rated load or source | Bench model |
|---|---|---|
| vco_p, vco_n | LO input of the transmit and receive chain: an npn13G2 pair of two emitters a device, AC-coupled through 150 fF of cap_cmim and biased as the PLL input stage, with 30 fF of wire a side | benches/lo_input.spice |
| div_p, div_n, divq_p, divq_n | PLL input stage: an npn13G2 pair of one emitter a device, AC-coupled through 150 fF, with 20 fF of wire a side | benches/pll_input.spice |
| vtune | PLL loop filter with the charge pump holding: 2 pF from the pin to gnd, and 2 kOhm in series with 20 pF, held at the tuning voltage through 1 MOhm | benches/loop_filter.spice |
| iref | 100 uA with 10 MOhm of output resistance, present in power-down | in each deck |
| enable, band | 0 or vcc through 1 kOhm | in each deck |

## 4 Absolute maximum ratings

The ratings below are the levels at which the device stress was simulated.
No level beyond them was simulated.

| Parameter | Rating | Basis |
|---|---|---|
| vcc | 2.75 V | No HBT sees more than 1.5 V DC collector-emitter and no sg13_lv oxide more than 1.3 V peak, enabled or in power-down (rows hbt_vce and lv_oxide, every corner, vtune 0.5 and 2.0 V). vcc must rise from 0 V in 30 ns or more, with the reference current rising with it. A faster ramp can fail lv_oxide, because the varactor coupling capacitors lift the varactor gates above their bias while the rail rises, and the tank starts before the ramp ends with its swing overshooting. A 25 ns ramp reads 1.313 V at slow_cold (doc/supply_ramp.md, `make supply-ramp` on commit a79941c, 2026-12-21, band 0, vtune 2.0 V, schematic with the drawn blocks extracted). |
| vtune | 2.4 V | The varactor node follows vtune about 0.85 V below it. The stress bench at 2.75 V and vtune 2.4 V, both bands and every corner (signoff sim on commit 3ed16d1, 2026-12-20, merged extraction of the drawn blocks), read at most 1.452 V Vce and 1.100 V of oxide voltage. |
| enable, band | 0 to vcc | They drive sg13_hv gates only. |
| iref | 110 uA | The buffer followers keep at least 0.3 mA with iref 10% high (row buffer_current). |

## 5 Operating conditions

The LO is specified over the conditions below. The corners pair slow devices
with the low supply and cold, and fast devices with the high supply and hot.

| Corner | Process | Resistors, capacitors, HBTs | vcc | Temperature |
|---|---|---|---|---|
| tt | tt | typical | 2.50 V | 27 C |
| slow_cold | ss | wcs | 2.25 V | -20 C |
| fast_hot | ff | bcs | 2.75 V | 85 C |

The tuning rows also run every corner at -20 and 85 C. Frequency rises with
temperature in every tune run, so the lowest frequency of a corner comes at
-20 C and the highest at 85 C. The ports carry the rated loads of section 3.

## 6 Electrical characteristics

The table below gives every row of the sign-off against its limit, with the
minimum, typical and maximum over the corners and conditions that the row
runs. It is generated by `make datasheet` from the run named in its first
line. A source of "schematic" means that the VCO, bias and control were
schematics, with the cells in brackets simulated as extracted layout with
their MOS fingers merged. The model rows compare the Verilog-A model with the
model bench's own transistor runs.

The row band_change_settle is timed at the first of 32 tank cycles whose
mean frequency lies within 0.1% of the final one, with every later mean of
32 cycles within it too. Those 32 cycles last about 1.3 ns, so the last of
them settles up to 1.3 ns after the figure, and a single cycle may still lie
outside 0.1% while the mean holds.

<!-- characteristics table: generated by scripts/datasheet.py, do not edit -->

Generated from the sign-off run of CI on a clean clone of commit 3ed16d1 (bash .ci/run) of 2026-12-20.

| Row | Limit | Min | Typ | Max | Unit | Typ at | Source |
|---|---|---|---|---|---|---|---|
| coverage_low | at most 23.9 | 22.1665 | 22.6876 | 23.1423 | GHz | tt, 85 C | schematic (lo24_buffer, lo24_div1 extracted) |
| coverage_high | at least 24.35 | 24.6681 | 24.9484 | 25.4416 | GHz | tt, -20 C | schematic (lo24_buffer, lo24_div1 extracted) |
| band_overlap | at least 0 | 132.2 | 226.9 | 338.8 | MHz | tt, 85 C | schematic (lo24_buffer, lo24_div1 extracted) |
| function_typical | 3.99 to 4.01 | 3.99999 | 3.99999 | 4.0 |  | tt, band 0, vtune 1.25 V | schematic (lo24_buffer, lo24_div1, lo24_div2, lo24_driver extracted) |
| divide_ratio | 3.99 to 4.01 | 3.99999 | 3.99999 | 4.00001 |  | tt, band 0, vtune 1.25 V | schematic (lo24_buffer, lo24_div1, lo24_div2, lo24_driver extracted) |
| divided_swing | at least 300 | 496.7 | 529.9 | 561.7 | mV | tt, band 1, vtune 1.25 V | schematic (lo24_buffer, lo24_div1, lo24_div2, lo24_driver extracted) |
| startup | at most 40 | 2.639 | 4.165 | 6.643 | ns | tt, band 0, vtune 2.0 V | schematic (lo24_buffer, lo24_div1, lo24_div2, lo24_driver extracted) |
| divider_yield | at least 0.966 | 1.0 | 1.0 | 1.0 |  | tt, -20 C, 2.25 V, mean of 30 samples | schematic (lo24_div1, lo24_div2, lo24_driver extracted) |
| hbt_vce | at most 1.5 | 1.3188 | 1.3821 | 1.4522 | V | tt, band 1, 2.75 V, vtune 2.0 V | schematic (lo24_buffer, lo24_div1, lo24_div2, lo24_driver extracted) |
| lv_oxide | at most 1.3 | 0.9217 | 1.0505 | 1.1002 | V | tt, band 0, 2.75 V, vtune 2.0 V | schematic (lo24_buffer, lo24_div1, lo24_div2, lo24_driver extracted) |
| power | at most 95 | 88.438 | 89.895 | 89.895 | mW | tt, band 0, vtune 1.25 V | schematic (lo24_buffer, lo24_div1, lo24_div2, lo24_driver extracted) |
| powerdown_current | at most 5 | 1.76749 | - | 1.76749 | uA | not run at tt | schematic (lo24_buffer, lo24_div1, lo24_div2, lo24_driver extracted) |
| model_agreement | at most 0.5 | 0.0701 | 0.0709 | 0.0718 | % | tt | model, against schematic transistors (lo24_buffer, lo24_div1, lo24_div2, lo24_driver extracted) |
| phase_noise (stretch) | at most -97 | -95.52 | -95.52 | -95.52 | dBc/Hz | tt | schematic (lo24_buffer, lo24_div1, lo24_div2, lo24_driver extracted) |
| band_change_settle (own) | at most 40 | 3.579 | 3.595 | 3.674 | ns | tt | schematic (lo24_buffer, lo24_div1 extracted) |
| bank_node_low (own) | at least -0.3 | -0.094 | -0.0706 | -0.0343 | V | tt | schematic (lo24_buffer, lo24_div1 extracted) |
| wake_bias_shift (own) | at most 10 | 1.004 | 1.586 | 3.724 | mV | tt | schematic (lo24_buffer, lo24_div1, lo24_div2, lo24_driver extracted) |
| wake_tune_shift (own) | at most 2 | 0.112 | 0.145 | 0.39 | mV | tt, band 0, vtune 1.25 V | schematic (lo24_buffer, lo24_div1, lo24_div2, lo24_driver extracted) |
| startup_mid (own) | at most 40 | 2.803 | 4.302 | 6.615 | ns | tt, band 1, vtune 1.25 V | schematic (lo24_buffer, lo24_div1, lo24_div2, lo24_driver extracted) |
| tail_headroom (own) | at least 0 | 0.078 | 0.305 | 0.6141 | V | tt, -20 C | schematic (lo24_buffer, lo24_div1 extracted) |
| buffer_current (own) | at least 0.3 | 0.4198 | 0.4763 | 0.5951 | mA | tt, iref 90 uA, 85 C | schematic (lo24_buffer, lo24_div1 extracted) |
| power_tuning (own) | at most 92 | 87.819 | 89.895 | 90.951 | mW | tt, band 0, vtune 1.25 V | schematic (lo24_buffer, lo24_div1, lo24_div2, lo24_driver extracted) |
| iq_phase_error (own) | at most 3 | 0.24 | 0.28 | 0.35 | deg | tt, band 1, vtune 1.25 V | schematic (lo24_buffer, lo24_div1, lo24_div2, lo24_driver extracted) |
| iq_phase_mismatch (own) | -3 to 3 | -6.060073875480668 | -4.383340787448678 | 6.343140542147334 | deg | tt, -20 C, 2.25 V, 3sigma of 30 samples | schematic (lo24_div1, lo24_div2, lo24_driver extracted) |
| quadrature_swing (own) | at least 300 | 496.9 | 530.0 | 561.7 | mV | tt, band 1, vtune 1.25 V | schematic (lo24_buffer, lo24_div1, lo24_div2, lo24_driver extracted) |
| model_range_low (own) | at most 23.9 | 22.1712 | 22.6155 | 23.1465 | GHz | tt | model, against schematic transistors (lo24_buffer, lo24_div1, lo24_div2, lo24_driver extracted) |
| model_range_high (own) | at least 24.35 | 24.6809 | 25.029 | 25.4551 | GHz | tt | model, against schematic transistors (lo24_buffer, lo24_div1, lo24_div2, lo24_driver extracted) |

<!-- end of characteristics table -->

## 7 Typical curves

### 7.1 Tuning curves

The tuning curves of both ranges at the three corners are shown below. The
markers are the model bench's transistor runs at 13 points a range, and the
lines are the fitted Verilog-A model at the same points. The shaded band is
the specified coverage of 23.90 to 24.35 GHz.

![Tuning curves](ds_tuning.png)

### 7.2 Divided output

The divided outputs I and Q at the PLL input stages at tt, band 1 and vtune
1.25 V are shown below, with the VCO output above them.

![Divided output](ds_divided.png)

### 7.3 Start-up

The start-up waveform at tt, band 1 and vtune 1.25 V is shown below, from a
1 mV differential imbalance on the tank at the enable edge.

![Start-up](ds_startup.png)

### 7.4 Divider yield

The divider yield at 2.25 V and -20 C, driven at 24.6 GHz through the
buffer's output impedance with its smallest swing, is shown below for 30
fixed-seed process and mismatch samples at each process corner.

![Divider yield](ds_yield.png)

### 7.5 Phase noise

The phase noise at 1 MHz offset and 24.125 GHz is a Leeson estimate from
.noise and the tank Q of 15, since ngspice has no periodic noise analysis and
its devices are silent in a transient. The tank part uses the noise factor
that .noise refers to the tank, and the FM part the low-frequency noise at the
varactor terminals with a noiseless tuning source. Their parts are shown
below.

![Phase noise](ds_phasenoise.png)

## 8 Power-down

With enable low, every mirror leg, replica feed, latch tail and follower sink
is opened by an sg13_hv switch. The one static path that remains is a
1 MOhm keeper from the varactor node to ground, which holds the vtune
follower a subthreshold Vth below vtune, so that its channel stays nearly
empty and a wake returns almost no charge to the PLL's loop filter. The
powerdown bench of the run named in section 6 reads 1.77 uA at fast_hot,
85 C and vtune 2.0 V, against the limit of 5 uA, the keeper included. In
power-down the largest HBT collector-emitter voltage at 2.75 V is 1.378 V,
and with the LO enabled it is 1.452 V (the sink of the buffer's div1 pair at
fast_hot), both from the stress bench of that run.

The reference current still flows into iref in power-down and is excluded
from the power-down current. The same powerdown run reads 100.2 uA from the
reference's own supply at 2.75 V, 275 uW, which is 250 uW at 2.5 V. At a duty
cycle under 0.3% that is more than the running LO averages.

At enable the supply current peaks before the tails settle. The start-up
bench of the run named in section 6 reads a peak of 57.1 mA against
35.7 mA running at tt, band 0 and vtune 0.5 V, and the supply must deliver
that peak within the first nanosecond after enable.

The model's supply current is i_run with enable high and i_sleep with it low
(section 10.2). A wake from a long sleep reaches full swing within the
start-up times of section 6, and a wake after a sleep as short as 20 ns
takes longer. The bias line vbn one and four nanoseconds after a wake that
follows 200 ns of sleep stands within 3.8 mV of a wake from a long sleep
(row wake_bias_shift). On the rated loop filter a wake moves the held vtune
node by at most 0.39 mV at 40 ns after enable (row wake_tune_shift),
about 9 fC.

## 9 Divider input window

The extracted first divider stage was swept over input frequency (2 to
50 GHz) and differential drive swing (0.1 to 1.0 V pp) at every corner by
`make divider-window`, driven through 39 Ohm and loaded by the extracted
second stage. The record was made on the first buffer, whose one follower
pair drove the pins and the stage together, and on the stage with 1 mA
followers. It was not run again on the buffer's div1 pair, which drives the
stage through about 320 Ohm with at least 532 mV pp (lo24_buffer
configuration, row buffer_clock_swing), nor on the 0.75 mA followers. A point counts where the stage divides by two against its
source with at least 400 mV of output swing. doc/divider_window.md holds the
grid of the run.

![Divider input window](ds_divider_window.png)

With the buffer's smallest swing of about 1.0 V pp the stage divides from
5 GHz to at least 50 GHz at every corner, which holds the VCO range of 22.4
to 25.8 GHz with a wide margin on both sides. With 0.4 V pp it divides from
11 GHz (14 GHz at fast_hot) up, and with 0.2 V pp only near its own
free-running rate, at 44 to 50 GHz at tt and slow_cold. Note that a static
divider driven by a slow sine below its window runs free rather than stop,
which section 12 describes.

## 10 Behavioural model

### 10.1 Equations

model/lo24.va is a continuous-time Verilog-A model with the ports of the top
cell, compiled by OpenVAF (`make model` writes build/model/lo24.osdi). The
tank frequency is

    f = (1 + df_wake exp(-(t_awake - t_start) / t_wake)) / (2 pi sqrt(l_tank C))
    C = c_min + c_var (1 - tanh((vtune - v_mid) / v_width)) / 2

with a separate c_min, c_var, v_mid and v_width for each range, blended by
band through a smooth threshold at vcc/2. The offset term is held at df_wake
before t_start. The phase in cycles is a node state that integrates f while
enable is high and returns to zero while it is low. The VCO outputs are
vco_cm plus and minus a quarter of vco_pp times the cosine of the phase. The
divided outputs are smoothed square waves of a quarter of the phase, I from
its sine and Q from its cosine, so Q leads I by 90 degrees. All outputs are
scaled by an envelope that rises through half amplitude t_start after
enable, with the width t_rise. The supply current switches between i_sleep
and i_run with enable, and the outputs have the source resistances r_vco and
r_div. The vtune pin is a capacitance of c_pin_run with enable high and
c_pin_sleep with it low, and a wake at v_wake returns the charge q_wake to
the pin, scaled by vtune over v_wake. The model has no events, so it runs in
any transient.

### 10.2 Parameters and cards

The model bench (benches/model.py) fits the parameters at each corner from
its own transistor runs: the VCO with its bias, buffer and the extracted
first divider stage as load, at 13 vtune points from 0.5 to 2.0 V in each
range, and one wake-up of the whole LO from power-down. The tank law is
fitted on every other point, and the compiled model is simulated at all 13,
so six points of each range check the fit. `make model-cards` writes the
cards of the three corners to model/lo24_tt.mod, model/lo24_slow_cold.mod and
model/lo24_fast_hot.mod. The fitted parameters of each corner are listed
below. Band 0 is the lower range. The vtune pin capacitance is measured
through the rated loop filter at 1 MHz, awake at every transistor point and
asleep at the wake-up's operating point, and the charge per wake is taken
from the wake-up run. The pin resistances r_vco (39 Ohm) and r_div (100 Ohm,
the driver's load) are set, not fitted.

<!-- model parameters: generated by scripts/datasheet.py, do not edit -->

Generated from the model bench of the sign-off run of CI on a clean clone of commit 3ed16d1 (bash .ci/run) of 2026-12-20.

| Parameter | Unit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| l_tank | pH | 250 | 250 | 250 |
| c_min_0 | fF | 177.7 | 184.7 | 170.1 |
| c_var_0 | fF | 20.45 | 21.49 | 19.08 |
| v_mid_0 | V | 1.398 | 1.423 | 1.365 |
| v_width_0 | V | 0.2941 | 0.2608 | 0.3289 |
| c_min_1 | fF | 161.5 | 166.1 | 156.1 |
| c_var_1 | fF | 20.34 | 21.53 | 18.98 |
| v_mid_1 | V | 1.401 | 1.426 | 1.37 |
| v_width_1 | V | 0.2775 | 0.2551 | 0.3092 |
| t_start | ns | 3.596 | 5.515 | 2.649 |
| t_rise | ns | 0.6116 | 0.5601 | 0.5084 |
| df_wake | ppm | -1611 | -2336 | -1107 |
| t_wake | ns | 1.222 | 0.7332 | 0.638 |
| vco_cm | V | 1.566 | 1.259 | 1.882 |
| vco_pp | V | 1.327 | 1.197 | 1.462 |
| div_cm | V | 2.36 | 2.104 | 2.617 |
| div_pp | V | 0.5289 | 0.5522 | 0.4978 |
| i_run | mA | 35.83 | 33.48 | 38.41 |
| i_sleep | nA | 542.4 | 345.2 | 944.9 |
| r_iref | kOhm | 12.89 | 13.87 | 11.78 |
| c_pin_run | fF | 152 | 146.8 | 158.7 |
| c_pin_sleep | fF | 156.9 | 153.9 | 160.4 |
| q_wake | fC | -3.165 | -2.45 | -4.942 |
| v_wake | V | 1.25 | 1.25 | 1.25 |

<!-- end of model parameters -->

### 10.3 Agreement and records

The model bench compares the compiled model with its transistor runs at all
13 points of each range. The largest error over both ranges is given by the
row model_agreement in section 6, against the limit of 0.5%, and the largest
error at the points that were not fitted is printed beside it
(error_unfitted_pct). The model's range ends are held to the specified band
by the rows model_range_low and model_range_high, so a planted fault that
draws the varactor coupling capacitors at a quarter of their area (the fault
varactor_coupling) is caught by its model figures. In the fault run of the
sign-off named in section 6, c_var of band 0 fell from 20.5 to 4.6 fF at tt
(21.5 to 5.2 fF at slow_cold, 19.1 to 4.0 fF at fast_hot), and the model's
lowest frequency rose to 27.3 to 29.1 GHz, which fails model_range_low at
every corner.

doc/records.md holds two records that run the model for longer than a
sign-off run allows (`make records`). They were made with the cards of the
design before the rated loads, the split buffer and the vtune pin terms, and
were not run again with the present cards. The duty-cycled record wakes the model
1,000 times with sleeps drawn from a fixed seed between 20 ns and 5 us, and
reads the frequency error 40 ns after each wake. The model's wake-up offset
has decayed long before then, and its states return to zero in every sleep,
so the error stays at the simulator's floor at every corner. Note that the
model has no bias state that remembers the length of a sleep, so the record
cannot show such an effect. The transistor row wake_bias_shift bounds it
after 200 ns of sleep, and a wake after a shorter sleep takes longer
(section 8). The second record draws the model's tuning curves at 121
points a range and every corner against the 13 transistor points, with
Kvco from lo24/tuning.py.

![Tuning curves and Kvco of the model](record_curves.png)

### 10.4 Use in a PLL design

The symbol xschem/lo24.sym netlists the transistor top cell by default, and
the model with the instance attribute view=model. The example testbench
xschem/lo24_example.sch runs one of each side by side, each with its own PLL
input models on I and Q (`make example`). It loads the typical card
model/lo24_tt.mod and the compiled model build/model/lo24.osdi. In the run of
`make example` on 2026-12-20, 20 ns at band 0 and vtune 1.25 V, the
transistor view (with the schematic divider stages) divided 23.179 GHz and
the model 23.182 GHz, with Q 90.0 degrees ahead of I in both. That run used
the first buffer and driver and ideal vtune drive, and was not repeated with
the rated loads. The transistor
view uses the trapezoidal rule at 0.5 ps, as the model bench does, because
Gear integration at 1 ps reads the tank about 0.7% low.

## 11 Layout

The four drawn blocks are shown below. Each passes DRC in the kit's KLayout
deck with no error, matches LVS, and is signed off on its own with rows on its
extracted layout.

| Block | Size | Configuration |
|---|---|---|
| lo24_div1 | 68.0 x 84.1 um | signoff/lo24_div1.toml |
| lo24_div2 | 68.0 x 84.1 um | signoff/lo24_div2.toml |
| lo24_buffer | 87.1 x 36.5 um | signoff/lo24_buffer.toml |
| lo24_driver | 63.1 x 51.1 um | signoff/lo24_driver.toml |

![lo24_div1](lo24_div1_layout.png)
![lo24_div2](lo24_div2_layout.png)
![lo24_buffer](lo24_buffer_layout.png)
![lo24_driver](lo24_driver_layout.png)

## 12 Known behaviour

For about 2 ns after enable, before the VCO has grown, the divider chain runs
free at about three times its output frequency into the PLL input. With too
little drive the chain also runs free with full swing, so a weak VCO shows as
a wrong divided frequency rather than a missing one. The PLL should ignore
the divided output for the first few nanoseconds after enable. The model
does not show this, since its divided outputs grow with the VCO envelope.

The I/Q phase error is 0.24 to 0.35 degrees over the corners without
mismatch. Over the 30 mismatch samples of each corner, the mean of the
signed error and three standard deviations reach -4.38 to +4.38 degrees at
tt, -6.06 to +6.34 degrees at slow_cold and -3.24 to +3.11 degrees at
fast_hot, so the row iq_phase_mismatch (3 degrees) is not met and stands in
signoff/pending. One sample of slow_cold reads +8.18 degrees. The error grows
by about 0.35 degrees for each femtofarad of extra load on one side of the Q
path between div2 and its driver, so the top level must route Q as it routes
I, within about 5 fF a side. The Q ports of the drawn div2 are the mirror
image of its I ports.

The start-up runs with +1 mV and -1 mV on the tank come out 165 to 179
degrees apart in band 0 at every corner, but 115 to 145 degrees apart in
band 1 at tt, 134 to 140 degrees at fast_hot and 87 to 108 degrees at
slow_cold, where the enable transient outweighs the decayed seed. The
wake-up time is not affected.

At fast_hot and 2.75 V the LO draws 103 to 107 mW, which the specification
does not bound (it bounds power at tt only). The core's base-collector
junctions reach 0.44 V of forward bias at slow_cold, -20 C with iref 10%
high.

All figures in this section come from the run named in section 6, except the
I/Q route sensitivity, which comes from chain runs with 8 fF added to the Q
nets at tt and slow_cold on 2026-12-20, before the drivers and the buffer
were changed.

The phase-noise estimate reads -95.52 dBc/Hz, 1.5 dB short of the stretch
limit of -97 dBc/Hz. The rated loads pull the tank down, so 24.125 GHz sits
higher on the tuning curve of band 1, where Kvco and with it the FM part of
the estimate are larger.
