# Divider yield read as 28 of 30

## Failure

The first sign-off run with the measured buffer drive (39 Ohm, 1.0 V pp)
gave a divider_yield of 0.933 at slow_cold: samples 1 and 5 printed
`divides = 0` with a ratio of 4.0000 and 780 mV at the PLL input.

## Cause

The measurement, not the divider. Each divided cycle was judged by counting
clock rising edges between two divided rising edges. In those samples a
divided edge fell within a fraction of a picosecond of a clock edge, so the
count read 5 and then 3 for one pair of cycles at the start of the window.
The same waveforms show every divided period equal to four clock periods
within 0.001 once the stages have locked, 0.61 ns after the start.

## Fix

Division is judged on the clock phase interpolated between clock edges: each
divided period must span four clock cycles within a quarter cycle. A slipped
or missing cycle still reads about 3 or 5. The bench also prints lock_ns, the
end of the last divided cycle that did not span four clock cycles, as an
analog figure beside the 0/1 result. A test with a divided edge that wanders
across a clock edge covers the case.
