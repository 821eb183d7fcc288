# eurygain production test

The production test reads every gain code and the settled outputs of a part
through its analog test bus alone. The tester holds the gain pins at code 0,
sets each code through the test register's override and reads atb into its
own 20 pF ∥ 1 MΩ load. A two-level reading of vcm calibrates the test
buffer, so its offset and gain drop out of every result. A reading of the
lowpass edge at 1 and 10 kHz gives the two lowpass trim codes. The
procedure is the Python package tester (tester/procedure.py), and the
command bench tester (tester/bench.py, deck body benches/tester.sp) checks
its verdict against a direct simulation of each sample of the yield row.

## 1. Test sequence

Each code is settled with the input short and fast-settle set. Fast is
cleared 3 ms later, and the first reading is taken 100 ms after that, so the
step that clearing fast leaves in the servo's offset has decayed (design
review, case S2). The tester then reads outp and outn with the input short,
clears the short and reads a 1 kHz tone on outn and then on outp. At code 0
it then reads a 10 kHz tone of the same level on outn and on outp, for the
lowpass trim (Section 5). After the last code it selects vcm and reads it at
two levels of its own vcm source.

Each frame is a 12-bit word of the test register with lp and lp_trim at
their reset value, 0, which is the lowpass setting that the direct run holds
too. The frames of code k follow in the table below, with times from the
code's first frame. Code 0 starts at 10 us and takes 120.1 ms with its two
edge frames, the other codes follow 118 ms apart, and the calibration frame
0x7E0 follows at 474.11 ms. The frames are kept in the
tester's entry of benches/frames.toml, field by field, and the bench takes
its reading windows from the same entry.

| Frame | Time | Word | Register state | Reading before the next frame |
|---|---|---|---|---|
| 1 | 0 | 0x960 + 512k | fast, override to k, outp on atb, short | none |
| 2 | 3 ms | 0x160 + 512k | override to k, outp on atb, short | outp, DC, 103.09 to 104.09 ms |
| 3 | 104.1 ms | 0x1A0 + 512k | outn on atb, short | outn, DC, 104.69 to 105.69 ms |
| 4 | 105.7 ms | 0x180 + 512k | outn on atb | outn, tone, 106.99 to 111.99 ms |
| 5 | 112.0 ms | 0x140 + 512k | outp on atb | outp, tone, 112.99 to 117.99 ms |

Code 0 adds the two frames below, with the 10 kHz tone, before code 1.

| Edge frame | Time | Word | Register state | Reading before the next frame |
|---|---|---|---|---|
| 6 | 118.0 ms | 0x180 | outn on atb, 10 kHz tone | outn, 10 kHz tone, 118.54 to 119.04 ms |
| 7 | 119.05 ms | 0x140 | outp on atb, 10 kHz tone | outp, 10 kHz tone, 119.59 to 120.09 ms |

The tone is a 1 kHz sine from a source with 1 kΩ in each input, started at
one of its zero crossings 1 ms before the first tone window of the code and
stopped at the end of the second. Its amplitude is 100 mV peak differential
divided by 2^k, so the outputs carry 200 mVpp differential at every code,
half of full scale, and each window holds five whole periods. The 10 kHz
tone has the same amplitude and starts at one of its zero crossings after
frame 6, and each of its windows holds five periods. The
calibration reads vcm at its nominal level, vdd − 0.6 V, and again after the
tester has moved it 50 mV lower.

## 2. Calculation

Every reading is a digitizer record of atb, taken as the table below
describes.

| Reading | Record | Result |
|---|---|---|
| vcm at two levels | 1 ms each, time average | buffer gain g and offset o |
| outp, outn with the input short | 1 ms, time average | output level (atb − o)/g |
| outp, outn tone | five whole periods or more, fit | output phasor at 1 kHz, divided by g |

The buffer gain is the change of atb over the change of vcm, and the offset
is atb at the nominal level less g times that level. Each output's offset is
its level less the nominal vcm, and the differential offset is outp − outn.

The tone fit is a least-squares fit of a sine and a cosine at 1 kHz, an
offset and a ramp over whole periods, in the phase of the tester's own
source. The ramp takes up the servo's slow recovery after the short is
cleared, which would otherwise leak into the amplitude. The differential
gain at code k is |P_outp − P_outn| over the source amplitude, where P are the
two outputs' phasors, and for antiphase outputs this is the sum of their
amplitudes. The gain error is that gain less 6.0206·k dB.

## 3. Verdict

A part passes when every reading in the table below is within its limit,
the limit itself included. The limits are those of the specification's
yield row, and the gain limit at each code is narrowed by the error that
the procedure states for that code's reading (Section 4). A part is passed
only when its gain would be within ±0.6 dB with the reading at its worst.

| Reading | Limit |
|---|---|
| gain error at each code k = 0 to 3 | ±(0.6 dB − stated error at code k) |
| outp − outn, input short, each code | ±100 mV |
| outp − vcm and outn − vcm, input short, each code | ±100 mV |

A gain error between the narrowed limit and ±0.6 dB lies in the guard band.
Such a part fails and is rejected, not read again, and the verdict carries a
note that names the code, its gain error and its stated error.

The offsets are judged against the yield row's limits as they stand,
because their noise is small. A 1 ms average of one output at the loudest
density of Section 4 (5.13 uV/√Hz at 1 kHz, ff_hot, code 3, taken flat
down to the servo's 10 Hz edge) has σ = √(S/2T) = 0.11 mV, so 3σ of
outp − outn, read from two averages, is 0.49 mV, half a percent of the
100 mV limit.

A reading that is missing, not finite, has sample times that do not rise,
spans fewer than five or not a whole number of periods, or holds fewer than
16 samples a period on average fails the test with an error and never gives
a verdict. The same holds for a buffer gain outside 0.9 to 1.1, for vcm
levels less than 10 mV apart, and for a noise density table that is
missing, unreadable or short of a density at any code.

## 4. Accuracy

### 4.1 Noise of the gain reading

The gain reading carries the noise of the channel's outputs. Each output
is read through the buffer as a record of its own, so the density on it is
the channel's output noise at that pin plus the buffer's own noise, and
the noise of the two records is independent whatever its correlation on
the part. For white noise of one-sided density S, each quadrature of the
fitted phasor has a σ of about √(S/T) over a record T long. The procedure
takes the exact figure from the normal matrix of its own fit, which holds
the record's sample times and the offset and ramp terms. Only the
quadrature along the phasor of outp − outn moves the gain, so the σ of the
gain reading is

σ_G = (20 / ln 10) · √(S_p·k_p + S_n·k_n) / A

where k_p and k_n are that quadrature's variance per unit density for the
two records (close to 1/T each), and A is the tone's differential amplitude
at nominal gain, the source amplitude times 2^k. A shorter record or a
smaller tone therefore states a larger error. A is taken at nominal gain
rather than from the reading, so the guard band of a code does not move
with the part's own gain.

The densities in the table below are from `make bus_noise` (`signoff sim
signoff/eurygain.toml bus_noise --at code=0,1,2,3` and `tbuf_noise`, at
tt, ss_cold, ff_hot and ss_hot_1v62), run on 2026-12-25 with gm_core
extracted by Magic, the other cells as schematic and the logic as kit
cells. The bus_noise bench runs .noise of the whole IP with the register in
reset and reads outp and outn single-ended at 1 kHz. The tbuf_noise bench
runs .noise of the buffer alone, biased by an ideal 200 nA PTAT current
into ibuf rather than by the bias cell, and fed through noiseless 600 kΩ sources, into the tester's
20 pF ∥ 1 MΩ, and refers its output noise to the selected input. The table
is committed as tester/noise_density.toml. The densities are in uV/√Hz,
and outn lies within 0.4 % of outp at every point.

| Corner | Code | outp | outn | outp − outn | buffer |
|---|---|---|---|---|---|
| tt | 0 | 3.030 | 3.028 | 4.187 | 0.148 |
| tt | 1 | 3.209 | 3.207 | 4.689 | 0.148 |
| tt | 2 | 3.538 | 3.536 | 5.555 | 0.148 |
| tt | 3 | 4.115 | 4.112 | 6.962 | 0.148 |
| ss_cold | 0 | 2.231 | 2.229 | 3.088 | 0.143 |
| ss_cold | 1 | 2.365 | 2.363 | 3.465 | 0.143 |
| ss_cold | 2 | 2.614 | 2.611 | 4.115 | 0.143 |
| ss_cold | 3 | 3.049 | 3.046 | 5.175 | 0.143 |
| ff_hot | 0 | 3.534 | 3.528 | 4.852 | 0.158 |
| ff_hot | 1 | 3.737 | 3.731 | 5.426 | 0.158 |
| ff_hot | 2 | 4.113 | 4.105 | 6.417 | 0.158 |
| ff_hot | 3 | 4.771 | 4.761 | 8.030 | 0.158 |
| ss_hot_1v62 | 0 | 3.200 | 3.193 | 4.250 | 0.165 |
| ss_hot_1v62 | 1 | 3.373 | 3.365 | 4.753 | 0.165 |
| ss_hot_1v62 | 2 | 3.694 | 3.685 | 5.624 | 0.165 |
| ss_hot_1v62 | 3 | 4.262 | 4.251 | 7.045 | 0.165 |

The procedure uses the loudest corner at each code, ff_hot at every code,
unless it is told a corner (`python3 -m tester.procedure READINGS --corner
CORNER`). The buffer adds at most 0.21 % to an output's density (ss_cold,
code 0).

### 4.2 Stated error

The stated error at each code is 3σ_G plus the fixed terms of the table
below, added linearly.

| Source | Bound | Evidence |
|---|---|---|
| buffer gain at 1 kHz against its DC calibration | 0.005 dB | the tbuf_stb bench reads −6.8e−6 dB at ss_cold (`signoff sim signoff/eurygain.toml tbuf_stb --corner ss_cold`, tbuf schematic) |
| calibration chord and tone fit | 0.005 dB | buffer_error_db of the tester bench, −0.00019 to −0.00006 dB over the 40 samples (Section 7) |
| tone level, half full scale | 0.013 dB | an estimate, a cubic's compression at half scale being 3/4 of its hd3 at full scale, which the thd_18db row bounds; a scratch rerun of sample 28's transient at a 50 us comb and trtol 1 read the tester's gain −0.012 to +0.007 dB from the direct ac over codes 0 to 3, inside it |

The tone is set so that 3σ_G is at most 0.05 dB at every code and corner.
It is 100 mV peak differential at the outputs (200 mVpp, half of full
scale) and is read over 5 periods of 1 kHz, the fewest that the reading
accepts. The table below gives the stated error at this tone, with 3σ_G in
parentheses, in dB. Its figures are the procedure's own, computed for
noiseless records of the tone at 64 samples a period with the densities
above.

| Corner | Code 0 | Code 1 | Code 2 | Code 3 |
|---|---|---|---|---|
| tt | 0.0390 (0.0160) | 0.0399 (0.0169) | 0.0417 (0.0187) | 0.0447 (0.0217) |
| ss_cold | 0.0348 (0.0118) | 0.0355 (0.0125) | 0.0368 (0.0138) | 0.0391 (0.0161) |
| ff_hot | 0.0416 (0.0186) | 0.0427 (0.0197) | 0.0447 (0.0217) | 0.0482 (0.0252) |
| ss_hot_1v62 | 0.0399 (0.0169) | 0.0408 (0.0178) | 0.0425 (0.0195) | 0.0455 (0.0225) |

With no corner named the guard band is therefore 0.042 to 0.048 dB, and a
part passes with gain errors within ±0.552 dB at code 3. Ten periods of the
same tone would give 3σ_G of 0.018 dB at code 3, at twice the tone's share
of the command bench's CPU time (Section 6). The earlier tone, a tenth of
full scale over two periods, gives 3σ_G of 0.15 to 0.20 dB at ff_hot, which
the earlier statement of 0.01 dB left out.

The transient bench of Section 6 is noiseless, because ngspice's devices
make no noise in a transient analysis. Its readings carry none of the
noise above, and its agreement with the direct verdict tests the sequence,
the calibration and the fit, never the stated error. The procedure's tests
(tests/test_tester.py) add white noise of the committed densities to
synthetic records and check that the spread of the gain reading over 300
seeds matches σ_G, and that parts 0.1 dB inside and outside ±0.6 dB get the
right verdict on every seed.

## 5. Lowpass trim

The lowpass is two real poles, one of G2's g_m on C_A at amp and amp_n and
one of G3's g_m on C_F at each output. The trim moves only the output pole,
because G3's tails draw K/8 of their reset current, with K = 8 + t trim
units at trim code t (−4 to +3). At lp = 0 the gain-stage pole lies just
above the output pole and damps the trim's effect on the edge. At the lower
settings the output pole lies well below it, and the same code moves the
edge further. The tester therefore reads the edge once, at lp = 0 and trim
0, and gives two codes beside the gain and offset verdict: t₀, which brings
the edge at lp = 0 nearest 10 kHz (Section 5.4), and t_low, which brings
the output pole back to its place in the trim table for lp = 1 to 3
(Section 5.6).

The host must write the code that belongs to the lowpass setting it
selects into the lp_trim field (bits 2:0, two's complement), as the table
below gives. The test register clears both fields on rst_n and has no
power-on reset, so rst_n must be held low while vdd comes up, and the host
must write both fields after every power-up.

| lp | Nominal edge | lp_trim | Printed as |
|---|---|---|---|
| 0 | 10 kHz | t₀ | lp_trim, lp_trim_field |
| 1 | 5 kHz | t_low | lp_trim_low, lp_trim_low_field |
| 2 | 2.5 kHz | t_low | lp_trim_low, lp_trim_low_field |
| 3 | 1.25 kHz | t_low | lp_trim_low, lp_trim_low_field |

A part passes the production test when it passes Section 3 and both
verdicts of this step.

### 5.1 Readings

With lp = 0 and lp_trim = 0, the reset values, and gain code 0 set through
the override, the tester reads a 1 kHz tone and a 10 kHz tone on outp and on
outn through the test buffer. Both tones come from the same source at the
same level, 100 mV peak differential as at code 0 in Section 1, and each
is started at one of its zero crossings. The four records are taken and checked as in
the table below.

| Reading | Record | Result |
|---|---|---|
| outp, outn, 1 kHz tone | five whole periods or more, 16 samples a period or more, fit | phasors at 1 kHz, divided by g |
| outp, outn, 10 kHz tone | five whole periods or more, 16 samples a period or more (160 kS/s), fit | phasors at 10 kHz, divided by g |

The fit and the buffer calibration are those of Section 2. A(f) is
|P_outp − P_outn| at each tone, and the edge reading is

r = A(10 kHz) / A(1 kHz) / B

where B is the bus's own gain at 10 kHz over 1 kHz (Section 5.3). The
buffer gain and the source level drop out of the ratio. The command bench
of Section 6 runs this step on the 1 and 10 kHz tones that it reads at
code 0 and prints both codes.

### 5.2 Trim table

The procedure takes the edge at every trim code, and the edge of each lower
setting at trim 0, from design runs at tt kept as tester/trim_table.toml
with the keys in the table below. The table is refused when it is missing
or unreadable, when a list does not hold exactly one entry for each of the
eight codes or the three lower settings, when the units are not 8 + t, when
the edges or the ratios do not rise with the code, when a ratio is 1 or
more, when it names no source, when its edge at trim 0 lies more than 3 %
from the shape of Section 5.3 at its own ratio, when the nominal edges are
not 5000, 2500 and 1250 Hz, or when a lower setting's edge lies more than
a factor of 2 from its nominal edge.

| Key | Meaning |
|---|---|
| source, netlist | where the figures come from |
| lp, gain_code | the run's setting (lp must be 0) and gain code |
| low_hz, high_hz | the two tones, 1000 and 10000 Hz |
| pole_ratio | gain-stage pole over output pole at trim 0 |
| codes | −4 to 3 |
| units | K at each code, 4 to 11 |
| edge_hz | the edge, 3.01 dB below the gain at low_hz, at each code |
| ratio | gain at high_hz over gain at low_hz at each code |
| settings | the lower settings, 1 to 3 |
| nominal_hz | their nominal edges |
| lp_edge_hz | the edge of each lower setting at trim 0, 3.01 dB below the gain at a tenth of its nominal edge |

The committed table was written by `make trim_table` on 2026-12-25 from
lp_trim runs at tt, 1.8 V, 27 C and gain code 0, with gm_core extracted by
Magic and the other cells from their schematics. The target runs lp = 0 at
every trim code and lp = 1 to 3 at trim 0, so it must be rerun after any
change to the bias cell. The pole ratio that fits the edges at lp = 0 is
1.23143, within 0.43 % at every code. The table below gives its figures
at lp = 0, with the edge factor s(t) = edge(t)/edge(0).

| Trim code | K | Edge (Hz) | s(t) | r(t) |
|---|---|---|---|---|
| −4 | 4 | 6503.0 | 0.6327 | 0.52213 |
| −3 | 5 | 7622.8 | 0.7417 | 0.59107 |
| −2 | 6 | 8615.6 | 0.8383 | 0.64439 |
| −1 | 7 | 9496.4 | 0.9240 | 0.68580 |
| 0 | 8 | 10278.0 | 1.0000 | 0.71822 |
| 1 | 9 | 10976.3 | 1.0679 | 0.74389 |
| 2 | 10 | 11598.8 | 1.1285 | 0.76445 |
| 3 | 11 | 12157.8 | 1.1829 | 0.78111 |

One trim unit moves the edge by 17.2 % from code −4 to −3 and by 4.8 % from
code 2 to 3, which is 0.69 to 0.48 times the unit's share of the tail
current, because the gain-stage pole does not move.

### 5.3 Edge estimate

The procedure reads the edge at trim 0 from r with the two-pole shape

|H(f)|² = 1 / ((1 + (f/p)²) (1 + (f/(a·p))²))

where a is the table's pole ratio. Across process both poles follow the
same bias, so a is held and only the output pole p is solved for
(brentq, p from 100 Hz to 10 MHz). The edge f_e(0) is then where |H| lies
3.01 dB below its value at 1 kHz, the specification's definition. It is
scaled by the table's edge at trim 0 over the shape's edge at the table's
own ratio, which is 1.00043 for the committed table. At the ratio of the
committed table, halving or doubling a moves the estimate by 0.05 or
0.16 %.

The bus's own response B at 10 kHz against 1 kHz has two parts. The buffer
itself gains slightly at 10 kHz. The buffer's input also loads the output
that it reads and lowers that output's pole, which would put the edge read
through the bus about 0.6 % low if it were not taken out (note "Lowpass
edge read through the test bus"). The table below gives both parts at
code 0 as tester/bus_response.toml holds them, in dB, each the least and
most over the cases named.

| Corner | Buffer, outp and outn at −100, 0, +100 mV | Load on outp and outn | B |
|---|---|---|---|
| tt | +0.00046 to +0.00151 | −0.02893 to −0.02891 | −0.02847 to −0.02740 |
| ss_cold | −0.00147 to +0.00060 | −0.03157 to −0.03156 | −0.03304 to −0.03096 |
| ff_hot | +0.00133 to +0.00203 | −0.02566 to −0.02564 | −0.02433 to −0.02361 |
| ss_hot_1v62 | −0.00030 to +0.00109 | −0.02758 to −0.02754 | −0.02788 to −0.02645 |

The buffer column is from the tbuf_stb deck as `signoff sim
signoff/eurygain.toml tbuf_stb --corner CORNER` wrote it on 2026-12-25,
rerun with ngspice with closed_db also read at 10 kHz (tbuf and the bias
cell from their schematics). The load column is from the bus_noise deck of
`signoff sim signoff/eurygain.toml bus_noise --corner CORNER --at code=0`
of the same day, rerun with the register as static levels with the bus off,
on outp and on outn, and an ac sweep from 100 Hz to 100 kHz in place of the
noise analyses (gm_core extracted by Magic, the other cells from their
schematics). Both were scratch runs. The procedure divides by the middle of
B at the corner named, or of the range over every corner (−0.0283 dB), and
adds half its width to the stated error.

The lp_trim runs check the shape. Read from each run's own 10 kHz over
1 kHz gain with the bus off, the committed table puts the edges at code 0
and trim 0 within −0.28 to +0.10 % of the runs' own, as the table below
gives. The runs were `signoff sim signoff/eurygain.toml lp_trim --corner
ss_cold,ff_hot,ss_hot_1v62 --at lp=0 --at trim=0 --at code=0` on
2026-12-25 (gm_core extracted, the other cells from their schematics,
scratch runs), and the table's own run at tt.

| Corner | Edge of the ac run (Hz) | Edge from its ratio (Hz) | Difference |
|---|---|---|---|
| tt | 10278.0 | 10278.0 | 0.00 % |
| ss_cold | 9813.4 | 9823.4 | +0.10 % |
| ff_hot | 11412.0 | 11379.8 | −0.28 % |
| ss_hot_1v62 | 10176.0 | 10178.2 | +0.02 % |

### 5.4 Code and verdict

The trim code t₀ is the one whose predicted edge f_e(0)·s(t) lies nearest
10 kHz in log terms, the smaller |t| on a tie, and the procedure reports
that code, its field value (t & 7) and the predicted trimmed edge beside
f_e(0). With the committed table the code brings every edge from 8.45 to
15.81 kHz at trim 0 within half a step of 10 kHz.

The part fails the step when the trimmed edge, widened by its stated error
e on either side, leaves 8 to 12.5 kHz, the specification's lowpass window.
The verdict then carries the reason, as the table below lists. With the
committed table an edge at trim 0 below 6.76 kHz or above 19.76 kHz cannot
be trimmed into the window at all.

| Case | Verdict |
|---|---|
| 8 kHz ≤ f_t·(1 − e) and f_t·(1 + e) ≤ 12.5 kHz | pass |
| f_t inside the window but within e of an end | fail, guard band |
| f_t outside the window at the best code | fail, beyond the trim's reach |
| r beyond the shape's reach (no finite edge) | fail, beyond the trim's reach |

Here f_t is the predicted trimmed edge. A missing or garbled reading gives
an error and no verdict, as in Section 3. This holds for a reading set
without the edge readings, for a record that fails the checks of Section 3,
for r outside 0.2 to 1.2, for tones or a gain code other than the trim
table's, and for a trim table or bus response table that is missing,
unreadable or refused.

The command `python3 -m tester.procedure READINGS` prints the figures of
Section 3 and those in the table below.

| Figure | Meaning |
|---|---|
| edge_ratio_read | A(10 kHz)/A(1 kHz) before the bus correction |
| edge_bus_db | the bus correction divided out, dB |
| edge_untrimmed_hz | f_e(0) |
| edge_sigma_pct, edge_error_stated_pct | σ_e and e (Section 5.5) |
| lp_trim, lp_trim_field | the trim code and its value in bits 2:0 |
| edge_trimmed_hz | f_t |
| gain_offset_pass, trim_pass | the verdicts of Section 3 and of this section |
| pass | the part's verdict, Sections 3, 5.4 and 5.6 together |

### 5.5 Stated error

The edge reading carries the noise of both amplitudes. Each amplitude's
relative σ is taken from its own fit as in Section 4.1, along the phasor of
outp − outn, and divided by the amplitude read. The density table holds
1 kHz only, so its density stands for 10 kHz too. This is a bound, because
every channel source reaches the outputs through the output pole at least,
and a scratch .noise at 10 kHz of the same bus_noise decks read 0.72 to 0.77
times the 1 kHz density of each output at the four corners. The σ of the
edge is

σ_e = |d ln f_e / d ln r| · √(σ₁² + σ₁₀²)

where σ₁ and σ₁₀ are the two amplitudes' relative σ. The slope is 1.77 at
the committed table's edge and grows as r approaches 1, to 3.2 at 15 kHz.
The stated error e is 3σ_e, plus the slope times half the width of B, plus
0.5 % for the shape (Section 5.3), added linearly.

The table below gives e for noiseless records of 5 ms at each tone, at
three edges at trim 0, with 3σ_e in parentheses. Its figures are the
procedure's own with the committed trim table (2026-12-25), for records
that carry the middle of B, with the densities of Section 4.1 at code 0 and
the bus response above.

| Corner | 8.8 kHz | 10.28 kHz | 15 kHz |
|---|---|---|---|
| tt | 0.99 % (0.48 %) | 1.07 % (0.55 %) | 1.43 % (0.91 %) |
| ss_cold | 0.87 % (0.35 %) | 0.93 % (0.41 %) | 1.21 % (0.67 %) |
| ff_hot | 1.06 % (0.56 %) | 1.15 % (0.65 %) | 1.58 % (1.06 %) |
| ss_hot_1v62 | 1.01 % (0.50 %) | 1.10 % (0.58 %) | 1.49 % (0.96 %) |
| none named | 1.13 % (0.56 %) | 1.24 % (0.65 %) | 1.74 % (1.06 %) |

A trim step is 5 to 17 % of the edge. Noise of this size changes the chosen
code only for a part near the middle between two codes, where either code
leaves the edge about half a step from 10 kHz. Records of 10 ms would bring
3σ_e at 10.28 kHz down from 0.65 to 0.46 %. The tester bench reads the 10
kHz tone over five periods, 0.5 ms, to hold its simulation time down, and
states e from those records: 2.2 to 2.4 % on the 40 samples at ss_cold in
the clean-clone run of 2026-12-25. The procedure's tests
(tests/test_tester.py) build r from known edges with the two-pole shape
and check the chosen codes on both sides of 10 kHz, add white noise of the
committed densities and check that the spread of f_e over 300 seeds matches
σ_e, and check that parts 5σ_e inside and outside each end of the guarded
window get the right verdict on every seed.

### 5.6 Lower settings

Process and the MIM spread move both poles together, so one reading at
lp = 0 gives the part's scale m against the trim table,

m = f_e(0) / f_T

where f_T is the table's edge at lp = 0 and trim 0. At lp = 1 to 3 the edge
follows the output pole, so the code t_low is the one that minimizes
|ln(m·(8 + t)/8)|, the smaller |t| on a tie. The predicted edge at lower
setting n is

f_n = m·(8 + t_low)/8 · f_T(n)

where f_T(n) is the table's edge at that setting and trim 0. The table
below gives the committed figures (make trim_table, 2026-12-25, Section
5.2) and each setting's window, 0.8 to 1.25 times its nominal edge.

| lp | Nominal edge (Hz) | f_T(n) (Hz) | f_T(n) over nominal | Window (Hz) |
|---|---|---|---|---|
| 1 | 5000 | 4643.7 | 0.929 | 4000 to 6250 |
| 2 | 2500 | 2545.3 | 1.018 | 2000 to 3125 |
| 3 | 1250 | 1271.2 | 1.017 | 1000 to 1562.5 |

The part fails this verdict when any f_n, widened by the stated error e of
Section 5.5 on either side, leaves its window. The reason names each
setting that misses, and a reading beyond the shape's reach, which gives
no finite m, fails too. With the committed table, noiseless readings pass
for edges at trim 0 from 6.51 to 24.4 kHz (m from 0.634 to 2.38), which
holds the whole reach of t₀. This verdict therefore rejects no part that
Section 5.4 passes, unless the table's lower-setting edges move further
from their nominal edges.

The edge at the lower settings does not scale exactly by K/8. The reference
at a tenth of the nominal edge lies on the output pole's skirt, and in the
table's fit the gain-stage pole (17.7 kHz) lies only 3.6 times above the
output pole at lp = 1. The table below gives the miss of the proportional prediction against
lp_trim runs at tt at every code (`signoff sim signoff/eurygain.toml
lp_trim --corner tt --at lp=1,2,3 --at code=0 --at trim=-4,-3,-2,-1,1,2,3`,
2026-12-25, gm_core extracted, a scratch run). A positive figure is a run
above f_T(n)·(8 + t)/8.

| Trim code | −4 | −3 | −2 | −1 | +1 | +2 | +3 |
|---|---|---|---|---|---|---|---|
| lp = 1 | +12.6 % | +8.4 % | +5.2 % | +2.4 % | −2.2 % | −4.3 % | −6.3 % |
| lp = 2 | +9.5 % | +6.2 % | +3.7 % | +1.7 % | −1.5 % | −2.9 % | −4.1 % |
| lp = 3 | +7.8 % | +5.1 % | +3.0 % | +1.4 % | −1.2 % | −2.2 % | −3.2 % |

The stated error does not hold this miss. At the trim corners of two
crossings (trim_ff_rlcl and trim_ss_rlcl at 1.8 V and 27 C, both given
t_low = −1 by `scripts/trim_runs.py crossings --only
ff_cold_1v98_rlcl,ss_cold_1v62_rlcl`), lp_trim runs at lp = 1 to 3, trim
−1 and gain code 0 lay within 2.0 % of f_n (2026-12-25, gm_core extracted,
scratch runs).

The command prints the figures in the table below beside those of
Section 5.4.

| Figure | Meaning |
|---|---|
| edge_scale | m |
| lp_trim_low, lp_trim_low_field | t_low and its value in bits 2:0 |
| edge_low_factor | m·(8 + t_low)/8 |
| edge_lp1_hz, edge_lp2_hz, edge_lp3_hz | f_n at lp = 1, 2 and 3 |
| trim_low_pass | the verdict of this section |

## 6. Command bench

The sign-off row tester_agree runs the bench once for each of the yield
row's 40 mismatch samples at ss_cold, in every sign-off run. For each
sample the bench makes two ngspice runs on the same netlists, with gm_core
extracted and the other cells from their schematics.

| Run | Register | Analyses |
|---|---|---|
| direct (benches/tester_direct.sp) | held at its reset state, as its output levels (benches/ctrl_static.spice): the gain decode of gain0 and gain1, lp and lp_trim at 0 and the other reset values | .ac at 1 kHz at codes 0 to 3, gain pins driven; the offsets come from the operating point that each ac solved and kept (keepopinfo) |
| test mode (benches/tester.sp) | its RTL in ngspice's d_cosim on Icarus (benches/ctrl_cosim.sv), the serial pins a digital source written from the frame table, the outputs through bridges with the kit cells' edges | the sequence of Section 1 as one transient of 474 ms, the gain pins at code 0 |

Icarus runs once a process, so the transient is the only analysis of its
run. Neither register model holds a device that draws mismatch, and the
register is the last instance of the channel, so both runs draw the same
sample as the yield bench does. The transient starts from the operating
point of code 0, and its outp − outn there is compared with that of the
direct run at code 0 (same_draw_uv). Both runs check that their operating
point is live (vbp at least 0.3 V below vdd, the vdd current between 1 and
20 uA, amp's common mode within 100 mV of vcm), and the bench fails on a
dead one. The bench checks the register's outputs (fast, short, the three
bus selects and en1, en2, en4) in every reading window, so a lost frame
fails the run. Every other bench that clocks the register, tran18 and tbuf
among them, runs it as kit cells at transistor level. The faults met on the
way to this bench and their fixes are in doc/notes/tester_event_register.md.

The transient is noiseless (Section 4.2). Its step is held by breakpoints
every 250 us while the tone is on, about 20 points a period, and at every
rising csn, where the register's outputs change.

The direct verdict applies the limits of Section 3 to the direct gains and
offsets, and those of Sections 5.4 and 5.6 without the stated error to the
edges predicted from the direct run's own ac edge at lp = 0 and trim 0.
The bench prints the figures in the table below. It exits with an error
when ngspice fails, when a reading or a direct figure is missing, or when the
frame table breaks the settle rule.

| Figure | Meaning |
|---|---|
| agree | 1 when the tester's verdict equals the direct verdict |
| tester_pass, direct_pass | the two verdicts |
| lp_trim, direct_lp_trim | t₀ from the tester's reading and from the direct ac edge |
| lp_trim_low, direct_lp_trim_low | t_low from the tester's reading and from the direct ac edge |
| direct_gain_err_worst_db | largest direct gain error over the codes |
| direct_gain_margin_db | least distance of a direct gain error from ±0.6 dB |
| tester_less_direct_db | tester gain less direct gain, worst over the codes |
| offset_less_direct_mv | tester offset less direct offset, worst over the three offsets and codes |
| buffer_error_db | calibrated tone amplitude at atb less the amplitude on the output itself |
| gain_sigma_code{k}_db, gain_error_stated_code{k}_db | σ_G and the stated error at code k (Section 4.2) |
| gain_error_stated_db | largest stated error over the codes |
| guard_band | 1 when a gain reading lies inside the guard band |
| same_draw_uv | transient less direct outp − outn at the code 0 operating point |
| ngspice_cpu_s | CPU time of the sample's two ngspice runs |

## 7. Results

The table below is from the clean-clone CI run of commit a85f7e2 (started
2026-12-25), whose `signoff run signoff/eurygain.toml` ran the bench on the
yield row's 40 samples at ss_cold with gm_core extracted and the other cells
from their schematics. The run was pinned to two cores, so two ngspice runs
went at once, one thread each. The CPU column is the sample's two ngspice
runs. The edge column is the tester's untrimmed lowpass edge less the
direct ac edge, over the direct edge, and lp_trim is the code that the
procedure gives for lp = 0 beside the code that the direct edge gives by
the same rule.

| Sample | agree | tester | direct | direct worst gain error (dB) | margin to ±0.6 dB | tester less direct (dB) | offset less direct (mV) | buffer_error_db | same_draw_uv | edge less direct (%) | lp_trim, tester / direct | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 1 | pass | pass | −0.138 | 0.462 | −0.0192 | −0.265 | −0.00009 | −0.026 | −0.43 | 0 / 0 | 41.7 |
| 2 | 1 | pass | pass | −0.147 | 0.453 | −0.0206 | +0.051 | −0.00010 | −0.010 | −0.43 | −1 / −1 | 32.6 |
| 3 | 1 | pass | pass | −0.067 | 0.533 | −0.0202 | +0.212 | −0.00013 | +0.034 | −0.47 | −1 / −1 | 41.6 |
| 4 | 1 | pass | pass | +0.107 | 0.493 | −0.0213 | −0.309 | −0.00014 | −0.032 | −0.47 | 0 / 0 | 32.6 |
| 5 | 1 | pass | pass | +0.082 | 0.518 | −0.0222 | −0.035 | −0.00014 | −0.021 | −0.38 | 0 / 0 | 30.6 |
| 6 | 1 | pass | pass | −0.177 | 0.422 | −0.0195 | +0.075 | −0.00007 | +0.031 | −0.47 | −1 / −1 | 34.9 |
| 7 | 1 | pass | pass | −0.206 | 0.394 | −0.0214 | +0.064 | −0.00010 | +0.022 | −0.51 | −1 / −1 | 29.0 |
| 8 | 1 | pass | pass | −0.114 | 0.486 | −0.0200 | −0.055 | −0.00010 | +0.027 | −0.45 | 0 / 0 | 29.2 |
| 9 | 1 | pass | pass | +0.099 | 0.501 | −0.0199 | −0.068 | −0.00011 | +0.001 | −0.42 | 0 / 0 | 31.9 |
| 10 | 1 | pass | pass | +0.210 | 0.390 | −0.0218 | −0.095 | −0.00013 | −0.017 | −0.37 | 0 / 0 | 27.8 |
| 11 | 1 | pass | pass | −0.213 | 0.387 | −0.0187 | −0.081 | −0.00013 | +0.013 | −0.42 | −1 / −1 | 31.2 |
| 12 | 1 | pass | pass | −0.118 | 0.482 | −0.0196 | −0.086 | −0.00016 | −0.004 | −0.48 | −1 / −1 | 32.2 |
| 13 | 1 | pass | pass | −0.088 | 0.512 | −0.0177 | +0.043 | −0.00017 | −0.007 | −0.42 | 0 / 0 | 34.7 |
| 14 | 1 | pass | pass | +0.095 | 0.505 | −0.0219 | −0.009 | −0.00013 | +0.011 | −0.43 | 0 / 0 | 35.4 |
| 15 | 1 | pass | pass | +0.157 | 0.443 | −0.0219 | +0.327 | −0.00015 | +0.011 | −0.40 | 0 / 0 | 26.6 |
| 16 | 1 | pass | pass | −0.138 | 0.462 | −0.0194 | −0.077 | −0.00012 | +0.007 | −0.44 | −1 / −1 | 41.8 |
| 17 | 1 | pass | pass | +0.128 | 0.472 | −0.0213 | −0.094 | −0.00011 | −0.024 | −0.43 | −1 / −1 | 26.5 |
| 18 | 1 | pass | pass | −0.035 | 0.565 | −0.0227 | +0.088 | −0.00013 | +0.003 | −0.46 | 0 / 0 | 31.6 |
| 19 | 1 | pass | pass | −0.235 | 0.365 | −0.0191 | −0.053 | −0.00007 | −0.005 | −0.43 | −1 / −1 | 30.3 |
| 20 | 1 | pass | pass | −0.080 | 0.520 | −0.0189 | −0.078 | −0.00011 | −0.004 | −0.47 | −1 / −1 | 33.2 |
| 21 | 1 | pass | pass | −0.247 | 0.353 | −0.0184 | −0.101 | −0.00007 | −0.013 | −0.48 | −1 / −1 | 28.5 |
| 22 | 1 | pass | pass | +0.105 | 0.495 | −0.0211 | −0.129 | −0.00010 | +0.008 | −0.44 | 0 / 0 | 31.9 |
| 23 | 1 | pass | pass | −0.100 | 0.500 | −0.0201 | −0.100 | −0.00013 | −0.001 | −0.47 | 0 / 0 | 34.3 |
| 24 | 1 | pass | pass | +0.145 | 0.455 | −0.0210 | +0.096 | −0.00019 | −0.021 | −0.36 | 0 / 0 | 26.0 |
| 25 | 1 | pass | pass | −0.141 | 0.459 | −0.0186 | −0.077 | −0.00011 | −0.004 | −0.47 | −1 / −1 | 32.0 |
| 26 | 1 | pass | pass | −0.174 | 0.425 | −0.0205 | −0.053 | −0.00012 | +0.003 | −0.42 | −1 / −1 | 31.3 |
| 27 | 1 | pass | pass | −0.070 | 0.530 | −0.0216 | +0.175 | −0.00019 | −0.012 | −0.45 | 0 / 0 | 39.4 |
| 28 | 1 | pass | pass | −0.404 | 0.196 | −0.0187 | −0.039 | −0.00011 | −0.008 | −0.43 | −1 / −1 | 31.5 |
| 29 | 1 | pass | pass | −0.250 | 0.350 | −0.0198 | −0.052 | −0.00008 | +0.041 | −0.47 | −1 / −1 | 27.8 |
| 30 | 1 | pass | pass | −0.143 | 0.457 | −0.0223 | −0.131 | −0.00012 | +0.014 | −0.46 | 0 / 0 | 34.2 |
| 31 | 1 | pass | pass | −0.110 | 0.490 | −0.0205 | +0.261 | −0.00014 | −0.048 | −0.42 | 0 / 0 | 33.4 |
| 32 | 1 | pass | pass | −0.143 | 0.457 | −0.0193 | −0.522 | −0.00006 | −0.012 | −0.44 | −1 / −1 | 33.1 |
| 33 | 1 | pass | pass | −0.111 | 0.489 | −0.0174 | +0.114 | −0.00009 | +0.044 | −0.44 | −1 / −1 | 32.0 |
| 34 | 1 | pass | pass | +0.145 | 0.455 | −0.0185 | −0.117 | −0.00009 | +0.006 | −0.40 | 0 / 0 | 34.7 |
| 35 | 1 | pass | pass | +0.068 | 0.532 | −0.0182 | +0.199 | −0.00015 | +0.005 | −0.47 | 0 / 0 | 32.3 |
| 36 | 1 | pass | pass | +0.139 | 0.461 | −0.0229 | +0.065 | −0.00014 | +0.003 | −0.47 | −1 / −1 | 30.0 |
| 37 | 1 | pass | pass | −0.210 | 0.390 | −0.0188 | +0.127 | −0.00016 | −0.000 | −0.41 | −1 / −1 | 29.8 |
| 38 | 1 | pass | pass | −0.269 | 0.331 | −0.0184 | +0.148 | −0.00006 | +0.000 | −0.42 | −1 / −1 | 26.1 |
| 39 | 1 | pass | pass | −0.118 | 0.481 | −0.0212 | −0.184 | −0.00012 | +0.026 | −0.44 | 0 / 0 | 30.4 |
| 40 | 1 | pass | pass | −0.181 | 0.419 | −0.0201 | −0.133 | −0.00013 | −0.007 | −0.45 | 0 / 0 | 27.3 |

The tester's verdict equals the direct verdict on all 40 samples, every one
a pass, and no gain reading lies in its guard band. The sample nearest a
gain limit is sample 28, whose direct gain error of −0.404 dB lies 0.196 dB
inside ±0.6 dB; there the tester reads 0.019 dB below the direct gain. Over
the 40 samples the tester reads 0.017 to 0.023 dB below the direct gain,
inside the stated error of 0.048 dB, and its offsets lie within 0.52 mV of
the direct ones. The calibrated buffer reproduces the tone on the output
itself within 0.00019 dB. The stated error at code 3 was 0.048 dB on every
sample, with σ_G of 0.0084 dB.

The untrimmed edge reads 0.36 to 0.51 % below the direct ac edge, inside
the stated edge error of 2.2 to 2.4 %, and lp_trim_low is 0 on every
sample from either edge. lp_trim equals the direct code on all 40 samples.
The trim's verdicts at lp = 0 and at the lower settings are part of the
tester's verdict and pass on all 40.

A sample took 26 to 42 s of CPU, 32 s on average, with two at once; in the
run of commit baf35bc, before cm_sense's trim sinks were degenerated, the
same samples took 44 to 56 s, 52 s on average (doc/notes/ci_cpu_time.md,
Section 6).
doc/notes/tester_event_register.md gives how the bench came down from 46
minutes a sample.
