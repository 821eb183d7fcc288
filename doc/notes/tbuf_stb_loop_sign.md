# Loop sign in the tbuf_stb bench

## 1. Measurement

The tbuf_stb bench takes the follower response H = v(atb)/v(x) from an ac sweep of 1 Hz to 100 MHz and forms the loop gain T = H/(1 − H). The phase margin is 180 degrees plus the unwrapped phase of T where |T| falls through 1. Because the unwrapped phase starts at whatever the first point gives, 360 degrees are subtracted when the real part of T at 1 Hz is negative, so that a loop inverted at DC cannot pass.

## 2. Failure

The sign is read correctly only while the phase of T at 1 Hz lies within ±90 degrees. An ideal two-pole amplifier A0/((1 + s/p1)(1 + s/p2)) with A0 = 10^4, p1 = 0.2 Hz and p2 = 2 Hz was run in place of the buffer (tests/cases/standin_tbuf_loop.spice). At 1 Hz its phase is already past −90 degrees, and the bench gave the figures below.

| Loop         | Calculated margin (deg) | pm_deg (deg) |
|--------------|-------------------------|--------------|
| non-inverted | 1.99                    | −358.0       |
| inverted     | none (positive at DC)   | 182.0        |

The inverted loop passes the 50 degree limit, and the correct loop reads 360 degrees low. Both cases are tests in tests/test_bench_measures.py.

## 3. Present buffer

The tbuf netlist at tt, run by hand with the bench also printing the first point, has a loop phase of −0.17 degrees and a loop gain of 61.8 dB at 1 Hz. Its margin of 74.8 degrees is therefore read correctly, and the failure only concerns a loop with two poles below about 1 Hz.

## 4. Fix

The sweep now starts at 1 mHz (`ac dec 50 1m 100Meg`). Both cases of Section 2 then read correctly on the stand-in (1.99 degrees, and −178 degrees for the inverted loop), and the tbuf netlist at tt still gives 74.814 degrees.
