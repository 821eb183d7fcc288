# Device sizes the kit's models refuse

## 1. Failure

Three sizes stopped ngspice with a BSIM4 parameter check at the locked corners: nfet_01v8_lvt w=6 nf=2 l=20 (3 um fingers, Pclm negative, wlr_servo's old bump pair), nfet_01v8_lvt w=4 nf=4 l=8 (1 um fingers, Vsat negative) and pfet_01v8 w=3 nf=3 l=8. pfet_01v8 w=1.5 l=20 failed the same way in a noise study. A G4 divider rebuilt at a third of a finger left the servo at its rail at ff_hot (outp − outn of 135 mV, operating point of the channel without the register, scratch deck), and was not pursued.

## 2. Fix

Multi-finger devices of those sizes are written as repeated single-finger instances. The G4 divider keeps its w=10 nf=10 diodes with w=1 nf=1 outputs, a pairing whose ratio the models do not hold by count: at tt the 0.4 ibias step carries 8.2 nA a finger against 10 nA meant, and G4's tail 5.7 nA against 4 nA (2.9 nA at ss_cold, 5.8 nA at ff_hot; same deck). G4's current sets only f_HP and the servo's settling, so the error is left in and the figures of those rows include it.
