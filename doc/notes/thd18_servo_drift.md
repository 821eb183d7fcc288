# THD at code 3 and the servo's drift

## 1. Failure

thd_18db read −54.06 dB at ff_hot and −54.11 dB at ss_hot_1v62 in the
clean-clone run of 2026-12-25 (commit 0926f7c, tran18, gm_core extracted),
against the design's aim of −55 dB. The row's own limit of −46 dB is met. At
ff_hot the figure was −56.2 dB before the bias-line switches were made long.

## 2. Cause

tran18 clears fast at 2 ms and takes the harmonics over four periods from 4
to 8 ms with a rectangular window, removing only the mean. The servo is
still settling from its fast-mode offset there, so outp − outn carries a
slow drift. Over a rectangular window a ramp is a sawtooth at the window's
own frequency, whose lines fall on every harmonic bin of the tone.

The run's own records show it. The same resampled window of each
tran.dat was fitted by least squares with an offset, a ramp and the
fundamental, the offset and ramp were removed, and the harmonics 2 to 9
were taken as eurygain/harmonics.py takes them (a scratch script on the
records, not a bench of the project):

| Corner | Ramp over the window | THD as the row reads it | THD less the ramp | hd2 / hd3 less the ramp |
|---|---|---|---|---|
| tt | 2.60 mV | −57.39 dB | −61.82 dB | −72.0 / −62.3 dB |
| ss_cold | 1.46 mV | −56.99 dB | −58.74 dB | −73.8 / −59.0 dB |
| ff_hot | 5.42 mV | −54.06 dB | −63.53 dB | −72.1 / −64.2 dB |
| ss_hot_1v62 | 2.91 mV | −54.11 dB | −56.88 dB | −68.1 / −57.2 dB |

At ff_hot, where the highpass edge is highest and the drift largest, the
ramp alone moves the figure by 9.5 dB. With the ramp removed the figure
lies at −56.9 to −63.5 dB over the four corners, every one inside the aim.

## 3. Fix

Not made. The row keeps its window and its mean-only removal, and the aim
stays listed with these figures (aim_thd_18db_ff_hot). A design change that
lands the fast-mode offset where the normal mode settles, or a later
window, which costs tran18 about 500 time points a millisecond at its 2 us
step, would each remove the drift from the window.
