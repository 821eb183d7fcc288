# Test bus leakage with the buffer off

## 1. Failure

With bus_sel at 0 the buffer is meant to leave atb at high impedance. The power-down held the output pFET xm6 at a gate-source voltage of zero, and xm6 is a low-Vt device of w = 32 um, l = 1 um. The tbuf_off bench (benches/tbuf_off.sp, tbuf alone, schematic) forces atb from 0 V to vdd with the mux open and reports the largest current at atb. It gave the figures below.

| Corner  | atb_leak_pa |
|---------|-------------|
| tt      | 141.6       |
| ss_cold | 3.2         |
| ff_hot  | 38508       |

At ff_hot the off buffer pushed 38.5 nA into atb held at 0 V, and about 25 nA at vcm, which is 25 mV across the 1 MOhm bus load. The runs were `signoff sim` of tbuf_off at tt, ss_cold and ff_hot, with the bench added to a scratch configuration that includes signoff/eurygain.toml.

## 2. Fix

A standard-Vt pFET header (xhead, w = 16 um, l = 0.5 um) was placed between vdd and the source of xm6, driven by buf_en_n. When the buffer is off, the header and xm6 form an off stack, and xm6 is also reverse biased because its source falls below its gate. When the buffer is on, the header is about 570 Ohm against the 36 kOhm of 1/gm of xm6 and drops about 1 mV at tt. The same runs now give the following figures.

| Corner  | atb_leak_pa |
|---------|-------------|
| tt      | 4.4         |
| ss_cold | 3.2         |
| ff_hot  | 35.8        |

The header costs about 0.6 degrees of phase margin. `signoff sim signoff/eurygain.toml tbuf_stb --corner tt,ss_cold,ff_hot` (schematic) gave 74.8, 79.8 and 69.7 degrees without it and 74.3, 79.1 and 69.2 degrees with it.

A header of w = 8 um and l = 0.15 um was tried first. A hand-run dc sweep of tbuf alone at ff_hot (schematic, atb from 0 V to vdd) still gave 2.8 nA at atb = 0 V, because the short header leaks enough to hold the source of xm6 near vdd.
