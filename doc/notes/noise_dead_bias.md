# Noise analysis on a dead bias at sf

## 1. Failure

At sf, 1.8 V, 27 C with res and cap typical, a process corner outside the sign-off set, the noise bench printed 1.96e7 uVrms of input noise (corner sf_room_1v8 of review/crossings.toml, `signoff sim review/crossings.toml noise --corner sf_room_1v8,fs_room_1v8`, gm_core extracted, 2026-12-25). The log shows dynamic gmin, true gmin and source stepping failing in turn, and then a transient operating point. The same run gave 86.26 uVrms at fs.

The state that the noise analysis used, read from its own operating point in a second run, is the following.

| Node or branch | Dead state at sf | Live state at sf (op) |
|---|---|---|
| vdd − vbp | 0.585 V | 1.122 V |
| vdd current | −21.7 uA (into the supply) | 5.07 uA |
| amp's common mode from vcm | −1.067 V (amp near 0.13 V) | +4.6 mV |

## 2. Cause

The noise analysis solves its own operating point from junction initialisation and does not start from an earlier one. An op of the same deck, and an ac, converge on the live state at the first Newton solve, while the noise analysis's solve failed, so its fallback to a transient operating point settled on a false state with the bias off. A scratch deck that ran op first and the noise analysis after it still fell onto the dead state. Why the first solve of the noise analysis fails where those of op and ac succeed was not found.

The bench read the figure without looking at the operating point, so nothing but the size of the figure showed the failure.

## 3. Fix

The noise bench and the curves bench's noise deck set a nodeset of vbp at vdd − 1 V. With it the noise analysis at sf converges by true gmin stepping onto the live state and reads 85.06 uVrms, and fs still reads 86.26 uVrms (same command, 2026-12-25). The four sign-off corners read 85.45, 63.17, 109.71 and 87.28 uVrms as before (`signoff sim signoff/eurygain.toml noise --corner tt,ss_cold,ff_hot,ss_hot_1v62`, gm_core extracted). A nodeset of vbp together with amp, amp_n, outp, outn and srv at vcm was also tried in a scratch deck, and it fell onto the dead state again, so only vbp is set. reltol stays at 3e-3 and the default sparse solver is kept.

The nodeset did not hold once the bias-line switches were made long (doc/notes/bias_line_leakage.md) and the register moved to the end of the channel. At sf the noise analysis fell onto the same dead state again, and the check stopped the run on the vdd current (−21.7 uA) and amp's common mode (1.067 V from vcm) (`signoff sim review/crossings.toml noise --corner sf_room_1v8,fs_room_1v8`, 2026-12-25). Scratch decks at sf then tried the nodeset of vbp at vdd − 1.12 V, vbp with ibias, vbp with vcn and vcp, vbp with srv, noopiter, a gmin factor of 3, 200 source steps and 500 first iterations, and all fell onto the dead state or failed. A gmin factor of 30 in place of 10 (`.option gminfactor=30`) lets true gmin stepping complete on the live state, so the noise bench sets it beside the nodeset. With both, the noise analysis reads 85.38, 63.17, 98.45 and 86.93 uVrms at tt, ss_cold, ff_hot and ss_hot_1v62 and 85.05 and 85.70 uVrms at sf and fs (`signoff sim review/crossings.toml noise --corner tt,ss_cold,ff_hot,ss_hot_1v62,sf_room_1v8,fs_room_1v8`, gm_core extracted, 2026-12-25). Neither aid is a guarantee, and the check stays the guard: a dead state fails its run and never gives a figure.

Every bench that starts from an operating point now checks it with benches/op_check.inc, on the plot of op or dc and, through `.option keepopinfo`, on the operating point that each ac and noise analysis wrote for itself. A run whose state fails a check prints a line beginning "error: operating point is not live" and stops. The checks are the following.

| Check | Bound | Live, four sign-off corners |
|---|---|---|
| vdd − vbp, each bias line | at least 0.3 V | 0.975 to 1.188 V |
| vdd current, channel on the board (ac, noise, yield, both curves benches) and cmfb | 1 to 12 uA | 2.08 to 5.93 uA, codes 0 to 3 |
| vdd current, tbuf_stb | 2.5 to 15 uA | 5.21 to 7.44 uA, all nine cases |
| amp's common mode from vcm, where the gain stage is in the deck | at most 100 mV | at most 6.5 mV; at most 23.8 mV over the yield row's 40 samples at ss_cold, core extracted or schematic |

Each current bound is a factor of about 2 beyond the live range, which comes from op runs of the same decks at tt, ss_cold, ff_hot and ss_hot_1v62 with gm_core extracted (2026-12-25). The model bench's block runs carry the same check with bounds of their own, set in eurygain/model_bench.py from that bench's runs at the same corners.

The check caught the dead state of Section 1: the noise bench with the check and without the nodeset stopped at sf on the vdd current and on amp's common mode. vdd − vbp was 0.585 V there and passed its own bound, which is why all three checks are made.
