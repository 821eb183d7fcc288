# Lowpass trim code over-corrects the lower settings

## 1. Failure

The production test picks one trim code from the edge at lp = 0. At
ff_cold_1v98_rlcl (ff, 1.98 V, −40 C, res and cap low) that code is −2, and
it puts the lower settings below their windows, as the table below gives
(`signoff sim review/crossings.toml lp_trim --corner ff_cold_1v98_rlcl
--at lp=1,2,3 --at trim=-2,0 --at code=0`, 2026-12-25, gm_core extracted,
the other cells from their schematics, a scratch run).

| lp | Window (Hz) | Edge at trim −2 (Hz) | Edge at trim 0 (Hz) |
|---|---|---|---|
| 1 | 4000 to 6250 | 3587.6 (0.72) | 4588.3 (0.92) |
| 2 | 2000 to 3125 | 1898.2 (0.76) | 2460.0 (0.98) |
| 3 | 1000 to 1562.5 | 926.8 (0.74) | 1204.6 (0.96) |

## 2. Cause

At lp = 0 the gain-stage pole lies 1.23 times above the output pole, so the
edge moves by only 0.63 to 1.18 of its trim-0 value over the eight codes.
Centring the edge therefore moves the output pole further than the part's
own excess. At trim_ff_rlcl (1.8 V, 27 C) the edge at trim 0 reads 1.119
times the trim table's, and code −2 scales the output pole by 0.75 where
1/1.119 is 0.89. At the lower settings the output pole lies far below the
gain-stage pole, and the same code moves the edge nearly by K/8.

## 3. Fix

The procedure gives lp = 1 to 3 their own code from the same reading. The
part's scale m is its edge at trim 0 over the trim table's, and the code is
the one that brings m·(8 + t)/8 nearest 1. The lower settings' edges at tt
are kept in the trim table, and the verdict checks each predicted edge
against 0.8 to 1.25 times its nominal edge (eurygain production test,
Section 5.6). At ff_cold_1v98_rlcl the code for the lower settings is −1,
read at 1.8 V and 27 C (trim_ff_rlcl). With it the crossing reads 4096,
2181 and 1066 Hz (0.82, 0.87 and 0.85 of nominal) at gain code 0, and
the lp = 0 edge stays at 8706 Hz with code −2 (`python3
scripts/trim_runs.py crossings review/crossings.toml
build/scratch/crossings_trim2 --only ff_cold_1v98_rlcl,ss_cold_1v62_rlcl
-j 2`, 2026-12-25, gm_core extracted, a scratch run).

The edge at the lower settings still does not scale exactly by K/8. At tt
a run lies 2.4 % above the proportional prediction at lp = 1 and code −1,
and 12.6 % above it at code −4. This miss is not part of the stated error.
