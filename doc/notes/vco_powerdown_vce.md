# Collector-emitter voltage of the VCO and buffer in power-down

## Failure

With enable low, the tail transistors of lo24_vco (QT, QB) and the sinks of
lo24_buffer (QS_P, QS_N) had their emitter switches open and their emitters
floating about 0.3 V below vbn. The stress bench at fast_hot, 2.75 V and 85 C
gave 1.63 V from collector to emitter on each of them with enable low.

## Cause

The collectors float up to about vcc - 0.3 V, on the core emitters and on the
follower emitters, whose bases stay at vcc. The bases stay on vbn, which is
alive in power-down, so each device holds nearly the whole supply less vbn.

## Fix

An sg13_hv_nmos of 1 um on enb (MZT, MZB in lo24_vco, MZ_P, MZ_N in
lo24_buffer) ties each of these emitters to vbn in power-down, so base and
emitter sit at one potential and BVCES applies. The transient of the stress
bench (whole LO, band 0, vtune 0.5 V, with a 1 TOhm shunt on every node) gives the
values below. With enable high the tie is off (gate at 0 V, source at the
0.35 V degeneration level) and the enabled operating point is unchanged.

| Condition | slow_cold, 2.75 V | fast_hot, 2.75 V |
|---|---|---|
| largest Vce of QT, QB, QS with enable low (V) | 0.99 | 1.44 |
| largest time-averaged Vce of VCO and buffer, enable high (V) | 1.23 (core) | 1.39 (buffer sink) |
| largest lv oxide voltage over both enable edges (V) | 1.08 | 0.90 |

Core transistors and followers see about 0.3 V with enable low. Tying each
emitter to its own collector through an sg13_hv_pmos gave 0 V but held the
base-emitter junction 1.30 V in reverse for the whole sleep time, and a switch
in series with each collector would have put its junction capacitance on the
tail node and on vco_p and vco_n, so neither was used.
