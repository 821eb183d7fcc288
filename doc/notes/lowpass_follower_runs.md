# Follower block runs at the lowpass settings

## 1. Failure

Two faults showed when the model bench first ran G3 at lp = 1 to 3. Fitted up to 100 kHz like every other slice, the follower's g(s) at lp = 3 came out with a negative lag at every corner (−1.28 us at tt, −1.60 us at ss_cold, −0.99 us at ff_hot and −1.15 us at ss_hot_1v62). At tt its denominator 1 + s τ1 + s² τ2 then has a minimum near 55 kHz, where it lifts g_m by 2.2 times. At ss_cold the three added runs took 80 s of CPU (36.5, 25.3 and 18.5 s, each deck repeated alone from its run folder), while the whole bench took 263 s before the change (cpu_s, signoff sim of the model bench, 2026-12-25).

## 2. Cause

The slice's internal poles follow its tail down. At tt the follower's phase at 10 kHz is −36° at lp = 3 against −5° at lp = 0. Above the first internal pole the measured current, which also holds the drive of the out well, is far from the second-order form, and a fit up to 100 kHz trades τ1 against τ2.

At ss_cold every point of a block run's dc sweep needs dynamic gmin stepping (184 of 184 operating points in each follower run, 185 in the core run). The stepping is also there with the bias cell as it was before G3's tails moved onto vb3, but each point is cheaper with it: the core run at ss_cold took 8.9 s with that cell against 40 s now (scratch deck, the same header and cells otherwise). The cause of the stepping was not found. itl2 = 1000, rshunt, gmin, reltol, vntol and abstol options each left it in place.

## 3. Fix

The follower's g(s) is fitted up to 100 kHz / 2^lp (100, 50, 25 and 12.5 kHz), which gives positive lags that grow about as 1/g_m (3.58, 6.23 and 10.9 us at lp = 1 to 3 at tt). Settings 1 to 3 sweep the transfer in 20 mV steps. Refitting the 5 mV sweeps of the tt and ss_cold runs at every fourth point moved g_m by less than 0.01 % and V_L by less than 0.05 %. The added runs then took 7.8, 25.4, 18.7 and 13.7 s at tt, ss_cold, ff_hot and ss_hot_1v62. lp = 0 keeps its 5 mV sweep and its 100 kHz fit, so its figures are those of the bench before the change.

## 4. Open

The gmin stepping at ss_cold remains in every block run that holds the bias cell, and the core and servo_return runs take about 40 s each there.
