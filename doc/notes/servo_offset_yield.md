# Servo offset at ss_cold

## 1. Failure

With G4 at 1 nA and its devices at 4 to 120 um2, the output's differential offset after the servo reached −119 mV in one of the first 20 yield samples at ss_cold (signoff sim yield, schematic), with a sigma near 40 mV. The servo holds outp − outn at G4's own offset, and a well input multiplies its threshold mismatch by about kappa/(1 − kappa), near 4.

## 2. Fix

G4 runs at about 4 nA (5.7 nA at tt, see model_bins.md) with four times the device area, C_S is 16 pF, and f_HP stays at 7.6 to 14.5 Hz. The leakage margin at 85 C is unchanged, since current and area grew together. The yield bench's figures are in the design review table.
