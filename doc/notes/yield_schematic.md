# Yield row on the schematic

## 1. Failure

The specification runs the yield row with gm_core from its schematic, and the project ran it with the core extracted only, calling that the stricter case without a run to show it. Both were run on 2026-12-25 with the same deck, whose operating-point check passed at every analysis: `make r19` (`signoff sim signoff/eurygain.toml yield --schematic --corner ss_cold --samples 40`, schematic) and `make r4` (the same with gm_core extracted). The table gives their figures, each gain-error mean and σ over the 40 sample logs at each code, and the offsets over all samples and codes.

| Figure | Schematic (r19) | Extracted (r4) |
|---|---|---|
| samples passing | 40 of 40 | 40 of 40 |
| gain-error mean, codes 0 to 3 (dB) | −0.027, −0.031, −0.039, −0.065 | −0.009, −0.015, −0.028, −0.053 |
| gain-error σ, codes 0 to 3 (dB) | 0.151, 0.137, 0.137, 0.129 | 0.128, 0.109, 0.101, 0.102 |
| gain error, all codes (dB) | −0.336 to +0.384 | −0.292 to +0.263 |
| outp − outn (mV) | −29.3 to +55.4, σ 18.1 | −34.4 to +36.6, σ 17.8 |
| output from vcm, the farther of outp and outn (mV) | −51.9 to +30.0, σ 17.8 | −27.0 to +39.4, σ 16.5 |

The schematic's spread is the wider of the two, and at code 0 its σ of 0.151 dB misses the design's aim of 0.15 dB a code at ss_cold. The row's limits (0.6 dB and 100 mV in every sample, 95 % of samples) are met by both.

## 2. Cause

The two netlists draw their mismatch on different device instances. The extraction has each GM as two fingers of 16/8, each arm's resistor as four segments and each W as two fingers, so its 40 draws are other draws of the same design. With 40 samples, an estimate of σ near 0.13 dB has a standard error of about 0.015 dB, and the two netlists differ by 0.023 to 0.036 dB a code. Whether the difference is more than the spread of 40 draws was not tested by further samples.

## 3. Fix

No change to the circuit was made. The yield bench no longer calls the extracted core the stricter case, and `make r19` runs the schematic case beside `make r4`.
