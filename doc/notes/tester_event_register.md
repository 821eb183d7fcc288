# Tester bench on an event-driven register

## 1. Failure

With the register as kit cells at transistor level, each of the tester's 21 frames cost about 93 s of CPU and a mismatch sample 46 to 64 minutes (doc/notes/tester_frame_cost.md), so the 40 samples of tester_agree could not run in CI. Running the register as its Verilog in ngspice's d_cosim with Icarus met five further faults on the way, each seen in scratch runs of sample 1 and 2 at ss_cold with gm_core extracted.

| Fault | Seen as |
|---|---|
| Icarus runs once a process | after the first analysis every later one printed "This VVP simulation has already run and can not be reused", and the register's outputs stayed at 0 |
| d_cosim outputs are 0 at the operating point | the transient's operating point had every select and its complement low, so the mux's pFETs tied outp, outn and vcm together (outp − outn 7.95 mV against 19.84 mV) |
| the direct run on the kit-cell register | 4 operating points and 4 ac analyses took 70 s, most of it the flops' 1,000 transistors in gmin stepping |
| time reversal in the Icarus shim | "Error: time reversal (0.00301051->0.002746570067) in Icarus Shim VPI!", 2 to 36 times a run |
| XSPICE lowers trtol to 1 | "Reducing trtol to 1 for xspice 'A' devices", 4073 against 2880 time points |

## 2. Cause

libvvp keeps one simulation a process. d_cosim sets its outputs at 0 until the transient starts Icarus, so an output that reset holds high is wrong at the operating point. A d_cosim output that changes between two time points truncates the analog step, and when ngspice rejects the shortened step as well it steps back before the time that Icarus has reached, which the shim cannot undo. sdo changes on most sclk edges, so nearly every frame carried that risk. ngspice cuts the step to a tenth of the gap after every breakpoint, so the old 50 us comb in the tone cost 4 to 5 points every 50 us.

## 3. Fix

- The test-mode transient is the only analysis of its run (benches/tester.sp). The direct ac runs first in a run of its own (benches/tester_direct.sp) with the register replaced by its reset levels (benches/ctrl_reset.spice), and reads its offsets from the operating point that the ac kept (keepopinfo). Neither register model holds a device that draws mismatch, and xctrl is the last instance of the channel, so both runs draw the same sample: the transient's outp − outn at its start lies within 0.03 uV of the direct operating point's.
- benches/ctrl_cosim.sv sends the four reset-high outputs inverted and benches/ctrl_cosim.spice inverts them back, so the operating point is the reset state at code 0.
- sdo stays inside the wrapper. The bench puts a breakpoint at every rising csn, where all of the register's outputs change, so Icarus never runs ahead of a step that ngspice may reject. No time reversal was printed in any run since, and the bench fails on any line that starts with "error".
- The deck sets xtrtol = 7, the trtol of every other bench.
- The comb in the tone is 250 us apart, about 20 points a period of 1 kHz, above the 16 that the procedure asks.
- The pins rst_n, sclk, csn and sdi are a d_source stimulus written from the frame table (scripts/frames.py, register = "event"), each change at the time where a kit-cell bench's 20 ns edge crosses half the supply. The output bridges ramp over each output's 10 to 90 % edge of the kit cells at ss_cold divided by 0.8 (30 ps for sel_outp to 1.37 ns for en4), from a transistor-level run of two frames on the board with the long bias-line switches (sample 1, gm_core extracted, 29 minutes of CPU for 40 us).

A sample then costs about 2,900 time points, most of them in the fast-settle transients after each code change (about 220 a code) and the eight tone windows (about 100 each). Sample 1 took 57 s of CPU alone (9 s the direct run, 48 s the transient). In the clean-clone CI run of 2026-12-25 (commit 3db7f89) the 40 samples took 43 to 88 s each, 59 s on average, with eight runs at once, and the whole .ci/run took 23 min 31 s and 9,531 s of user CPU (doc/notes/ci_cpu_time.md).
