# Noise at ff_hot with lvt well inputs

## 1. Failure

The resistor-degenerated slice first used pfet_01v8_lvt for W, whose kappa of 0.84 put V_L at 1.05 to 1.08 V at ff_hot. Input-referred noise at code 3 read 98.6 uVrms at tt and 129.7 uVrms at ff_hot against 120 (channel noise deck without the register, schematic). A breakdown of the output noise at ff_hot gave the eight G1 slices 50 %, their load fingers 18 %, G2 6 %, the G3 slices and mirrors 14 % and cm_sense's trim about 3 %.

## 2. Fix

W is pfet_01v8, whose lower kappa gives V_L of 0.54, 0.77 and 0.94 V at ss_cold, tt and ff_hot (slice bench). cm_sense's fixed sources were cut to a third of a finger, since their noise is differential. Noise reads 84 uVrms at tt and 110 at ff_hot. The cost is a larger s (−0.82 /V at ss_cold against −0.55), which the tighter common-mode ripple pays for, and 0.22 to 0.25 V of tail headroom at ss_cold, within which the tail units hold their current to 0.03 % at full scale (headroom bench). Both figures are the schematic's.
