# gm_core first cut: substrate taps and a half-wired input device

## 1. Failure

The first drawing of the slice had two faults. Magic's full rules flagged the
GM devices (nf 2, 16 um fingers, 8 um long) with LU.2: parts of their n-diffusion
lay more than 15 um from a p-tap, because the slice had taps only along its
bottom, its top and its left edge. The match of the slice against wlr_ota then
found three pfet_01v8 where the schematic has two, with sn on two sources and
an unmatched gate net: one finger of the n arm's W device was left out.

## 2. Cause

The GM blocks are 37 um wide and 36 um tall, so edge taps leave their centre
about 18 um from the nearest tap. The W device's drain bar on metal2 was drawn
from its left stripe towards the gp or gn line; for the p arm that line lies to
the right and the bar crossed both drain stripes, but for the mirrored n arm it
lies to the left, so the bar missed the right stripe and the via of the gate
bar.

## 3. Fix

Tap columns now run between the outer and inner GM devices of each arm and on
the slice's axis, broken where the gate plate crosses, and the row-end dummies
carry a column on their outer edge. Every GM point lies within 10 um of a tap.
The drain bar now spans both drain stripes before it turns to the gate line.
After both changes the slice matches wlr_ota and gm_core passes the kit's
KLayout deck, Magic's full rules and the match (`signoff run
signoff/gm_core.toml`, 2026-12-24).
