# Model noise low at ff_hot: the core's switches leak into vbp

## 1. Failure

The first cut of the model read 100.1 uVrms of input noise at ff_hot against 109.7 uVrms from .noise of the whole IP (noise_delta_db −0.80 dB, `signoff sim signoff/eurygain.toml model --corner ff_hot`, core extracted), while tt, ss_cold and ss_hot_1v62 agreed within 0.11 dB. The model also put the lowpass edge at 10.6 kHz and the highpass edge at 13.3 Hz, where the ac bench reads 8.81 kHz and 11.15 Hz. The amp and output responses of the IP (a scratch ac deck on the same run-time board) lag the model's at every frequency, as if G2 and G3 had about a fifth less g_m.

## 2. Cause

In the channel at ff_hot, code 3, vbp sits at 1.0049 V, and in a block run's lone bias cell it sits at 0.9890 V. G3's tail then carries 315.5 nA in the channel and 390.7 nA in the block run, and every other current on vbp falls by the same factor. Of the 119.3 nA of ibias, the reference diode carries only 90.1 nA in the channel. The rest is leakage into vbp from devices of the kit's minimum length (0.15 um) that are off:

| Source | Current into vbp at ff_hot |
|---|---|
| gain_array's pull-up or gate switch, each of groups 1, 2 and 4 | 7.6 nA (schematic) |
| gm_core in all, extracted, at the channel's port voltages | 21.9 nA |
| bias's buffer-bias switch, buffer off | 7.3 nA |

At code 3 a group's pull-up is off and leaks from vdd into its gate line, which the on switch joins to vbp. At code 0 the off switch leaks from the pulled-up line instead, so the current hardly depends on the code (21.94 and 21.95 nA). The cascode-line switches put 5.5 nA into vcp the same way. At tt the core puts 0.17 nA into vbp, and at ss_cold 0.01 nA.

The block runs carried the bias cell's own switch but not the core, so their currents were those of a channel without the leak.

## 3. Fix

The model bench now runs gm_core, as signoff supplies it, on a bias cell of its own at codes 0 and 3 with its ports held at their operating voltages. It reads the currents that the core takes from vbp, vcp and vcn, and every block run carries the code-3 currents as sources on its bias lines. With that, G3's tail in the follower block reads 315.8 nA, and at ff_hot the model gives 108.6 uVrms (−0.086 dB), f_LP 8.79 kHz and f_HP 11.01 Hz.

The same run gives two figures for the design, both from the model and neither verified on the transistors:

- Without the core's leak, the ff_hot noise is the first cut's 100.1 uVrms, against the aim of 100 uVrms in signoff/pending (aim_noise_ff_hot). Longer or stacked pull-ups and switches would cut the leak. This was not tried, because the circuit is outside this work.
- The leak lowers G3's tail by a factor of 1.24 at ff_hot. That is close to the unexplained temperature factor of the lowpass edge at ff, 1.98 V (1.24, doc/notes/crossing_lowpass.md). It was not checked at the crossings.
