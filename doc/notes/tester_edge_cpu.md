# Tester edge readings: CPU time and the integrator's warping

## 1. Failure

With the 10 kHz tone read over fifty periods on outn and on outp, a tester sample took 6511 time points and 122.5 s of ngspice CPU alone at ss_cold, against 2858 points and 57 s without the edge readings, which would have put the 40 samples of the sign-off about 2,500 s over their old time. With breakpoints every 25 us during the 10 kHz tone the tester also read the edge 1.04 % below the direct ac edge (scratch runs of 2026-12-25, gm_core extracted).

## 2. Cause

The step control takes about 30 points a period of the 10 kHz tone, so each millisecond of it costs about 300 points. At that step the trapezoidal integrator warps the frequency of the channel's poles by about (ωh)²/12, which reads as a ratio about 0.7 % low at the edge, where the gain falls steeply.

## 3. Fix

The 10 kHz readings are five periods each, 0.2 ms after the tone starts, with breakpoints every 10 us, so the tone lasts 2 ms. The tester then read the edge 0.47 % below the direct ac edge, within its stated error, and the stated error is worked out from the short records themselves (production test document, Section 5).
