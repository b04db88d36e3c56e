# Follower rings too close to the pair rings

## Failure

The first DRC of lo24_div1 flagged pSD.b (0.31 um pSD space) twelve times
between the followers and the neighbouring data-pair HBTs of both latches
(signoff run --only drc,lvs on a scratch configuration equal to
signoff/lo24_div1.toml, 2026-12-20).

## Cause

The pSD ring of the kit's npn13G2 cell reaches 3.35 um from the emitter
centre. With the pairs at x = 3.3 um and the followers at 10.2 um the two
rings were 0.2 um apart.

## Fix

The followers moved out to x = 10.4 um, which leaves 0.4 um between the
rings.
