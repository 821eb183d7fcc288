# Servo transconductor starved by leakage at 85 C

## 1. Failure

G4 was first a copy of the main slice, whose input, degeneration and bump devices are 16 to 40 um wide for headroom at 200 nA. At ff, 85 C their junction and subthreshold leakage exceeded G4's 1 nA tail, the tail node fell to 0.1 V, and the servo lost control of the output. The ac bench (signoff sim at ff_hot, schematic) read out at 1.78 V against vcm = 1.38 V and a gain of 2.2 dB at code 0.

## 2. Fix

G4 is now wlr_servo, the same circuit with narrow long devices sized for a 1 nA tail. Its tail sits at 0.41 V at ff_hot and the servo holds out within 8 mV of vcm there (same run).
