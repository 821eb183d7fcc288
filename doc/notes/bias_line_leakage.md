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

- Without the core's leak, the ff_hot noise is the first cut's 100.1 uVrms, against the aim of 100 uVrms in signoff/pending (aim_noise_ff_hot). Longer or stacked pull-ups and switches would cut the leak. Section 4 makes that change.
- The leak lowers G3's tail by a factor of 1.24 at ff_hot. That is close to the unexplained temperature factor of the lowpass edge at ff, 1.98 V (1.24, doc/notes/crossing_lowpass.md). It was not checked at the crossings.

## 4. Long switches and pull-ups

Every pass device and pull-up on a bias line or on a group's gate or cascode line is now 0.42/1, pfet_01v8 for the pFETs and nfet_01v8_lvt for the nFET halves. That covers the pass gates and pull-ups of gain_array on g1, g2 and g4 (from vbp) and on c1, c2 and c4 (from vcp), and in the bias cell those on gbuf (from vbp) and on g4f (from d4p, the G4 tail line). The enable inverters drive no bias line and keep the kit's minimum length. In the drawn core the long devices come from the same generator, and each group's switch row is spread so that no two metal1 risers of different nets share a column. `signoff run signoff/gm_core.toml` on 2026-12-25 ended in SIGNOFF PASS: no DRC violation, LVS matched on 217 devices and 12 ports, core_gain at worst −0.047 dB (tt, code 3; −0.036 dB at ff_hot, code 3) and the planted fault shared_input_well caught by LVS. The core keeps its 173,064 um², and its wiring capacitance is 6,677 fF.

A scratch deck of lone devices at ff_hot, with 1 V from source to drain and the gate on the source, gives 7.3 nA for a pfet_01v8 of 1/0.15 and 7 fA for one of 0.42/1. An off nFET half holds its gate 0.4 to 1.5 V below its line and leaks less than 1 fA at either length. The table gives the resistance of an on transmission gate of two 0.42/1 halves at each line's level, from the same deck with 1 mV across the gate.

| Line | ss_cold | tt | ff_hot | ss_hot_1v62 |
|---|---|---|---|---|
| vbp (0.43 to 1.00 V) | 15 kOhm | 22 kOhm | 28 kOhm | 35 kOhm |
| vcp (0.77 to 1.49 V) | 51 kOhm | 124 kOhm | 58 kOhm | 127 kOhm |
| d4p (0.59 to 1.22 V) | 22 kOhm | 38 kOhm | 46 kOhm | 80 kOhm |

The nFET half carries the vbp lines at every corner, because vbp sits at 0.43 V at ss_cold, below the pFET half's threshold. The pFET half carries vcp at ff_hot, where vcp sits at 1.49 V.

### 4.1 Settling after a code change

A gate line is joined to vbp through about 30 kOhm, so it follows vbp within microseconds, and vbp's own recovery sets the settling. A scratch transient of the bias cell and gm_core (extracted), with the three enables stepped together, was run with ngspice on the flattened netlists of the switch_leak runs below. The table gives the time after the step for vbp, and for g4 against vbp's settled level, to come within 1 mV, and the peak of vbp's disturbance.

| Corner | 0 to 3, first cut | 0 to 3, long switches | 3 to 0, first cut | 3 to 0, long switches |
|---|---|---|---|---|
| ss_cold | 257 us, 674 mV | 257 us, 596 mV | 17 us | 16 us |
| ss_hot_1v62 | 183 us, 498 mV | 182 us, 458 mV | 15 us | 14 us |
| ff_hot | 205 us, 491 mV | 179 us, 469 mV | 16 us | 13 us |

g4 reaches the 1 mV band at the same time as vbp at every corner, and c4 20 us later with vcp. Both lie well inside the tester's 3 ms of fast-settle.

### 4.2 Switch leakage bench

benches/switch_leak.sp places four bias cells, each with gm_core on its lines through ammeters and the core's wells and outputs at vdd − 0.6 V, at codes 0 and 3 with the test buffer and fast-settle off and on. The current into vbp is ibias less the reference diode's current, so it holds the core's switches, the bias cell's own and every other non-gate current on the line. The current into vcp is the cascode bias sink less its diode's, and into d4p the divider's four sink fingers less its diode's. The core's share is read from its ammeters. Each figure is the state of largest magnitude, with current into the line positive. The deck fails with an error when vbp sits less than 0.4 V below vdd or the reference diode carries less than a tenth of ibias. Row switch_leak of signoff/eurygain.toml holds vbp_na within ±1 nA.

The table gives the figures before and after the change, from `signoff sim signoff/eurygain.toml switch_leak --corner tt,ss_cold,ff_hot,ss_hot_1v62` on 2026-12-25 with gm_core extracted, the first cut run with the same measurement on the netlists and layout before the change.

| Corner | vbp_na before | vbp_na after | core_vbp_na before / after | bias_vbp_na before / after | vcp_na before / after | d4p_na before / after |
|---|---|---|---|---|---|---|
| tt | 0.229 | 0.0084 | 0.171 / 0.0055 | 0.058 / 0.0029 | 0.053 / −0.0018 | 0.031 / −0.0027 |
| ss_cold | 0.0120 | 0.0120 | 0.0081 / 0.0081 | 0.0039 / 0.0039 | 0.0030 / 0.0030 | −0.0009 / −0.0009 |
| ff_hot | 29.27 | 0.0086 | 21.95 / 0.0037 | 7.32 / 0.0049 | 7.45 / −0.0215 | 4.60 / −0.0059 |
| ss_hot_1v62 | 1.284 | 0.0119 | 0.960 / 0.0062 | 0.324 / 0.0057 | 0.547 / −0.0145 | 0.209 / −0.0040 |

vbp sits at 0.7144, 0.4324, 0.9841 and 0.6034 V after the change (1.0049 V at ff_hot before). What is left is of the order of the junction currents and ngspice's gmin of 1 pS across each junction, which give the same 0.012 nA at ss_cold before and after. A scratch copy of the ff_hot run with gmin = 1e-15 read 0.0035 nA. The bench takes 15 to 18 s of CPU a corner, most of it reading the models.

With reltol = 1e-6 in a scratch copy, the operating point did not converge at tt and ss_cold, and ngspice's fallback left vbp 0.78 to 0.82 V below vdd with the reference diode at 0.01 to 0.1 % of ibias. The diode check reported every state, where the check on vbp alone would have passed them.

### 4.3 The channel

The table gives the channel's rows that the leak moved, from runs on 2026-12-25 with gm_core extracted, against the sign-off run of 2026-12-24 with the first cut. The runs were `signoff sim signoff/eurygain.toml noise --corner tt,ss_cold,ff_hot,ss_hot_1v62 -j 2`, `signoff sim signoff/eurygain.toml ac --corner ff_hot,ss_cold --at code=0,3 -j 2` and `signoff sim signoff/eurygain.toml cmfb --corner ff_hot --at code=3`.

| Figure | tt | ss_cold | ff_hot | ss_hot_1v62 |
|---|---|---|---|---|
| noise, first cut | 85.5 uVrms | 63.2 uVrms | 109.7 uVrms | 87.3 uVrms |
| noise, long switches | 85.4 uVrms | 63.2 uVrms | 98.4 uVrms | 86.9 uVrms |
| lp_edge, first cut, worst code | 10.72 kHz | 11.37 kHz | 8.81 kHz | 10.60 kHz |
| lp_edge, long switches, codes 0 and 3 | | 11.37, 11.36 kHz | 11.27, 11.24 kHz | |
| hp_edge, first cut, worst code | 9.77 Hz | 7.62 Hz | 11.15 Hz | 9.18 Hz |
| hp_edge, long switches, codes 0 and 3 | | 7.62, 7.58 Hz | 15.21, 15.19 Hz | |

The ff_hot noise of 98.4 uVrms meets the design's aim of 100 uVrms, close to the model's 100.1 uVrms without the leak. G3's tail rises by the factor of 1.24 that the leak took, so the lowpass edge at ff_hot moves from 8.81 to 11.27 kHz and now lies within about 1 % of ss_cold's. The highpass edge at ff_hot rises by 1.36, because G4's tail gains the 1.24 on vbp and the 4.6 nA that the fast-settle switch took from its 48 nA divider diode. It stays inside the aim of 20 Hz. At ff_hot, code 3, the common-mode loop's margin is 71.7 deg (cm_stability, at least 50) with trim sinks of 51.1 nA.

The faults check of `signoff run signoff/eurygain.toml --only faults -j 2` on 2026-12-25 ran the planted faults group_wrong_tail (gain −2.64 dB at ss_cold, code 3) and bump_one_stack (−23.4 dB at ff_hot, code 3), which both fail the gain row. Its reference run of every row without a fault was stopped after ac and tran0, because it runs the whole specification. Its ac runs read lp_edge 10.74 to 10.75 kHz at tt and 10.70 to 10.75 kHz at ss_hot_1v62 over codes 0 to 3, and gain −0.080 to −0.001 dB at the four corners. Its tran0 runs read thd_0db −68.8, −60.4, −71.2 and −67.8 dB at tt, ss_cold, ff_hot and ss_hot_1v62. The other rows, the model bench and the corner crossings were not run with the long switches.
