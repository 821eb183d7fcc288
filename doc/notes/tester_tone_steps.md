# Tester tone read from three points a period

## 1. Failure

The first full run of the tester bench (hand run of its deck on the netlists of `signoff sim signoff/eurygain.toml tester --corner ss_cold`, sample 1, gm_core extracted) stopped with "code 0 outp tone: 10 samples over 2 periods". Between register frames the transient's largest step is 1 ms, and while the 1 kHz tone was on, ngspice's step control took steps of about 0.3 ms, so each 2 ms tone window held 10 time points. Read with the sample floor lowered to 4 for the test, the tester's gain fell 0.082 to 0.138 dB below the direct gain from .ac, the trapezoidal rule's error at three steps a period.

## 2. Fix

The bench now sets a breakpoint every 50 us while the tone is on, from the zero crossing where it starts to the end of the last tone window of the code. Each 2 ms window then holds 178 points. In a hand run of the same deck up to the end of code 0 the tester read −0.06743 dB against −0.06744 dB from outp − outn in the same transient and −0.06593 dB from .ac, so the transient differs from .ac by 0.0015 dB. The procedure refuses a tone record with fewer than 16 samples a period, so a run that strides again fails rather than reading low.
