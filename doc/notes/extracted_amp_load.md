# Lowpass edge after extraction: the core's wiring on amp

## 1. Failure

With gm_core extracted, the lowpass edge at ff_hot fell from 8.86 kHz on the
schematic (ac bench before the core was drawn) to 8.27 kHz in the sign-off run
of the first drawing (limit at least 8 kHz): more than a third of the row's
margin. The edge fell by 3 to 7 % at every corner.

## 2. Cause

The extracted core puts about 0.19 pF from amp to ground and 21 fF between amp
and amp_n (0.21 pF in differential mode), on a node that the schematic loaded
with C_A (0.34 pF), 80 fF of estimated wiring outside the core and cm_sense's
Miller capacitors. The first drawing also ran the amp_n bus beside amp for the
whole row, with 86 fF between them. Moving the buses apart (amp_n at 72.4 um and
amp at 77.4 um in the slice's top band, 5.8 um above the input buses) took the
coupling to 21 fF and brought
the edge at ff_hot back to 8.55 kHz (`signoff run signoff/gm_core.toml`,
core extracted, 2026-12-24).

## 3. Fix

C_A now only tops up what the core draws: 10.5 by 10.5 um (0.22 pF) instead of
13 by 13. With the core extracted the edge is 8.81 kHz at ff_hot, 10.72 kHz at
tt and 11.37 kHz at ss_cold (ac bench, `signoff run signoff/gm_core.toml`,
2026-12-24), against 8.86, 10.79 and 11.40 kHz on the schematic with the old
C_A, so it is centred in the window again. On the schematic alone the new C_A
puts the edge about 3 % higher; what is signed off is the extracted core.
