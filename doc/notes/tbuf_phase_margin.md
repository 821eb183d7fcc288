# Test buffer phase margin, first netlist

## 1. Failure

The first tbuf netlist used a nulling resistor close to 1/g_m of the output pFET (res_high_po, w = 0.35 um, l = 40 um, about 37 kOhm) and a 38 um × 38 um MIM capacitor (about 2.9 pF). Its zero then sat far above the crossover and only cancelled the right-half-plane zero. With xm6 at 1.6 uA (g_m about 28 uS) the 20 pF load puts the output pole near 220 kHz, which is where the loop crossed unity. The tbuf_stb bench gave the following margins, two of them under the specification's 50 degrees.

| Corner  | Crossover (kHz) | Phase margin (deg) |
|---------|-----------------|--------------------|
| tt      | 202             | 49.2               |
| ss_cold | 168             | 53.9               |
| ff_hot  | 230             | 47.0               |

## 2. Fix

The resistor was lengthened to l = 300 um (about 280 kOhm), which moves its zero into the left half plane near the load pole. The capacitor was reduced to 30 um × 30 um (about 1.8 pF), and the first-stage mirror was lengthened to w = 8 um, l = 2 um for DC gain. The bench (signoff sim, schematic) now gives these figures.

| Corner  | Crossover (kHz) | Phase margin (deg) | Loop gain at 1 kHz (dB) |
|---------|-----------------|--------------------|-------------------------|
| tt      | 344             | 74.8               | 52.2                    |
| ss_cold | 297             | 79.8               | 50.1                    |
| ff_hot  | 372             | 69.7               | 53.1                    |

The same bench run by hand at the crossings (ss at 85 C, ff at −40 C and 1.62 V, ss_cold with res and cap low, ff_hot with res and cap high, ff_hot at 1.62 V) gave 64.5 to 83.5 degrees. With the input moved to vcm ± 0.2 V the lowest margin found was 60.3 degrees (ss_cold with res and cap low, input at vcm − 0.2 V).

## 3. Gain at 1 kHz

The loop gain at 1 kHz is about 50 to 53 dB, which is below 60 dB. The follower error is still small, because near 1 kHz the loop gain is almost in quadrature and the magnitude error follows from the DC loop gain of about 60 dB. A hand-run transient of tbuf alone (schematic) with 400 mVpp at 1 kHz on out, fitted at 1 kHz, gave the following gain from out to atb into 20 pF ∥ 1 MOhm.

| Corner  | Gain (dB) | Supply current with the load (uA) |
|---------|-----------|-----------------------------------|
| tt      | −0.0071   | 2.26                              |
| ss_cold | −0.0078   | 1.82                              |
| ff_hot  | −0.0090   | 2.66                              |

The supply current includes the 200 nA (at 27 C) bias into ibuf and about 1.2 uA delivered into the 1 MOhm load.

## 4. Sign of the loop

An ideal two-pole follower with its loop gain inverted at DC first read 264 degrees in the bench, which would pass any lower limit. The bench now subtracts 360 degrees when the real part of the loop gain at 1 Hz is negative, so that case reads −95.6 degrees. Ideal two-pole followers with A0 = 1000 and poles at 100 Hz and 1 MHz or 300 kHz read 84.37 and 72.43 degrees, against 84.37 and 72.44 degrees calculated, and a loop that never reaches unity gain leaves pm_deg without a value.
