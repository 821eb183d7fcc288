# CI time with the tester inside it

## 1. Failure

The first clean-clone run of .ci/run with the tester's 40 samples inside the sign-off took 43 min 8 s and 306 min 24 s of user CPU (18,384 s) on the 8-core machine, against the project's budget of about 11,000 s, so a 2-core machine would have run past 120 minutes. The run folders gave tran18 5,902 s (four runs), yield 3,541 s, tbuf 2,944 s, tester 2,917 s, tran0 666 s and ac 564 s.

## 2. Cause

tran18 and tbuf spend most of their time in the kit-cell register's frames, paced every 0.5 ns for 30 ns after each edge: the tran18 run at tt held 19,597 time points, 16,096 of them in its two frames. Every bench solved with ngspice's default sparse solver. With eight runs at once each run also takes longer: eight copies of a 1.5 ms tran0 took 29 to 37 s of CPU each, against 25 s for one alone (scratch runs, 2026-12-25).

## 3. Fix

tran18 and tbuf pace at 1 ns over the 20 ns edge, the longest step and shortest window that scripts/frames.py allows, and every op, ac and transient bench uses KLU (the noise benches keep the default solver, which .noise needs). The ac and yield benches take their offsets from the operating point that ac keeps, one operating point a code instead of two. On the same netlists tran18 at tt fell to 13,268 time points with the same figures to the printed digit (THD −57.4097 dB, gain error −0.0604 dB), and yield, ac, cmfb and tran0 gave the same figures as before.

The next clean-clone run (commit 3db7f89, 2026-12-25) took 23 min 31 s and 158 min 51 s of user CPU (9,531 s), and ended SIGNOFF PASS on both configurations. Its 40 tester samples took 43 to 88 s of ngspice CPU each, 59 s on average, with eight runs at once.

## 4. Twelve-bit frames

With the register at twelve bits a frame has 26 paced edges instead of 18.
`signoff sim signoff/eurygain.toml tran18 --corner tt` on 2026-12-25 (gm_core
extracted, the other cells from their schematics) held 17,351 time points
against 13,268, and 13,201 of them lie in its two frames. A rising sclk edge
costs about 300 points and a falling one about 180. The command took 930 s of
CPU, and tbuf at tt took 450 s for 8,531 points. tran18 read a THD of
−57.402 dB and a gain error of −0.0626 dB, against −57.410 dB and −0.0604 dB
in the run of Section 3, which came before the lowpass setting changed the
bias cell. tbuf read −0.0070 dB.

The pacing was kept. Its 1 ns step over the whole 20 ns edge is the least
that doc/notes/logic_ngspice_step.md allows, and a shorter edge, a falling
edge left unpaced or a coarser comb would clock the register under easier
conditions than before.
