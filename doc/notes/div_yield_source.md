# Divider yield judged on the loaded input

## Failure

The yield bench took its clock from in_p and in_n, the divider input behind
the 39 Ohm source resistors. A run of the mc_divider deck at tt, 2.25 V and
-20 C with drive_vpp set to 0 (nominal devices, a hand-made copy of the deck
that also wrote in_p and in_n, on the schematic netlists of 2026-12-20) showed
the chain running free. The divided output swung 688 mV pp at 22.65 GHz, and
the latches' kickback put 8.1 mV pp at 90.6 GHz on in_p and in_n. The old
judgement read that kickback as the clock and printed `divides = 1` with a
ratio of 4.0003.

## Cause

In a free-running chain the first stage toggles at its own rate and the
second stage divides it, so the kickback of the first stage on its own input
sits at exactly four times the divided frequency. Any signal taken behind the
source resistors carries it.

## Fix

The deck writes src_p and src_n, the source voltages ahead of the 39 Ohm
resistors, and the judgement takes its clock from them through
`source_division` in lo24/measure.py. A source with no whole cycle stops the
script with an error, so an undriven bench can never count as dividing. The
same undriven run now ends with `source is not usable as a clock`. With the
normal 1.0 V pp drive both judgements agree (`divides = 1`, ratio 4.0000,
727 mV, lock 0.526 ns).

The test case tests/cases/free_running.txt (written by make_cases.py) holds an
undriven chain with 5 mV pp of kickback on the input. The tests show that the
kickback passes the old check and that both the measurement and the bench
script refuse the case. A further test drives the source at 24.6 GHz while
the output runs free at 7.3 GHz, which the script counts as a failed sample.
