# Supply current and G3's bias line

## 1. Failure

The idd row read 5.25 uA at tt, code 3, test buffer off, in the clean-clone
run of 2026-12-25 (commit baf35bc, gm_core extracted), against the design's
aim of at most 5.2 uA. The row's limit of 6 uA is met. The run of commit
3db7f89, before the lowpass setting, read 5.11 uA.

## 2. Cause

The lowpass setting moved G3p's and G3n's tails onto their own line, vb3,
whose diode takes K = 8 trim units at reset. An operating point of the same
netlist at tt (a scratch run) puts 75.6 nA in that diode and 74.4 nA in
each of G3's ten tail fingers, 744 nA for both tails. The diode branch alone
is larger than the 0.05 uA miss. How the rest of the 0.14 uA rise splits
between the tails and the other branches was not read.

## 3. Fix

Not made. A smaller trim unit with a wider tail ratio would cut the diode
branch but widens the tail's mismatch, and the trim table, the crossings
and the tester's codes would all be run again. The aim stays listed as
aim_supply_current in signoff/pending.

Later, cm_sense's degenerated trim sinks took a fixed source of a finger and a third against a third (0.187 uA against 0.050 uA for both sides, make r11), and the sign-off run of commit a85f7e2 reads 5.39 uA (thd_mismatch_trim_sinks.md).
