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

## 5. The lowpass setting

The clean-clone run of commit 0926f7c (2026-12-25), the first with the
lowpass setting, the 3-bit trim and the tester's edge frames, took 35 min 59
s and 243 min 41 s of user CPU (14,621 s) on the 8-core machine, against
9,531 s for commit 3db7f89. Both configurations ended in SIGNOFF PASS. The
file times of its run folders, each one ngspice thread with eight runs at
once, give the following.

| Bench | Runs | Time (s) | Largest run (s) |
|---|---|---|---|
| tester | 40 | 3,931 | 117 |
| tran18 | 4 | 3,173 | 805 |
| yield | 40 | 2,312 | 65 |
| tbuf | 4 | 1,648 | 430 |
| model | 4 | 820 | 232 |
| tran0 | 4 | 512 | 132 |
| cmfb | 16 | 402 | 31 |
| ac | 16 | 393 | 28 |
| lp_ac | 24 | 150 | 9 |
| flow | 1 | 146 | 146 |
| noise | 4 | 133 | 42 |

The run's own decks, repeated from their run folders with one to four runs
on the machine, took less CPU than inside the run: a yield sample 39.5 s
against 61 s, tbuf at tt 311 s against 430 s, tran18 at tt 625 s against
791 s, and a tester sample's two ngspice runs 80 s against 86 s. With eight
runs at once every run slows by a fifth to a half, so the user time of the
8-core run overstates what a 2-core machine spends.

Every operating point of the yield and tester direct decks failed the 100
plain Newton iterations before dynamic gmin stepping converged. Those decks
now set noopiter, and the tester's direct deck solves with KLU like the
others. On sample 1 a yield run fell from 39.5 to 36.0 s and the direct run
from 18.7 to 10.7 s, and on sample 28 the yield run from 38.2 to 34.5 s,
with the same figures to the printed digit except two settled outputs that
moved by 0.1 uV (scratch runs, 2026-12-25). .save of the read vectors alone
cut tbuf at tt by 4 % and was not taken.

The next clean-clone run (commit baf35bc, 2026-12-25), with those two
decks changed, was pinned to two cores of the machine (taskset, so that
nproc and signoff's -j read 2), as a 2-core CI machine would run it. It
took 77 min 33 s and 150 min 11 s of user CPU (9,011 s), and ended in
SIGNOFF PASS on both configurations with every row's figure equal to that
of commit 0926f7c. Its run folders give the following, two runs at once.

| Bench | Runs | Time (s) | Largest run (s) |
|---|---|---|---|
| tester | 40 | 2,142 | 58 |
| tran18 | 4 | 2,061 | 523 |
| yield | 40 | 1,365 | 40 |
| tbuf | 4 | 1,078 | 283 |
| model | 4 | 541 | 159 |
| tran0 | 4 | 364 | 93 |
| ac | 16 | 229 | 19 |
| cmfb | 16 | 200 | 16 |
| flow | 1 | 129 | 129 |
| noise | 4 | 75 | 21 |
| lp_ac | 24 | 70 | 4 |

A tester sample's two ngspice runs took 44 to 56 s, 52 s on average. The
8-core figure of 14,621 s is therefore mostly the cost of eight runs at
once, and the budget of about 11,000 s of user CPU holds on two cores.

## 6. The mismatch THD rows

The clean-clone run of commit a85f7e2 (started 2026-12-25), the first with
the thd_mm bench (20 transients: ten mismatch samples at ss_cold at each of
two cases), was pinned to two cores as above. It took 71 min 43 s and 136
min 57 s of user CPU (8,217 s), and ended in SIGNOFF PASS on both
configurations. Its run folders give the following, two runs at once.

| Bench | Runs | Time (s) | Largest run (s) |
|---|---|---|---|
| tran18 | 4 | 1,823 | 494 |
| tester | 40 | 1,346 | 44 |
| thd_mm | 20 | 1,297 | 77 |
| yield | 40 | 1,036 | 29 |
| tbuf | 4 | 949 | 250 |
| model | 4 | 413 | 128 |
| tran0 | 4 | 301 | 77 |
| ac | 16 | 181 | 13 |
| cmfb | 16 | 101 | 7 |
| flow | 1 | 95 | 95 |
| lp_ac | 24 | 60 | 3 |
| noise | 4 | 53 | 16 |

Every bench that both runs share took 12 to 50 % less time than in the run
of commit baf35bc (tester 1,346 against 2,142 s, tran18 1,823 against
2,061 s, cmfb 101 against 200 s), on decks whose solver options did not
change. The causes were not separated: the machine's pace and cm_sense's
new trim, which changed every deck's netlist, may both count. Scaled to the earlier run's pace, thd_mm's 1,297 s
would add about 1,500 s to that run's 9,011 s, near 10,500 s, which is
still inside the budget of about 11,000 s but leaves little room.
