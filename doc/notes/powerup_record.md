# Power-up record shorter than the servo's settling

## 1. Failure

The power-up bench recorded 60 ms after vdd rose. At tt srv was still 10.5 mV from its operating point at the end of the record, so the settling script stopped with an error and the bench printed no settling time (`signoff sim signoff/eurygain.toml powerup --corner tt`, schematic). srv's error halved about every 10 ms, a time constant near 15 ms at f_HP = 12 Hz, and started near 0.5 V. At ss_cold the same bench then failed on amp's common mode, which settles 5.4 mV above vcm, because the band was taken around vcm rather than around the settled value.

## 2. Fix

The record is 150 ms, about seven of the servo's time constants at ss_cold. amp's common mode and srv are both measured against their values at the operating point, which the deck takes from the same sources at full supply before the ramp, and amp's offset from vcm is printed beside them as its own figure.
