# Planted fault: the bump pair at w = 1

tests/faults/bump_one_stack.patch leaves out the second bump stack of the
slice (xbb1 and xbb2 in cells/wlr_ota.spice and their placement in
layout/gm_core.tcl), a slip that a designer could make because one stack
looks like the whole bump pair. The bump pair is then at w = 1 in every
slice: G1 and G2 in the drawn core, G3p, G3n and G5 in their schematics. It
moves the model's parameters and is caught by the gain row.

The model bench on a patched copy (`signoff sim signoff/eurygain.toml model
--corner tt`, core extracted, 2026-12-24) fits the core slice as follows.

| Figure | Product | Fault |
|---|---|---|
| β of sinh x/(β + cosh x) | 2.378 | 1.745 |
| g_m (nS) | 184.7 | 220.9 |
| V_L (V) | 0.716 | 0.733 |
| N | 4.81 | 5.83 |
| model noise, code 3 (uVrms) | 84.72 | 75.49 |
| noise from .noise, code 3 (uVrms) | 85.45 | 166.18 |
| noise_delta_db | −0.075 | −6.85 |

With β below 2 the cubic term of the transfer no longer cancels, which is the
model figure that the fault is meant to move. On the transistors the larger
fault is elsewhere. Each outer arm now carries about 0.4 of its tail against
load fingers sized for a third, so every slice sinks more than its loads
source, cm_sense's trim runs out and the gain stage leaves its operating
point. The gain row reads −5.80 dB at code 0 and −22.0 dB at code 3 at tt
(`signoff sim signoff/eurygain.toml ac --corner tt --at code=0,3` on a
patched copy), and in the faults check of `signoff run` all 16 of its values
lie outside ±0.6 dB, the worst −22.79 dB at ff_hot, code 3. The model misses
this because its block runs hold each slice's outputs at fixed voltages, so
model_noise fails as well.
