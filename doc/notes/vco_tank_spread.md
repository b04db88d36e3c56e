# Corner spread of the tank frequency

## Failure

The first tank held its fixed capacitance in cap_cmim (220 fF per side, about
70% of the tank). In runs with bench stand-ins for the bias and the divider
load, against tt its range ends moved by about -4% at slow_cold and
+5% at fast_hot, and at slow_cold and 85 C the top of the upper range was
24.37 GHz, less than 20 MHz above the coverage limit of 24.35 GHz.

## Cause

cap_cmim moves by 10% at the cap corners, and the locked corners pair the wcs
capacitors with ss and -20 C and the bcs capacitors with ff and 85 C. The lv
gate oxide moves 4% the other way (toxo is 1.04 at ss and 0.96 at ff), so a
tank made mostly of cap_cmim moves with the full 10%.

## Fix

The fixed capacitance is now gate oxide. Each side has a tuning varactor (MV,
28 um / 0.5 um, sources and drains on vsd) and a fixed part (MX, 47 um /
0.5 um, sources, drains and bulk on ground, always inverted) on one gate node,
coupled to the tank through 800 fF of cap_cmim (CC). The coupling capacitor is
about twice the MOS load, so the cmim share of the tank capacitance is small
and partly cancelled by the oxide. Against tt at the same temperature, the range
ends now move by -0.9% to -1.7% at slow_cold and by +1.1% to +2.0% at
fast_hot.

The MOS capacitance has a Q of about 42 at 24 GHz in the PDK model, which
lowers the tank Q, so the tail runs at 2 mA and steps to 2.5 mA in band 0.

The tune bench (VCO and buffer into div1, the wiring estimates of the top
cell, schematic) gives the range ends below.

| Corner | Temp (C) | Band 0 (GHz) | Band 1 (GHz) | Overlap (MHz) |
|---|---|---|---|---|
| tt | -20 | 22.32 to 24.25 | 23.41 to 25.67 | 841 |
| tt | 85 | 22.48 to 24.40 | 23.59 to 25.83 | 813 |
| slow_cold | -20 | 21.94 to 23.85 | 23.15 to 25.43 | 701 |
| slow_cold | 85 | 22.10 to 24.00 | 23.33 to 25.60 | 671 |
| fast_hot | -20 | 22.77 to 24.71 | 23.75 to 25.96 | 962 |
| fast_hot | 85 | 22.94 to 24.86 | 23.93 to 26.13 | 935 |
