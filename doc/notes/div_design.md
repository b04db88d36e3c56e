# Divider stages

## 1 Design

Each divider stage (lo24_div1, lo24_div2) is a static master-slave
divide-by-2 built from two low-voltage ECL latches, following the latch of
Fig. 9 in "A Low-Voltage SiGe BiCMOS 77-GHz Automotive Radar Chipset"
(Section III-E). The clock pair Q1 and Q2 sits on a tail resistor R_T in place
of a current source, so the stack is one HBT shorter and fits a 2.25 V rail.
The data pair Q3 and Q4 and the latching pair Q5 and Q6 share resistor loads
R_C with R_C I_T = 300 mV. The master and slave loop runs from collector to
base, and the emitter followers Q7 and Q8 sit outside the loop. The slave's
followers drive the next stage. In lo24_div1 the master's followers drive a
dummy equal to the next stage's input. In lo24_div2 they drive the driver of
the quadrature output, so both latches of that stage see a driver input.

The clock enters through cap_cmim coupling capacitors with the bottom plate
on the driven side. Both clock bases are biased from the replica line vrep
through 2 kOhm of rppd each. The replica in lo24_bias carries a fixed current
into a resistor N times R_T, so the tail current is set by the resistor ratio
and tracks the Vbe of the stage over temperature. Every tail and follower
sink returns to gnd through an sg13_hv_nmos switch driven by en.

Q1 to Q6 are npn13G2 with one emitter. Measured with `make char` at tt,
27 C and Vce 1.2 V, fT peaks at 349 GHz at 2.6 mA and is 333 GHz at 1.5 mA
and 347 GHz at 3.0 mA, so every latch device stays on the flat top of the fT
curve in stage 1 and no device carries more than 3 mA.

## 2 Ports

The ports of both latch cells are listed below in netlist order.

| Port | Direction | Function |
|---|---|---|
| vcc | supply | rail |
| gnd | ground | return and substrate |
| en | input | tail and sink switches, high to run |
| enb | input | complement of en, no load in the latch |
| clk_p, clk_n | input | clock pair bases, latch transparent with clk_p high |
| d_p, d_n | input | data pair bases |
| q_p, q_n | output | collectors, 300 mV swing, q_p follows d_p |
| out_p, out_n | output | emitter-follower outputs of q_p and q_n |

The stages use the fixed port order vcc, gnd, en, enb, vrep, in_p, in_n,
out_p, out_n. Both stages are drawn (div_layout.md), so the benches simulate
their extraction and the stage files carry no estimated wire loads.

## 3 Sizes

The device sizes of the two latch cells and the stage parts are given below.
Switch on-resistances are taken at tt and are part of the tail and sink
resistance.

| Item | lo24_latch1 (div1) | lo24_latch2 (div2) |
|---|---|---|
| Q1 to Q8 | npn13G2 Nx=1 | npn13G2 Nx=1 |
| R_C (rppd) | 100 Ohm, w 2 um, l 0.5 um | 200 Ohm, w 1 um, l 0.5 um |
| R_T (rppd) | 181 Ohm, w 2 um, l 1.13 um | 359 Ohm, w 1 um, l 1.12 um |
| tail switch (sg13_hv_nmos) | 80 um / 0.45 um, 21 Ohm | 40 um / 0.45 um, 41 Ohm |
| R_T with switch | 202 Ohm | 400 Ohm |
| follower sink (rppd) | 1.80 kOhm, w 1 um, l 6.7 um | 2.71 kOhm, w 1 um, l 10.2 um |
| sink switch (sg13_hv_nmos) | 10 um / 0.45 um | 5 um / 0.45 um |
| clock coupling (cap_cmim) | 218 fF, 12 x 12 um | 97 fF, 8 x 8 um |
| clock bias (rppd) | 2 kOhm, w 1 um, l 7.5 um | 2 kOhm, w 1 um, l 7.5 um |
| master load | dummy cap_cmim, 20 fF, as the div2 input | Q driver input (qout_p, qout_n) |
| bias pass switch (sg13_hv_pmos) | 40 um / 0.45 um, 4 fingers | 40 um / 0.45 um, 4 fingers |

The div1 followers were first sized for 1 mA on 1.31 kOhm sinks (l 4.8 um),
which section 5 reports. They drive only the clock input of div2 or its
dummy, and the sinks were lengthened to 6.7 um (about 0.76 mA at tt) to bring
the LO under its power target (power_budget.md).

## 4 Replica bias

The tail current follows V_T = V_B - V_BE(Q1), where V_B is the clock base
level. A replica of exactly 20 x R_T gives a V_T well below 0.6 V for three
reasons. The replica runs at a tenth of the current density of the clock
pair, so its Vbe is about 60 mV lower. The bias switch and the 2 kOhm base
resistors drop about 40 mV of base current. Clock rectification then moves the
mean tail current with the drive level. The replica resistors were therefore
set in the clocked testbench of section 5, for 3.0 mA and 1.5 mA mean tails
at tt with a 1.0 V pp clock.

| Replica | Current | Resistor (rppd, w 1 um) | Ratio to R_T with switch |
|---|---|---|---|
| vrep1 | 150 uA | 4.85 kOhm, l 18.5 um | 24 |
| vrep2 | 75 uA | 9.37 kOhm, l 36 um | 23.4 |

The replicas now carry three times these currents, 450 uA through 1.48 kOhm
and 225 uA through 2.87 kOhm, which give the same vrep at tt, so that the
clock-pair base current stays under 5% of the replica current at low beta
(div_bias_replica.md).

## 5 Results

The figures below come from the schematic netlists in a transient testbench
with lo24_bias (replica resistors as in section 4), benches/pll_input.spice
as the load and the inter-block wire loads of the top cell. The clock is a
24.6 GHz differential sine through 25 Ohm per side. The drive figure is
peak-to-peak differential at the source. Swing is peak-to-peak per side at
the slave collectors. Vce is the time average over the clock pair, which
is the largest of any HBT in the stages at fast_hot. The driver is lo24_driver, and the
last row is the smallest differential swing at the PLL input.

| Figure | tt, 2.5 V, 27 C | slow_cold, 2.25 V, -20 C | fast_hot, 2.75 V, 85 C |
|---|---|---|---|
| drive (V pp diff) | 0.5 | 0.3 | 0.5 |
| divides by 4 | yes | yes | yes |
| div1 mean tail (mA) | 2.74 | 2.89 | 2.54 |
| div2 mean tail (mA) | 1.48 | 1.57 | 1.36 |
| div1, div2 follower (mA) | 1.00, 0.49 | 0.81, 0.40 | 1.18, 0.58 |
| div1, div2 swing per side (V) | 0.29, 0.31 | 0.27, 0.32 | 0.27, 0.29 |
| div1, div2 V_T (V) | 0.56, 0.60 | 0.58, 0.61 | 0.52, 0.56 |
| largest clock pair Vce (V) | 1.05 | 0.71 | 1.40 |
| PLL input swing (V pp diff) | 0.72 | 0.76 | 0.67 |

The runs with a 1.0 V pp clock and the 0.25 V pp run below used a
resistor-loaded stand-in for the driver, which does not load the stages. With
a 1.0 V pp clock at tt the mean tails are 2.95 mA and 1.50 mA, the
swing per side is 0.35 V and 0.32 V, and the stage power is 24.7 mW (div1)
and 12.4 mW (div2). The clock pair Vce at fast_hot is 1.36 V in div1 and
1.40 V in div2 with that drive.

The smallest drive that divides at 24.6 GHz at slow_cold is 0.3 V pp
differential. At 0.25 V pp the first stage follows the clock one to one.
With almost no drive the first stage runs free at 31.9 GHz (63.7 GHz
input-equivalent), so 24.6 GHz lies well below its self-oscillation.

The input of div1 is 24 fF per side in parallel with about 1.5 kOhm at
24 GHz and tt. The input of div2 is 20 fF per side at 12 GHz.

## 6 Power-down

With en low the tails and follower sinks open. The latch loads and the data
bases stay at vcc, while vrep collapses because the replica feed stops. The
clock bases would follow vrep down and leave the clock pair with about 2.3 V
across it. To avoid this, a sg13_hv_pmos driven by enb cuts the bias node
from vrep, and a second one driven by en pulls the bias node to vcc. The clock
bases then rise to vcc through the 2 kOhm bias resistors, and every node of
the stack floats within a few hundred millivolts of vcc. The cut also keeps
vcc from reaching gnd through the replica in lo24_bias. Both devices are off
the clock path, so the enabled stage is unchanged.

In a scratch run at fast_hot with stand-in replicas, the two stages drew
3.8 nA from vcc in power-down (operating point), and the largest Vce of any
HBT was 0.41 V.

## 7 Mismatch

Three mismatch samples were run at slow_cold with the kit's mismatch
libraries and a 0.5 V pp drive, outside the sign-off tool. All three divide,
with 0.74 to 0.79 V pp at the PLL input. The yield row itself (30 samples at
each process corner) has not been run yet, and no figure here comes from an
extracted layout, because the stages have not been drawn.
