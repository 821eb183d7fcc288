# Second harmonic from a one-sided bump stack

## 1. Failure

The first differential slice had one bump stack, the device on gp above the device on gn. At tt, code 0, 400 mVpp, outp − outn carried −44.6 dB of second harmonic, and amp and amp_n each carried 9.5 and 8.3 mV at 2 kHz, 13 % apart. The stack is not symmetric in gp and gn: its upper device has body effect and a larger drain voltage, so the bump current and the arm currents have an even-order part that does not cancel between the two sides. Figures are from a transient of the channel with the register replaced by fixed control levels (schematic, scratch deck outside the project).

## 2. Fix

The bump is two stacks of single GM fingers with the gate order swapped (wlr_ota xba1, xba2 and xbb1, xbb2), which keeps w = 2 by count. The same run read −77.6 dB of second harmonic and −55.4 dB THD. wlr_servo uses the same arrangement so that the servo does not rectify the output swing.
