# Second harmonic on mismatch samples from the common-mode trim sinks

## 1. Failure

The THD rows were judged only at the nominal corners, where the two halves of every circuit match exactly. On ten fixed-seed mismatch samples at ss_cold (bench thd_mm, gm_core extracted, gain set by the gain pins, THD over the last four of five periods) the channel gave:

| Case | Seeds 1 to 10 (dB) | Above −46 dB |
|---|---|---|
| 400 mVpp, code 0 | −58.4 −52.2 −44.0 −47.1 −48.4 −55.3 −44.7 −39.8 −31.1 −53.1 | 4 |
| 50 mVpp, code 3 | −52.4 −57.0 −47.7 −51.0 −50.7 −54.4 −48.7 −44.4 −36.5 −58.8 | 2 |

(signoff sim thd_mm --corner ss_cold --samples 10, 2026-12-25.) Nearly all of the excess was second harmonic, and it was already present at amp − amp_n.

## 2. Cause

Each slice's bump pair takes a current that is even in its input, so every G1 and G2 slice puts a common-mode current at 2f into amp and amp_n. cm_sense returned it through its trim sinks xmp and xmn, nfet_01v8_lvt of 1/4 um with no degeneration. At 4 um2 their g_m differ by several percent from part to part and by tens of percent on some samples, and the difference of their 2f currents is a differential current, which G2 in unity feedback turns into a second harmonic.

## 3. Attempts

All on the same ten seeds at ss_cold (signoff sim thd_mm and cmfb, gm_core extracted, 2026-12-25, scratch copies of the project).

1. Sinks w = 1, l = 4 with 3.4 MOhm degeneration at the old 31 nA: THD worst −48.1 dB at code 0 and −51.8 dB at code 3, but g_m / (1 + g_m R) fell to about 0.2 uS and the loop's second pole with it, and cm_stability fell to 19.3 deg at ss_cold, code 0 (28.1 deg at tt), against at least 50. Rejected. With w = 2, l = 8 the figures were much the same (18.6 deg).
2. Sinks w = 2, l = 4 with 1 MOhm at about 100 nA, the fixed source raised from a third of a finger to a finger and a third: rows met (worst −47.4 and −51.7 dB), margin 61.9 to 67.9 deg, but the sinks' gate cmi rose from 0.42 to 0.56 V at tt, 0.16 V above the mirror's diode cma, and the common-mode offset of amp in the cmfb bench rose from 2.6 to 5.3 mV to 16.7 to 37.0 mV.
3. Sinks w = 16, l = 2 with 1 MOhm: offset 5.8 to 14.9 mV, rows met (worst −47.6 and −51.6 dB).

## 4. Fix

Sinks w = 16, l = 2 (32 um2) with 0.7 MOhm of res_high_po each, at about 100 nA from a fixed source of a finger and a third. g_m R is near 2, so a threshold difference moves the sink's g_m about 9 times less than before and the area gives another factor near 3; the resistors match to about 0.1 %. W/L 8 puts cmi 18 mV above cma at tt, against 24 mV before. With it:

| Case | Seeds 1 to 10 (dB) | Above −46 dB |
|---|---|---|
| 400 mVpp, code 0 | −55.0 −58.5 −53.5 −47.8 −59.5 −47.5 −58.4 −56.5 −58.7 −56.8 | 0 |
| 50 mVpp, code 3 | −59.9 −55.5 −53.1 −51.8 −56.9 −55.6 −56.7 −53.4 −58.0 −58.2 | 0 |

The cmfb bench reads a margin of 66.8 to 69.7 deg and a common-mode offset of 1.5 to 7.6 mV over the four corners and codes 0 to 3. The supply rises by the two added source fingers, about 0.14 uA at tt.

## 5. What is left

Seeds 4 and 6 stay near −47.5 dB at code 0 in every attempt, whatever the sinks' size or degeneration, so that term is no longer the sinks'. It is the slices' own mismatch: a slice whose arms or bump pair differ passes part of its even current as a differential one through its own output mirrors, which are inside gm_core.
