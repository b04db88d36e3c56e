# CML output driver

## 1 Design

The driver is an npn13G2 pair (Q_P, Q_N, Nx=2) on a 3 mA mirror tail, with
rppd loads of 126 Ohm to vcc. Its inputs come from the div2 followers through
96 fF of cap_cmim (CC_P, CC_N), and both bases are biased from vb through
2 kOhm. vb is a divider of rppd (RTOP, RBOT) that sits 0.40 V below vcc at
2.5 V and follows the supply. The pair emitters therefore stay near
vcc - 1.3 V, which leaves the tail enough headroom at 2.25 V and keeps it
under 1.5 V at 2.75 V. The divider draws 100 uA.

The tail QT (Nx=6) copies the bias master with 655 Ohm / 6 of rppd in its
emitter and six 40u/0.45u sg13_hv_nmos switches (MT) on en, and carries
6 x 0.5 mA. Q_P and Q_N carry 1.5 mA per emitter when switched, which keeps
them below the peak-fT current. An input of 0.2 V pp per side switches
the pair almost fully, so the output swing is set by the tail current and RL
and hardly depends on the div2 swing.

With enable low, MB opens the divider and vb rises to vcc with no current.
The pair then has base and collector at vcc. MT opens the tail, and MTIE ties
the tail emitter to vbn, which holds QT with its base at its emitter
potential.

## 2 Ports

The ports of lo24_driver are listed below in netlist order.

| Port | Direction | Level at tt |
|---|---|---|
| vcc | supply | 2.5 V |
| gnd | ground | 0 V |
| en | input | vcc when running |
| enb | input | complement of en |
| vbn | input | 1.19 V from lo24_bias |
| in_p, in_n | input | div2 follower outputs, AC-coupled inside |
| out_p, out_n | output | load collectors, 2.3 V mean, into the PLL input |

Each input presents about 23 fF in parallel with 2.5 kOhm at 6 GHz (21 fF at
fast_hot, 24 fF at slow_cold).

## 3 Results

The figures below come from the schematic netlist with lo24_bias feeding
vbn, loaded by benches/pll_input.spice. The input is a 6 GHz square wave of
0.3 V pp per side through 50 Ohm with 20 ps edges, and the floor case uses
0.2 V pp per side. For the third swing row, lo24_div2 is driven with a
12 GHz sine of 0.3 V pp per side through 50 Ohm and feeds the driver. Swing
is the smallest peak-to-peak differential cycle at div_p and div_n.
Vce is the time average with the LO running. Power-down current is the
driver's own supply current from a 20 ns transient with enable low.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| tail current (mA) | 3.03 | 2.97 | 3.10 |
| driver supply current (mA) | 3.12 | 3.05 | 3.22 |
| driver power (mW) | 7.8 | 6.9 | 8.8 |
| vb (V) | 2.097 | 1.881 | 2.316 |
| swing, 0.3 V pp input (V) | 0.714 | 0.756 | 0.670 |
| swing, 0.2 V pp input (V) | 0.692 | 0.735 | 0.645 |
| swing behind lo24_div2 at 12 GHz (V) | 0.709 | 0.760 | 0.662 |
| Vce of pair (V) | 1.02 | 1.02 | 1.00 |
| Vce of tail (V) | 0.94 | 0.65 | 1.24 |
| Vce of pair at 2.75 V (V) | 1.05 | 1.10 | 1.00 |
| Vce of tail at 2.75 V (V) | 1.15 | 1.06 | 1.24 |
| QT Vce in power-down at 2.75 V (V) | 1.26 | 1.05 | 1.49 |
| power-down current (nA) | not run | not run | 0.06 |

After the enable edge the swing reaches 90% of its final value within
0.7 ns. The last few percent follow vb, which settles from vcc within about
5 ns.

## 4 Special cases

In power-down the pair emitters float up to 0.2 to 0.4 V below vcc, so QT
holds nearly the whole supply less vbn. At fast_hot and 2.75 V this was
1.49 V with QT's base tied to its emitter, where BVCES applies. Without MTIE
the emitter floated 0.3 V below vbn and QT saw 1.65 V. With vbn tied to the
iref pin in power-down (bias_powerdown_level.md) the stress bench reads
1.375 V on QT at fast_hot (CI run of 2026-12-20).

## 5 PLL input model

The first version of benches/pll_input.spice had 1 kOhm loads straight to
vcc. Driven by this stage, its pair swung 1.1 V pp per side and the conducting
device reached 0.39 V of forward base-collector bias at tt, which a real PLL
input would not do. The loads are now 400 Ohm each below a shared 400 Ohm
resistor. The model now swings about 0.5 V pp per side and stays out of
saturation.
Its Vce at rest is 1.03 to 1.25 V over all three corners at 2.25, 2.5 and
2.75 V, and its tail carries 1.03 mA at tt.
