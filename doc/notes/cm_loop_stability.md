# Common-mode loop phase margin

## 1. Failure

The first cm_sense had a proportional trim, mirrored from the reference arms' diode, and an integrating trim on a 0.5 pF node for the few percent by which the slices' arms and their load fingers differ. The integrator's zero fell near 160 kHz, above the loop's 30 kHz crossover, and the loop, opened at cm_sense's wells, had 6 to 8 degrees of margin at tt and ss_cold. The next form, one high-impedance node cmi with Miller capacitors from amp and amp_n, had 32 to 34 degrees, because the trim sinks were GM fingers whose 2 pF of gate capacitance on cmi pulled the split pole down to about 10 kHz. Figures are from an ac run of the channel with the register replaced by fixed control levels (schematic, scratch deck outside the project).

## 2. Fix

The trim sinks are small (1/4 um), the sense and reference arms form one amplifier into a single mirror (which also halved the offset, see cm_offset_gain_error.md), the sense degeneration is 0.9 MOhm (I R / U_T near 2.5) and the Miller capacitors are 1 pF a side. The cmfb bench reads 58.3 to 66.2 degrees at tt, ss_cold and ff_hot, codes 0 and 3 (signoff sim, schematic). The Miller capacitors load amp and amp_n by 1 pF each in differential mode, which pulled the lowpass edge to 9.1 kHz at tt until C_A was cut from 1.15 to 0.34 pF.
