# CI time

## 1 Where the time goes

The table gives the CPU time of every ngspice run of CI on a clean clone of
commit 3ed16d1 (2026-12-20, 8 cores), summed by bench. Each run's user and
system time was logged by GNU time around ngspice, outside CI, with the run
otherwise as CI makes it. The Python post scripts, Magic, KLayout and the
tests make up the rest of the 269 CPU minutes that .ci/run printed.

| Configuration | Bench | Runs | CPU s | CPU s a run |
|---|---|---|---|---|
| lo24 | startup | 18 | 4645 | 258 |
| lo24 | mc_divider | 90 | 2398 | 27 |
| lo24 | model, rerun by the fault varactor_coupling | 21 | 1559 | 74 |
| lo24 | model | 21 | 1346 | 64 |
| lo24 | tune | 18 | 1330 | 74 |
| lo24 | bandswitch | 3 | 1032 | 344 |
| lo24 | stress | 12 | 989 | 82 |
| lo24 | chain | 18 | 831 | 46 |
| lo24 | wake | 3 | 533 | 178 |
| lo24_buffer | buffer | 9 | 461 | 51 |
| lo24 | phasenoise | 11 | 439 | 40 |
| lo24_div1 | div1 | 3 | 39 | 13 |
| lo24_div2 | div2 | 3 | 36 | 12 |
| lo24_driver | driver | 3 | 24 | 8 |
| lo24 | powerdown, rerun by the fault follower_leak | 1 | 11 | 11 |
| lo24 | powerdown | 1 | 9 | 9 |
| all | | 235 | 15683 | |

That is 261 CPU minutes of ngspice against the aim of 180 for the whole of
CI, and 2346 s of wall time against 30 minutes. A second CI run, on a clean
clone of commit 8bd54dc with nothing else on the machine, took 1985 s and
234 CPU minutes, so the CPU time of the same work moves by about 15% with the
load on the machine. The start-up bench alone is
77 minutes, and the model bench with its fault rerun 48.

## 2 Failure: two threads an ngspice run

The chain, start-up, mc_divider, powerdown, stress and phase-noise decks
had no `set num_threads=1`, so ngspice ran two OpenMP threads in each. A
0.6 ns chain run at tt took 22.7 s of user time that way and 9.3 s on one
thread, side by side on the same machine (2026-12-20), for the same
waveforms. Every deck now sets one thread in its first control block.

## 3 Earlier failures

With the buffer and driver drawn, Magic extracted each finger of their wide
switches as a device of its own, and a whole-LO run on that extraction took
1.7 times the CPU time of one on their schematics (chain at tt). The whole-LO
benches then simulated the schematics of both blocks. They now simulate all
four drawn blocks through their merged extraction (extraction_merge.md),
which costs about 10% on a chain run and 2% on a start-up run against the
schematics.

The start-up bench was shortened before (startup_bench_time.md): it serves
as its own settled reference, the -1 mV run stops at 9 ns, and the
trapezoidal rule steps at 2 ps. The phase-noise bench runs its four range
ends and its two slope points side by side.

## 4 Not yet done

Further cuts must keep every condition of every row. These were measured or
read and not taken, since each moves a figure or a coverage.

| Change | Saving | Why not yet |
|---|---|---|
| start-up at reltol 1e-3 in place of 1e-4 | 10% of a run (221 against 246 s, tt, band 0, vtune 0.5 V) | the settled frequency moves by 0.08%, and 1e-4 was set for convergence |
| start-up at a 2.5 ps step | none (257 s on a loaded machine) | |
| mc_divider to 4 ns in place of 5 ns | about 8 CPU minutes | the signed I/Q error moves by up to 0.05 degrees a sample on the 30 samples of slow_cold |
| start-up without the -1 mV run | about 14 CPU minutes | the opposite seed covers the start-up review finding that the seed, not round-off, starts the tank |

The start-up and band-change benches run 42 and 50 ns because their rows
judge settling up to the 40 ns limit and the held vtune node at 40 ns. Most
of that time is settled oscillation at a 2 ps step, which is where the next
saving has to come from.
