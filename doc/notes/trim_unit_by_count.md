# Trim units that were not a count of the nFET bias

## 1. Failure

The first trim units of G3's bias line were single nfet_01v8_lvt of 4/8 um on nmid, against xcnb's 10.67/8 um, so a unit should have carried 0.375 of xcnb's current. In the design review's runs (2026-12-25, gm_core extracted, the other cells from their schematics) it carried 0.337 at tt, 0.287 at ss_cold and 0.366 at ff_hot, and its current rose 3.7 % as vb3 moved from 0.445 to 0.575 V at ss_cold. The 1.25 kHz setting, whose edge follows G3's tail alone, spread from 0.85 to 1.19 of nominal over the sign-off corners, and 12 mismatch samples put the 5 kHz setting 2σ above its lower bound at ss_cold.

## 2. Cause

The narrow unit sat in another width bin of the kit's models than xcnb, and its threshold moved with temperature differently. A cascode would hold its drain voltage but does not fit: vb3 sits 0.44 V above vss at ss_cold, 1.62 V.

## 3. Fix

Each trim unit is three copies of xcnb in series, a third of xcnb's current by count, and C_F grew from 35.5 to 38.5 um square to bring the edges back to the middle of their windows. lp_ac at the four sign-off corners then gave 0.92 to 1.14 of nominal at every lower setting, and 12 mismatch samples at ss_cold put the 5 kHz setting at 4447 to 4794 Hz (σ 97 Hz), after the 5 kHz setting's diode group went to 0.9 width (lower_setting_trim.md).
