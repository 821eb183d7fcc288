# Model block runs: gmin stepping at every point of a sweep

## 1. Failure

At ss_cold every point of the model bench's dc sweeps in the block runs that hold a bias cell needed dynamic gmin stepping, 370 notes in the core run's log, which was already so in the sign-off run of 3db7f89. With G3's new bias line in the bias cell the core run grew from 13.5 to 24 s of CPU and the model bench at ss_cold from 96 to 305 s (scratch runs of 2026-12-25).

## 2. Cause

Not found. With gmin at 1e-13 S in place of ngspice's default 1e-12 S the core run's sweep converges at every point without stepping, while rshunt, abstol and a larger itl2 left it as it was.

## 3. Fix

Every model block run that holds a bias cell sets `.option gmin=1e-13`. The core run at ss_cold then took 2.9 s with the same κ to six digits, and the model bench 218 s with noise_delta_db −0.0730 against −0.0724 dB. The follower runs still step at every point with any gmin tried, and are left so.
