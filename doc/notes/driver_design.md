# CML output driver

## 1 Design

The driver is an npn13G2 pair (Q_P, Q_N, Nx=2) on a 2 mA mirror tail, with
rppd loads of 146 Ohm to vcc. Its inputs come from the div2 followers through
96 fF of cap_cmim (CC_P, CC_N), and both bases are biased from vb through
2 kOhm. vb is a divider of rppd (RTOP, RBOT) that sits 0.40 V below vcc at
2.5 V and follows the supply. Both resistors are 0.5 um wide, so that each
is drawn as one body (7.4 and 40.1 um long). The pair emitters therefore stay near
vcc - 1.3 V, which leaves the tail enough headroom at 2.25 V and keeps it
under 1.5 V at 2.75 V. The divider draws 100 uA.

The tail QT (Nx=4) copies the bias master with 655 Ohm / 4 of rppd in its
emitter and four 40u/0.45u sg13_hv_nmos switches (MT) on en, and carries
4 x 0.5 mA. Each emitter is an exact copy of the master's, so the tail
follows vbn without a ratio error. Q_P and Q_N carry 1.0 mA per emitter when
switched, which keeps them below the peak-fT current. The loads were raised
from 126 to 146 Ohm when the tail went from 3 to 2 mA, which keeps the swing
at the PLL input near 500 mV pp at fast_hot. An input of 0.2 V pp per side
switches the pair almost fully, so the output swing is set by the tail
current and RL and hardly depends on the div2 swing.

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

The driver's own bench (benches/lo24_driver_stage.spice) drives it with a
6 GHz sine of 0.4 V pp differential through 60 Ohm per side and loads it with
benches/pll_input.spice, with lo24_bias feeding vbn. The table below gives
its figures on the extracted layout, from
`signoff run signoff/lo24_driver.toml --out /tmp/extract/drv -j 2` of
2026-12-20, and on the schematic, from `signoff sim signoff/lo24_driver.toml
driver --corner CORNER --schematic` of the same day. Swing is the smallest
peak-to-peak differential cycle at div_p and div_n.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| driver supply current, extracted (mA) | 2.123 | 2.068 | 2.181 |
| swing, extracted (mV) | 539.7 | 578.0 | 496.7 |
| swing, schematic (mV) | 541.9 | 579.7 | 499.8 |
| tail (V), extracted | 1.279 | 1.014 | 1.557 |
| vb (V), extracted | 2.105 | 1.890 | 2.321 |

In the whole LO at tt (chain bench, band 0, vtune 1.25 V, 2026-12-20, every
drawn block extracted and merged) the divided swing is 543.9 mV pp on I and
543.7 mV pp on Q. With the 3 mA tail and 126 Ohm loads the driver drew
3.12 mA and swung 625.8 mV at fast_hot on the extracted layout.

## 4 Quadrature over mismatch

The I/Q phase over mismatch (row iq_phase_mismatch) depends on both drivers,
since I and Q leave div2 through one each. The table below gives the signed
error, the phase of Q against I less 90 degrees and wrapped to +-180, over 30
samples of the mc_divider bench at tt, -20 C and 2.25 V, with the bench of
commit 28046bd (39 Ohm drive), run on 2026-12-20. Seed 1 ran in the project
tree before and after the change, with the divider stages as signoff's
extraction before and merged after. Seeds 2 and 3 ran in a copy of commit
28046bd in which every divider stage is the merged extraction and only the
driver differs. The figures were computed from each sample's
waveforms with lo24.measure.phase_against_deg.

| Driver | Seed | Mean (deg) | Standard deviation (deg) | Largest distance (deg) |
|---|---|---|---|---|
| 3 mA, 126 Ohm, schematic | 1 | -0.425 | 0.958 | 2.439 |
| 2 mA, 146 Ohm, merged extraction | 1 | -0.646 | 1.209 | 2.811 |
| 3 mA, 126 Ohm, schematic | 2 | -0.314 | 0.715 | 1.752 |
| 2 mA, 126 Ohm, schematic | 2 | -0.339 | 0.654 | 1.624 |
| 2 mA, 146 Ohm, schematic | 2 | -0.349 | 0.665 | 1.670 |
| 2 mA, 146 Ohm, merged extraction | 2 | -0.541 | 0.905 | 2.037 |
| 2 mA, 146 Ohm, schematic | 3 | -0.818 | 0.854 | 2.717 |
| 2 mA, 146 Ohm, merged extraction | 3 | -0.867 | 0.926 | 3.022 |

The three schematic runs of seed 2 draw the same mismatch (their samples
correlate by 0.99), so they compare the designs sample by sample. Going from
3 to 2 mA and 146 Ohm moves each sample by -0.035 degrees on average, with a
standard deviation of 0.099 degrees, so the lower current costs no quadrature.
The extracted driver changes the order of the draws (its samples correlate
with the schematic's by 0.5 to 0.6), so its runs differ from the schematic
runs by a new set of samples as well. Over seeds 2 and 3 the merged
extraction gives -0.70 +- 0.92 degrees and the schematic -0.58 +- 0.79
degrees, a difference that 60 samples do not resolve.

## 5 Special cases

In power-down the pair emitters float up to 0.2 to 0.4 V below vcc, so QT
holds nearly the whole supply less vbn. At fast_hot and 2.75 V this was
1.49 V with QT's base tied to its emitter, where BVCES applies. Without MTIE
the emitter floated 0.3 V below vbn and QT saw 1.65 V. With vbn tied to the
iref pin in power-down (bias_powerdown_level.md) the stress bench reads
1.375 V on QT at fast_hot (CI run of 2026-12-20). These runs were made with
the 3 mA tail, and the power-down levels are set by vbn and vcc, not by the
tail's size.

## 6 PLL input model

The first version of benches/pll_input.spice had 1 kOhm loads straight to
vcc. Driven by this stage, its pair swung 1.1 V pp per side and the conducting
device reached 0.39 V of forward base-collector bias at tt, which a real PLL
input would not do. The loads are now 400 Ohm each below a shared 400 Ohm
resistor. The model now swings about 0.5 V pp per side and stays out of
saturation.
Its Vce at rest is 1.03 to 1.25 V over all three corners at 2.25, 2.5 and
2.75 V, and its tail carries 1.03 mA at tt.
