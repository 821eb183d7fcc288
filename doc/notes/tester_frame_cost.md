# Register frames set the tester bench's CPU time

## 1. Failure

The tester bench was to take about 90 s of CPU a mismatch sample. The test sequence needs 21 register frames (five a code and one for the buffer calibration), and a single frame on the whole IP takes more than that. The figures below are from hand runs of one-frame decks and of the tester deck on the netlists of `signoff sim signoff/eurygain.toml tester --corner ss_cold`, sample 1, gm_core extracted, one ngspice thread.

| Deck | Pacing comb | Solver | Time points | CPU time (s) |
|---|---|---|---|---|
| one frame (0x04) and 4 ms | 0.5 ns for 30 ns | default | 9359 | 122.9 |
| one frame (0x04) and 4 ms | 0.5 ns for 30 ns | KLU | 9351 | 105.3 |
| one frame (0x9E) and 200 us | 1 ns for 24 ns | KLU | 6967 | 92.9 |
| tester sequence, 21 frames, 451 ms | 1 ns for 20 ns | default | 115306 | 2745 |

In the first deck the 9 us of the frame held 7762 of the run's 8152 output points, while the 100 ms waits of the sequence take about a hundred steps each.

## 2. Cause

Each of a frame's 18 sclk and csn edges costs about 300 time points. The pacing comb puts a breakpoint every 0.5 ns for 30 ns, and ngspice cuts the step to a tenth of the distance to the next breakpoint after each one, so the comb alone gives about 9 points a ns, or 270 an edge. Where the flops switch, 1 to 2 ns into the edge's second half, the step control with chgtol=1e-16 adds 80 to 220 points more. Each point solves about 1500 MOSFETs, about 13 ms of CPU at ss_cold.

## 3. Fix

The tester's entry in the frame table sets its own comb, 1 ns apart over the 20 ns edge (scripts/frames.py reads pace_step_ns and pace_window_ns and refuses a step longer than 1 ns), which halves the comb's share, and the deck uses the KLU solver. The flops' own points are set by chgtol and stay. The five frames a code are the least that the procedure allows: fast set with the code, fast cleared, and one change of bus or short for each of the three further readings. The first 40-sample run stopped at signoff's default limit of 30 minutes a run with no figure from its first two samples, so the bench entry in review/tester.toml sets minutes = 120. A sample therefore takes 2745 s of CPU alone, and 3371 to 3850 s with six sessions at once (`make tester TESTER_SAMPLES=12 JOBS=6`, 2026-12-24), rather than 90 s, and the 40 samples of tester_agree 30 to 43 hours of one core. Closing the gap would need fewer time points a frame, which chgtol and the 1 ns rule fix, or fewer frames, which the procedure fixes.

## 4. Later fix

The tester bench now runs the register event-driven in d_cosim, and a sample takes about 60 s of CPU inside CI (doc/notes/tester_event_register.md).
