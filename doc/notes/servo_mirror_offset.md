# Servo offset from an lvt mirror at 0.3 nA

## 1. Failure

With lvt devices in its pFET mirror, wlr_servo ran that mirror at a source-gate voltage near 60 mV at ff, 85 C, because an lvt pFET conducts 0.3 nA almost without gate drive there. The mirror's diode side was then out of saturation, the two sides no longer matched, and G4 alone showed a 62 mV input offset in a hand-run DC sweep, and the ac bench (signoff sim, schematic) put out 98 mV above vcm at ff_hot.

## 2. Fix

The mirror of wlr_servo uses pfet_01v8, whose higher threshold keeps it in saturation at 0.3 nA, while its cascodes stay lvt so that they fit under vcp. G4 alone now shows under 2 mV of offset at tt, ss_cold and ff_hot. A yield run of 8 samples (signoff sim at ss_cold, schematic) then showed a mismatch offset of 84 mV sigma at out, so the servo's mirror and diode devices were enlarged to 16 to 32 um2 with long channels, which keeps their leakage in pA.
