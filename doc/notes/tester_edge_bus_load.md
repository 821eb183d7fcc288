# Lowpass edge read through the test bus

## 1. Failure

The lowpass trim reads the edge from the ratio of the 10 kHz and 1 kHz tones
on outp and outn through the test buffer. Read that way, the edge at code 0
comes out about 0.6 % below the edge of the channel with the bus off. The
selected output's own gain at 10 kHz over 1 kHz drops by 0.026 to 0.032 dB
when the bus is switched onto it, and the slope of the edge against the ratio
is about 1.8 near 10 kHz. The trim step's noise term is 0.41 to 0.64 % (3σ)
at the same edge, so the shift is of the same size as the error it states.

The figures are from scratch runs of 2026-12-25. The bus_noise deck of
`signoff sim signoff/eurygain.toml bus_noise --corner CORNER --at code=0` was
rerun with the register as static levels, the bus off, on outp and on outn,
and an ac sweep in place of the noise analyses (gm_core extracted by Magic,
the other cells from their schematics). The edges with the bus off were
10256, 9802, 11357 and 10108 Hz at tt, ss_cold, ff_hot and ss_hot_1v62, and
the differential edge fell by 28 to 35 Hz with the bus on one output.

| Corner      | Load on outp (dB) | Load on outn (dB) |
|-------------|-------------------|-------------------|
| tt          | −0.02893          | −0.02891          |
| ss_cold     | −0.03156          | −0.03157          |
| ff_hot      | −0.02566          | −0.02564          |
| ss_hot_1v62 | −0.02758          | −0.02754          |

## 2. Cause

The selected output carries the mux switch, the bus node and the gate of
the buffer's input pair (xm1) beside C_F and the pin. The added capacitance
lowers that output's pole while it is read. In normal operation the bus is
off, and the trim table describes the channel in that state.

## 3. Fix

The procedure divides the ratio read by the bus's own response at 10 kHz
against 1 kHz, which holds this load term and the buffer's closed-loop gain
(tester/bus_response.toml). It takes the middle of the range at the corner
named, or over every corner, and adds half the width of that range to the
stated edge error. Over the four corners the correction is −0.0283 dB, and
the half width adds 0.1 % at 10.28 kHz.
