# pSD notch in the div1 series resistor

## Failure

The first drawing of the two-pair buffer failed KLayout's DRC with pSD.b
(pSD space or notch under 0.31 um) and EXTB.c (EXTBlock to pSD under
0.31 um), once in each half at the lower end of RS, the series resistor of
the div1 pair (`signoff run signoff/lo24_buffer.toml`, 2026-12-20). LVS
matched.

## Cause

RS was an rppd of 2 um by 1.3 um. At that width the pSD of the generated
cell leaves a notch against the EXTBlock that layout/add_extblock.py adds
over the body. The rppd cells of 2.4 um and more in the same layout passed.

## Fix

RS is drawn 2.4 um wide, with the length scaled to keep its resistance
(1.56 um for 203 Ohm, later 2.1 um for 256 Ohm). DRC has passed since.

## Second failure

With the div1 follower at two emitters and RS at 2.1 um, DRC reported
npnG2.d1 (unrelated GatPoly to TRANS under 0.90 um) along the outer edge of
RS in both halves (`signoff run signoff/lo24_buffer.toml`, 2026-12-20).

## Cause

The wider follower brought its TRANS region within 0.9 um of the RS body,
which stood 4.6 um inside the stack's axis.

## Fix

RS stands 5.2 um inside the axis. DRC passes.
