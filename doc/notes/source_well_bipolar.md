# Source-well junction forward-biased at ss, 1.62 V, 85 C

## 1. Failure

The corner crossings put tran0 at ss, 1.62 V, 85 C, res and cap high, at −47.1 dB THD (hd3 −47.1 dB) with a gain error of −0.40 dB, against −60.3 dB and +0.02 dB at ss_cold. The ac bench at the same crossing read −0.28 dB at code 0, so the loss was there at small signal too: −0.16 dB from G1 to amp and a further −0.11 dB in G3 (scratch ac deck of that run at 1 kHz). Both rows were still met, with 1.1 dB left on THD.

## 2. Cause

The well-input device W has its source above its well. With GM at 8/16 the slices' W sat at a source-well forward bias of 0.10 V in G1 and G2 and 0.14 V in G3, whose tail is larger, in the operating point of that crossing; W in cm_sense and G4 is lvt and stayed reverse-biased by 0.26 and 0.50 V. At 85 C the junction's current is 62 pA in a G1 arm and 165 pA in a G3 arm at rest, and it grows as exp(v/U_T) as the wells swing by 100 mV, so part of each arm's current goes to the well and substrate through the parasitic bipolar, as the reference paper describes for inputs below about 1 V (Sarpeshkar, Lyon and Mead, "A Low-Power Wide-Linear-Range Transconductance Amplifier", Section 3.1 and Appendix A.2). Here the wells sit at vdd − 0.6 V, 1.02 V at the low supply. Raising vcm by 50 mV in the same deck took THD to −54.2 dB and the gain error to −0.16 dB, which names the junction as the cause.

## 3. Fix

W's source sits a gate-source voltage above GM's gate, so a GM with a larger W/L lowers both. GM and every device that copies it (bump fingers, output mirrors, and the replicas that set vcn and vcp in bias) went from 8/16 to 32/8, W/L 4 with 256 um² of gate. Three shapes were run on scratch copies of the schematic at the crossing (tran0) and at ss_cold (yield, 40 samples, gain-error σ at codes 0 to 3):

| GM | THD at the crossing | gain error there | σ at ss_cold, codes 0 to 3 |
|---|---|---|---|
| 8/16 (before) | −47.1 dB | −0.40 dB | 0.162, 0.149, 0.149, 0.148 dB |
| 16/8 | −57.3 dB | −0.13 dB | 0.173, 0.158, 0.157, 0.156 dB |
| 32/4 | −68.3 dB | −0.07 dB | 0.188, 0.172, 0.170, 0.168 dB |
| 32/8 | −63.1 dB | −0.08 dB | 0.143, 0.131, 0.132, 0.131 dB |

At equal area the shorter devices match worse in the kit's models, so 32/4 and 16/8 traded the crossing for the yield aim; 32/8 doubles the area and helps both. Its forward bias at the crossing is 0.034 V in G1 and 0.070 V in G3, tail headroom at ss_cold rose from 0.220 V to 0.269 V (slice bench), and noise reads 85.0 uVrms at tt and 109.3 at ff_hot (noise bench, scratch copy). The cost is gate area: each slice carries 2 kum² of GM-type devices in place of 1 kum². The figures of the committed design are in the design review.
