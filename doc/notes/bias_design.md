# Bias and control cells

## 1 Design

The bench reference iref flows through RA into the diode QG, whose node is
vg. QG and RDG set vg to 0.8 V at tt with a source impedance of about
360 Ohm, and CVG (2.4 pF) absorbs charge steps from the varactors. The iref
pin therefore sits at vg plus 100 uA through RA, which is the base voltage of
an npn13G2 carrying 0.5 mA into 700 Ohm. Q1 copies this node with RA + RDG
in its emitter and sinks 100 uA into the PMOS diode P1. P2 feeds the vbn
master QM, and P3 and P4 feed the divider replicas QR1 and QR2. Only iref
flows in power-down, and it keeps vg and, through the tie of
bias_powerdown_level.md, vbn alive. The VCO tail has a master of its own,
vbt (vco_tail_headroom.md).

The vbn feed carries 0.5 mA plus the base current of about 11 mA of LO
mirrors (beta near 680 at tt), so the contract holds with the whole LO on
vbn. Each milliampere of mirror current removed from vbn raises every mirror
by about 0.3%. There is no feedback loop in the cell.

## 2 Ports

The ports of lo24_bias are listed below in netlist order.

| Port | Direction | Level at tt |
|---|---|---|
| vcc | supply | 2.5 V |
| gnd | ground | 0 V |
| en | input | vcc when running |
| enb | input | complement of en |
| iref | input | 100 uA into the pin, 1.19 V |
| vbn | output | 1.191 V |
| vg | output | 0.800 V |
| vrep1 | output | 1.396 V, 150 uA replica into 20 x R_T1 |
| vrep2 | output | 1.380 V, 75 uA replica into 20 x R_T2 |

The ports of lo24_ctrl are vcc, gnd, enable, band, en, enb and bank. The en
stage is sized for about 3 pF of switch gates.

## 3 Results

The figures below come from the schematic netlists in a scratch testbench.
The mirror check is an npn13G2 Nx=4 with 164.5 Ohm of rppd and four 40u/0.45u
sg13_hv_nmos switches, with 8.4 mA of further mirrors on vbn. Power-down
current excludes iref and is taken from a transient.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| vbn (V) | 1.191 | 1.261 | 1.111 |
| vg (V) | 0.800 | 0.853 | 0.733 |
| vrep1 (V) | 1.396 | 1.488 | 1.288 |
| vrep2 (V) | 1.380 | 1.475 | 1.268 |
| mirror check (mA, 2.0 nominal) | 1.995 | 1.959 | 2.039 |
| bias current from vcc (mA) | 0.83 | 0.82 | 0.84 |
| power-down current, ctrl and bias (nA) | 0.07 | 0.03 | 6 |
| Q1 Vce (V) | 0.95 | 0.58 | 1.33 |

## 4 Special cases

vg follows the Vbe of QG, about -1 mV/K, because a resistive tap on the iref
path would have an impedance of several kOhm. A 0.3 V step through 0.1 pF
into vg peaks at 11 mV and is back within 1 mV after 2.3 ns at tt.

When enable rises, Q1 alone would need about 2 ns to pull the PMOS gate pg
down, and QM would drain vbn in the meantime. CK couples the enb edge into
pg, so the feeds start within 0.2 ns and the mirror check reaches 90% of its
current 0.1 to 0.3 ns after en crosses mid-rail. On the falling edge the kick
lifts pg above vcc until the P1 drain junction clamps it, which is harmless.

In power-down vbn is tied to the iref pin, 71 to 134 mV above its running
value (bias_powerdown_level.md).

In power-down Q1 and QM have their emitter switches open. Their emitters
(and Q1's collector, which MC opens) are tied to their own bases by small
sg13_hv_nmos devices on enb, so neither sees collector-emitter voltage and no
node of the cell is left to junction leakage (bias_powerdown_vce.md,
powerdown_convergence.md). QG runs with self-heating off.
