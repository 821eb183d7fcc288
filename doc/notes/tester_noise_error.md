# Tester gain error without the channel's noise

## 1. Failure

The production test stated a fixed gain error of 0.01 dB at every code, made
up of the buffer's 1 kHz gain against its DC calibration and of the
calibration chord, the fit and the tone level. It read a tenth of full scale
(40 mVpp differential at the outputs) over two periods of 1 kHz. At that
tone the channel's own output noise gives the gain reading a 3σ of 0.17 dB
at code 0 and 0.23 dB at code 3 with the densities of ff_hot (procedure's
own figures for the densities of `make bus_noise`, 2026-12-25, gm_core
extracted). A part 0.45 dB from nominal could then be passed or failed
depending on the noise of its one reading.

## 2. Cause

The statement was taken from the tester bench, which reads the tone in a
transient analysis. ngspice's devices make no noise in a transient, so the
bench's readings agreed with the direct gain within 0.0023 dB and showed
nothing of the noise a part carries. The channel's output noise at 1 kHz is
2.2 to 5.1 uV/√Hz on each output over the codes and sign-off corners. The
least-squares amplitude of a record T long has a σ of about √(S/T), which is
near 1 % of the 10 mV on each output at code 3 over 2 ms.

## 3. Fix

The procedure now states its gain error at each code from the record itself.
The noise term is 3σ of the gain reading, taken from the normal matrix of
the tone fit, the density on each output (the channel's own from the
bus_noise bench plus the buffer's from the tbuf_noise bench) and the tone's
level. It uses the loudest corner at each code unless told one. The fixed
terms of 0.023 dB are added to it, including an estimated 0.013 dB of gain
compression at the new tone's level. The tone is now half of full scale
(200 mVpp differential at the outputs) over five periods, which gives 3σ of
0.019 to 0.025 dB and a stated error of 0.042 to 0.048 dB at ff_hot with
the densities of this release. The
verdict narrows the ±0.6 dB limit by the stated error, and a part in that
guard band is rejected with a note. The production test document, Section 4,
gives the densities and the stated error at each corner.
