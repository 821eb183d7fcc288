# eurygain datasheet

Microwatt programmable-gain channel, 0 to 18 dB, for SKY130

## 1. Description

eurygain amplifies a differential sensor signal by 0, 6.02, 12.04 or 18.06 dB
and band-limits it from about 10 Hz to a lowpass edge of 10, 5, 2.5 or 1.25
kHz, from a single supply of 1.62 to
1.98 V at −40 to 85 C, on 5.39 uA at 1.8 V. It takes 400 mVpp differential at
0 dB with THD of −60.3 dB or better at the sign-off corners without
mismatch, and of −47.5 dB or better on ten mismatch samples at ss_cold
(Section 6). Every analog function is a copy of one cell, the
bump-linearized well-input transconductor (Sarpeshkar, Lyon and Mead, "A
Low-Power Wide-Linear-Range Transconductance Amplifier", Section 2), with a
res_high_po resistor as each arm's source degeneration. The gain is the ratio
of two counts of equal slices, so it needs no trim. A DC servo removes the
offsets inside the loop, and a follower-integrator pair forms the lowpass. A
serial test register selects an input short, a test-bus source, a gain
override, a servo fast-settle, the lowpass setting and the edge's trim, and
a switched Miller buffer drives the analog test bus, through which a
production tester reads gain, offset and the lowpass edge.

Features:

- gain 2^k at code k, by count, untrimmed error within 0.09 dB at every
  sign-off corner (extracted core)
- input-referred noise 63 to 98 uVrms from 100 Hz to 10 kHz at 18 dB
- high-pass edge 7.6 to 15.2 Hz and low-pass edge 10.2 to 11.1 kHz at every
  code, at the 10 kHz setting
- 5.39 uA at 1.8 V, 27 C, 18 dB, test buffer off
- lowpass settings of 10, 5, 2.5 and 1.25 kHz, each within 0.8 to 1.25 times
  its nominal edge at every sign-off corner untrimmed, and a 3-bit trim set
  at production test that holds the edge in its window at every corner
  crossing
- test mode through a four-wire serial port, with a tester procedure and a
  Python model of the channel

## 2. Block diagram

```
 inp ─┐                                   ┌─► G3p ─► outp (C_F) ─┐
      ├─ in_switch ─► G1 (8 slices) ─► amp, amp_n (C_A each)      ├─► G4 ─► srv (C_S) ─► G5 ─► amp, amp_n
 inn ─┘  (short → vcm)   ▲    G2 (1 slice, wells on amp and amp_n)└─► G3n ─► outn (C_F) ─┘
                         │    cm_sense (wells on amp, amp_n and vcm) ─► trim into amp, amp_n
              gain_array: tail units and 1/3 loads, groups 1, 1, 2, 4 for G1, G2's always on
 ibias ─► bias ─► every tail and cascode bias, G4 tail × 32 when fast, buffer bias
                  └─► trim units (K = 4 to 11) ─► vb3 diodes (D = 1, 2.8, 5.8, 12.8) ─► G3p and G3n tails
 outp, outn, vcm ─► tbuf (mux and Miller buffer) ─► atb
 rst_n, sclk, csn, sdi, gain1:0 ─► eurygain_ctrl ─► short, bus selects, buf_en, fast, slice enables,
                                                     lowpass setting and trim, sdo
```

G1 converts the input to a differential current into amp and amp_n, and G2
in unity feedback across them loads it, so the in-band gain is the number of
G1 slices turned on (1, 2, 4 or 8) over G2's one. cm_sense holds the common
mode of amp and amp_n at vcm through degenerated trim sinks, whose close
match keeps the slices' common-mode current at 2f out of amp − amp_n on a
mismatched part. G3p and G3n copy amp and amp_n onto outp and
outn through the lowpass. G4 integrates outp − outn on C_S at about 4 nA, and
G5 turns srv − vcm back into a differential current into amp and amp_n, which
sets the highpass edge at (g4/2πC_S)(g5/g2) at every code. G3's tail current
comes from its own bias line, vb3, which the lowpass setting and the trim
scale (Section 7). gm_core (G1, G2
and their tail and load array) is drawn and every channel figure below is
simulated with it extracted.

## 3. Pins

The IP has the following pins.

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | single supply for analog and logic |
| inp, inn | input | vcm ± 100 mV at 0 dB | channel input, the n-wells of G1's input devices |
| vcm | input | vdd − 0.6 V | common-mode reference, servo target, short level |
| ibias | input | 100 nA PTAT, sunk | the only bias reference |
| gain0, gain1 | input | CMOS | gain code k |
| outp, outn | output | vcm ± 100 mV each at full scale | differential output, each into 1 pF; the pin load adds to C_F, so the lowpass edge figures hold with 1 pF on each output, and a lighter load raises the edge, a heavier one lowers it |
| atb | output | high impedance when off | analog test bus, into 20 pF ∥ 1 MΩ |
| rst_n | input | CMOS | asynchronous reset of the test register; hold low while vdd comes up and whenever the test mode is not in use, because the register has no power-on reset |
| sclk, csn, sdi, sdo | in, in, in, out | CMOS | serial test port |

Full scale is 400 mVpp differential at both ends at 0 dB. The settled output
is nominal when outp − outn is within ±100 mV of zero and each output is
within ±100 mV of vcm.

## 4. Test register

A frame is twelve bits, MSB first, taken on rising sclk while csn is low.
The rising edge of csn copies the frame into the control register only after
exactly twelve bits, and any other frame is discarded. sdo shifts out the
control register during the next frame, and rst_n clears both registers. The
register has no power-on reset, so rst_n must be held low while vdd comes up
and whenever the test mode is not in use. The control register holds the
following fields, each 0 after reset.

| Bit | Name | Function |
|---|---|---|
| 11 | fast | servo fast-settle, G4 tail × 32 |
| 10:9 | ovr_code | gain code used when ovr_en is set |
| 8 | ovr_en | gain override |
| 7:6 | bus_sel | 0 off (buffer off, atb high impedance), 1 outp, 2 outn, 3 vcm |
| 5 | short | input short, the pins open and both G1 inputs go to vcm |
| 4:3 | lp | lowpass setting, nominal edge 10, 5, 2.5 and 1.25 kHz at 0 to 3 |
| 2:0 | lp_trim | lowpass edge trim, two's complement, −4 to +3, 0 at the centre |

The bias cell receives lp as a thermometer code, lp1 set at lp ≥ 1, lp2 at
lp ≥ 2 and lp3 at lp = 3, and lp_trim bit by bit (trim0 to trim2). The
production test gives each part one lp_trim code for lp = 0 and another for
lp = 1 to 3, and the host must write the code that belongs to the setting it
selects (eurygain production test, Section 5).

## 5. Operating conditions

The figures of Section 6 hold under these conditions. The three corners are
those of the specification; ss_hot_1v62 is a crossing that the sign-off adds
because W's source-well junction comes closest to conducting there.

| Corner | Process | vdd | Temperature | res_high_po, MIM |
|---|---|---|---|---|
| tt | typical | 1.8 V | 27 C | typical |
| ss_cold | slow | 1.62 V | −40 C | high |
| ff_hot | fast | 1.98 V | 85 C | low |
| ss_hot_1v62 | slow | 1.62 V | 85 C | high |

vcm is vdd − 0.6 V through 10 kΩ, ibias is 100 nA PTAT (at 27 C), the source
impedance is 1 kΩ on each input, and each output drives 1 pF. The pin load
adds to C_F, so the lowpass edge figures hold with 1 pF on each output; a
lighter load raises the edge and a heavier one lowers it.

## 6. Electrical characteristics

The table gives the worst figure of each row at each corner, over codes 0 to
3 where the row has codes, at the 10 kHz lowpass setting with the trim at
reset. Source says where the figure comes from: extracted (transistors with
gm_core as Magic extracts it, wiring capacitance only, every other block
from its schematic with estimated wire loads and the logic as kit cells at
transistor level, or in the tester bench as its RTL and its reset levels),
schematic, or model. The run is named in the last column: 'sign-off' is
`signoff run signoff/eurygain.toml` in the clean-clone run of .ci/run of
commit a85f7e2 (started 2026-12-25) and the word after it the bench, and a make
target a run outside CI.

| Parameter | Limit | tt | ss_cold | ff_hot | ss_hot_1v62 | Source | Run |
|---|---|---|---|---|---|---|---|
| gain error at 1 kHz, codes 0 to 3 | ±0.6 dB | −0.058 dB | −0.062 dB | −0.048 dB | −0.088 dB | extracted | sign-off, ac |
| gain error of the core bench | ±0.6 dB | −0.058 dB | −0.062 dB | −0.048 dB | | extracted | gm_core sign-off, ac |
| THD, 400 mVpp, code 0 | ≤ −46 dB | −68.8 dB | −60.3 dB | −71.3 dB | −66.4 dB | extracted | sign-off, tran0 |
| THD, 400 mVpp, code 0, each of ten mismatch samples | ≤ −46 dB | | −47.5 dB | | | extracted | sign-off, thd_mm |
| THD, 50 mVpp, code 3 | ≤ −46 dB | −57.3 dB | −56.8 dB | −54.0 dB | −54.0 dB | extracted | sign-off, tran18 |
| THD, 50 mVpp, code 3, gain pins, each of ten mismatch samples | ≤ −46 dB | | −51.8 dB | | | extracted | sign-off, thd_mm |
| high-pass edge | ≤ 25 Hz | 9.78 Hz | 7.61 Hz | 15.22 Hz | 9.30 Hz | extracted | sign-off, ac |
| low-pass edge | 8 to 12.5 kHz | 10.24 kHz | 10.33 to 10.34 kHz | 11.03 to 11.06 kHz | 10.23 to 10.28 kHz | extracted | sign-off, ac |
| peaking above the 1 kHz gain | ≤ 1 dB | 0.040 dB | 0.049 dB | 0.035 dB | 0.041 dB | extracted | sign-off, ac |
| input-referred noise, 100 Hz to 10 kHz, code 3 | ≤ 120 uVrms | 85.3 uVrms | 63.4 uVrms | 98.1 uVrms | 86.5 uVrms | extracted | sign-off, noise |
| supply current, 1.8 V, 27 C, code 3, buffer off | ≤ 6 uA | 5.39 uA | | | | extracted | sign-off, idd |
| transient gain error with the logic, code 3 | ±0.6 dB | −0.072 dB | −0.095 dB | −0.048 dB | −0.116 dB | extracted | sign-off, tran18 |
| en4 at 7 ms, code 3 from the register's override | ≥ 1.2 V (project's own) | 1.80 V | 1.62 V | 1.98 V | 1.62 V | extracted | sign-off, tran18 |
| fast at 7 ms, after the second frame | −0.1 to 0.3 V (project's own) | −0.06 uV | 0.07 uV | 0.15 uV | 0.03 uV | extracted | sign-off, tran18 |
| common-mode loop phase margin, codes 0 to 3 | ≥ 50 deg | 68.9 deg | 66.8 deg | 69.3 deg | 68.3 deg | extracted | sign-off, cmfb |
| yield, 40 mismatch samples | ≥ 38 of 40 | | 40 of 40 | | | extracted | sign-off, yield |
| gain-error σ, codes 0 to 3 | | | 0.119, 0.103, 0.100, 0.102 dB | | | extracted | sign-off, yield |
| yield, 40 mismatch samples, gm_core from its schematic | ≥ 38 of 40 | | 40 of 40 (σ 0.153, 0.140, 0.122, 0.118 dB) | | | schematic | make r19 |
| test-bus gain less output-node gain | ±0.1 dB | −0.0070 dB | −0.0077 dB | −0.0089 dB | −0.0078 dB | extracted | sign-off, tbuf |
| test buffer phase margin into 20 pF ∥ 1 MΩ, worst of 9 bus cases | ≥ 50 deg | 73.0 deg | 77.4 deg | 68.3 deg | 76.2 deg | schematic | sign-off, tbuf_stb |
| tester verdict equals the direct verdict | 40 of 40 samples | | 40 of 40 | | | extracted | sign-off, tester |
| tester's untrimmed edge less the direct ac edge | ±2 % (project's own) | | −0.51 to −0.36 % | | | extracted | sign-off, tester |
| current that switches put into vbp | ±1 nA (project's own) | 0.0084 nA | 0.0120 nA | 0.0086 nA | 0.0119 nA | extracted | sign-off, switch_leak |
| current through the off switches of vb3, lp 0 and 3, every trim | ±1 nA (project's own) | −0.0005 nA | −0.0000005 nA | −0.031 nA | −0.0046 nA | extracted | sign-off, switch_leak |
| model noise less transistors, code 3 | ±1.5 dB | −0.088 dB | −0.084 dB | −0.082 dB | −0.092 dB | model, extracted | sign-off, model |
| dynamic range, code 0, 10 Hz to 100 kHz | ≥ 58 dB (stretch) | 49.09 dB | 51.64 dB | 47.55 dB | 48.95 dB | model | sign-off, model |

The lower settings' edges, highpass edges and peaking are in Section 7.
The supply current meets its row but not the design's aim of 5.2 uA since
the lowpass setting added G3's bias line and cm_sense's degenerated trim
sinks took a fixed source of a finger and a third, and Section 13 gives it with the
other aims that are missed.

## 7. Lowpass settings

The lp field of the test register sets the lowpass edge to 10 kHz (lp = 0,
the reset value and the setting of every row in Section 6), 5, 2.5 or 1.25
kHz. G3p's and G3n's tails sit on their own bias line, vb3, whose diode the
setting widens from one finger to 2.8, 5.8 or 12.8 fingers' width, so each
tail carries 5 K/D units of a ninth of a finger, with K trim units (8 at
reset) and D diode fingers. The gain-stage pole stays where it is, so at the 10 kHz setting
both poles set the edge and at the lower settings G3's pole alone. The
highpass edge, the passband gain and the peaking do not move with the
setting. Each setting's edge is taken 3.01 dB below the gain at a tenth of
its nominal edge (1 kHz at lp = 0).

The first table gives each setting's edge at the four sign-off corners with
the trim at reset, with gm_core extracted, from the sign-off run of Section
6: lp = 0 from the ac bench over codes 0 to 3, lp = 1 to 3 from the lp_ac
bench at codes 0 and 3 (rows lp_edge_5k, lp_edge_2k5 and lp_edge_1k25). The
window is 0.8 to 1.25 times the nominal edge.

| lp | Nominal | Window | tt | ss_cold | ff_hot | ss_hot_1v62 |
|---|---|---|---|---|---|---|
| 0 | 10 kHz | 8 to 12.5 kHz | 10.24 kHz | 10.33 to 10.34 kHz | 11.03 to 11.06 kHz | 10.23 to 10.28 kHz |
| 1 | 5 kHz | 4 to 6.25 kHz | 4.774 to 4.783 kHz | 4.576 to 4.585 kHz | 5.289 to 5.291 kHz | 4.926 to 4.940 kHz |
| 2 | 2.5 kHz | 2 to 3.125 kHz | 2.558 to 2.562 kHz | 2.388 to 2.393 kHz | 2.861 to 2.865 kHz | 2.652 to 2.656 kHz |
| 3 | 1.25 kHz | 1 to 1.5625 kHz | 1.259 to 1.260 kHz | 1.143 to 1.145 kHz | 1.416 to 1.420 kHz | 1.297 to 1.298 kHz |

At the lower settings the highpass edge lies at 7.57 to 15.28 Hz and the
peaking at most 0.045 dB (the same run, lp_ac), as at lp = 0. Twelve mismatch samples at ss_cold
put the 5 kHz setting at 4.45 to 4.79 kHz (σ 97 Hz) and the 1.25 kHz
setting at 1.11 to 1.19 kHz (σ 25 Hz), trim at reset (`signoff sim`,
lp_trim, 2026-12-25, before cm_sense's trim sinks were degenerated).

The mode table gives noise and distortion at each setting at the three
locked corners, trim at reset. Noise is input-referred at code 3, from
.noise over the noise row's band of 100 Hz to 10 kHz (extracted) and from
the model over 100 Hz to the setting's own nominal edge; THD is at 400
mVpp, 1 kHz, code 0, where the lower settings' own lowpass attenuates the
harmonics (extracted); the dynamic range is the model's at code 0, 400 mVpp
against the output noise from 10 Hz to 100 kHz. lp = 0 comes from the
sign-off run (noise, tran0, model), lp = 1 to 3 from `make lp_modes`
(lp_noise, lp_tran0, 2026-12-25) and the sign-off run's model bench.

| lp | Noise, 100 Hz to 10 kHz, tt / ss_cold / ff_hot (extracted) | Noise, 100 Hz to the edge, tt / ss_cold / ff_hot (model) | THD, tt / ss_cold / ff_hot (extracted) | Dynamic range, tt / ss_cold / ff_hot (model) |
|---|---|---|---|---|
| 0 | 85.3 / 63.4 / 98.1 uVrms | 84.4 / 62.8 / 97.2 uVrms | −68.8 / −60.3 / −71.3 dB | 49.09 / 51.64 / 47.55 dB |
| 1 | 92.7 / 70.0 / 105.7 uVrms | 64.5 / 48.7 / 73.7 uVrms | −71.7 / −63.4 / −71.2 dB | 50.59 / 53.04 / 49.11 dB |
| 2 | 102.6 / 79.2 / 115.9 uVrms | 50.1 / 38.6 / 56.8 uVrms | −78.4 / −72.6 / −72.0 dB | 51.53 / 53.83 / 50.12 dB |
| 3 | 121.7 / 98.0 / 135.8 uVrms | 40.6 / 32.3 / 45.7 uVrms | −75.8 / −71.2 / −71.1 dB | 52.40 / 54.52 / 51.01 dB |

The noise row's 120 uVrms holds at the 10 kHz setting, which it names. At
the lower settings G3 runs at a third to a thirteenth of its reset current,
so its noise density rises while the band that the setting passes shrinks:
over its own band each lower setting is quieter than the 10 kHz setting.

The trim field moves G3's tail by K/8 with K = 8 + lp_trim. At the 10 kHz
setting the fixed gain-stage pole takes up part of the step, and at the
lower settings the edge follows K/8 nearly in full. The table gives the
10 kHz edge at each code at tt (`make trim_table`, tester/trim_table.toml,
extracted, 2026-12-25, before cm_sense's trim sinks were degenerated; the
sign-off run of Section 6 reads 10.24 kHz at code 0 as the table does).

| lp_trim | −4 | −3 | −2 | −1 | 0 | +1 | +2 | +3 |
|---|---|---|---|---|---|---|---|---|
| K | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 |
| edge at lp = 0, tt | 6.47 kHz | 7.59 kHz | 8.58 kHz | 9.46 kHz | 10.24 kHz | 10.94 kHz | 11.56 kHz | 12.11 kHz |
| of the edge at code 0 | 0.632 | 0.741 | 0.838 | 0.924 | 1 | 1.068 | 1.128 | 1.183 |

The production test reads the 10 kHz setting's edge at 1.8 V, 27 C through
the test bus and gives each part two codes: lp_trim for lp = 0, which
centres that edge on 10 kHz, and lp_trim_low for lp = 1 to 3, which centres
G3's pole alone (Section 10 and the production test document, Section 5).
The trim is held in the register, which rst_n clears and which has no
power-on reset: rst_n must be held low while vdd comes up, and the host
writes lp and the code that belongs to it after every power-up.
With the procedure's codes, every corner crossing of supply, temperature,
process and MIM spread lies inside its window (`make crossings_trim`,
2026-12-25, extracted, before cm_sense's trim sinks were degenerated, which
moved the sign-off edges by at most 0.3 %): every figure at codes 0 and 3 lies at 0.902 to 1.162 of its nominal at 10
kHz, 0.815 to 1.085 at 5 kHz, 0.852 to 1.178 at 2.5 kHz and 0.822 to 1.156 at
1.25 kHz, 0 of 112 outside.

The gain against frequency at each setting, code 0, trim at reset, at the
three corners, with the core extracted (`make curves`, curves_lp,
2026-12-26):

![Gain at each lowpass setting](gain_settings.png)

## 8. Typical curves

The gain against frequency at each code, at the three corners, with the core
extracted (`make curves`, curves_ac, 2026-12-26):

![Gain against frequency](gain_frequency.png)

The input-referred noise density at each code at tt, from .noise with the
core extracted (`make curves`, curves_noise, 2026-12-26):

![Input-referred noise density](noise_density.png)

The same density from the model at tt, up to 100 kHz, its parameters fitted
from the block runs of the sign-off run's model bench at tt
(eurygain/model_tables.py, the step of `make model_noise_density`):

![Model noise density](model_noise_density.png)

THD against input amplitude at code 0, 1 kHz, from the model, for the whole
channel and for one G1 slice alone, from the same fits at tt, ss_cold and
ff_hot (eurygain/model_tables.py, the step of `make model_thd`):

![THD against amplitude](model_thd.png)

The first two figures are drawn by scripts/plot_datasheet.py (`make plots`)
from the curves run's records, the last two by scripts/plot_model.py (`make
model_plots`).

## 9. Layout

gm_core is 780.8 by 221.7 um (173,064 um²), drawn on metal1 to metal4 by
layout/gm_core.tcl from the kit's device generators. Its DRC is clean in the
kit's KLayout deck and Magic's full rules, and its extraction matches
cells/gm_core.spice (`signoff run signoff/gm_core.toml`, 2026-12-25). Every
switch and pull-up on a gate or cascode line of gain_array is 0.42/1 um. The MIM
capacitors (C_A, C_F, C_S and the Miller capacitors) lie outside the core.

![gm_core layout](gm_core_layout.png)

## 10. Test procedure

A production tester reads every gain code and the settled outputs through
atb alone, into its own 20 pF ∥ 1 MΩ, with the gain pins at code 0 and each
code set through the register's override. The procedure is the Python
package tester (tester/procedure.py), and doc/production_test.md gives the
sequence, the calculation and the accuracy in full. Each code takes five
frames, listed below with times from the code's first frame; codes start
118 ms apart after code 0, which adds two frames for the lowpass trim and
takes 120.1 ms.

| Frame | Time | Word | Register state | Reading before the next frame |
|---|---|---|---|---|
| 1 | 0 | 0x960 + 512k | fast, override to k, outp on atb, short | none |
| 2 | 3 ms | 0x160 + 512k | override to k, outp on atb, short | outp, DC, after 100 ms |
| 3 | 104.1 ms | 0x1A0 + 512k | outn on atb, short | outn, DC |
| 4 | 105.7 ms | 0x180 + 512k | outn on atb | outn, 1 kHz tone, 5 periods |
| 5 | 112.0 ms | 0x140 + 512k | outp on atb | outp, 1 kHz tone, 5 periods |

The two frames that code 0 adds are these.

| Edge frame | Time | Word | Register state | Reading before the next frame |
|---|---|---|---|---|
| 6 | 118.0 ms | 0x180 | outn on atb | outn, 10 kHz tone, 5 periods |
| 7 | 119.05 ms | 0x140 | outp on atb | outp, 10 kHz tone, 5 periods |

After the last code the tester selects vcm (0x7E0) and reads it at its
nominal level and 50 mV lower, which gives the buffer's gain and offset, and
every reading is corrected by them. The tone is 100 mV peak differential
over 2^k at the input, so each code's outputs carry half of full scale, and
it is read over five whole periods by a least-squares fit of a sine, a
cosine, an offset and a ramp. The differential gain is the magnitude of the
difference of the two outputs' phasors over the source amplitude. The
procedure states its gain error at each code from the channel's output
noise at the bus (`make bus_noise`, tester/noise_density.toml), the record's
length and the tone's level, plus fixed terms of 0.023 dB: 0.042 to 0.048
dB over the codes at the loudest corner, ff_hot. A part passes when every
gain lies within ±(0.6 dB less that stated error) of 6.0206·k dB and, with
the input short, outp − outn lies within ±100 mV of zero and each output
within ±100 mV of vcm. A part whose gain lies between the guard band's edge
and ±0.6 dB is rejected.

The test register has no power-on reset, so its fields are undefined after
power-up until rst_n is taken low. rst_n must be held low while vdd comes up
and whenever the test mode is not in use; a host that uses the test mode
writes the register after every power-up.

The sign-off runs the procedure on the yield row's 40 samples at ss_cold
(the run of Section 6, gm_core extracted, the register as its RTL in
ngspice's d_cosim for the test sequence). The tester's verdict equals the
direct verdict on all 40, each a pass. The tester reads 0.017 to 0.023 dB
below the direct gain, and on the sample nearest a limit (sample 28, direct
gain error −0.404 dB, 0.196 dB inside the limit) 0.019 dB below it; its
offsets lie within 0.52 mV of the direct ones. Its untrimmed lowpass edge
lies 0.36 to 0.51 % below the direct ac edge, inside the stated edge error
of 2.2 to 2.4 %, and its lp_trim equals the code that the direct edge gives
on all 40 samples. The
production test document gives the table of every sample. The bench is
noiseless, so its agreement tests the sequence, the calibration and the
fit, not the stated error.


## 11. Model

eurygain/model.py describes the channel by its three node pairs (amp and
amp_n, outp and outn, srv) and one transfer for every slice kind, i/I_B =
sinh x/(β + cosh x) with x = 2v/V_L (the reference paper's Eq. 19). Noise is
the effective device count N of each slice with a fitted 1/f term, referred
through the channel's own transfer functions, and the gain errors come from
the per-slice g_m spread of a 20-seed mismatch run. Every parameter is fitted
at the corner from block runs made by the model bench, in the same command as
the whole IP's .noise that it is compared with (doc/model.rst). The table gives
the bench's main figures, from the sign-off run of Section 6 (model bench),
gm_core extracted, at the 10 kHz setting.

| Figure | Limit | tt | ss_cold | ff_hot | ss_hot_1v62 | Source |
|---|---|---|---|---|---|---|
| input-referred noise, code 3, model | | 84.39 uVrms | 62.75 uVrms | 97.22 uVrms | 85.57 uVrms | model |
| the same from .noise | ≤ 120 uVrms | 85.26 uVrms | 63.36 uVrms | 98.15 uVrms | 86.48 uVrms | extracted |
| model less transistors | ±1.5 dB | −0.088 dB | −0.084 dB | −0.082 dB | −0.092 dB | model, extracted |
| dynamic range, code 0, 10 Hz to 100 kHz | ≥ 58 dB (stretch) | 49.09 dB | 51.64 dB | 47.55 dB | 48.95 dB | model |
| core slice V_L and β | | 0.717 V, 2.378 | 0.481 V, 2.376 | 0.915 V, 2.375 | 0.658 V, 2.273 | model fit |
| core slice N | | 4.81 | 4.14 | 5.03 | 5.13 | model fit |
| gain-error σ, codes 0 to 3 | | | 0.135, 0.117, 0.107, 0.101 dB | | | model |

The model takes the lowpass setting with G3 fitted from its own block run at
each setting. The table gives its figures at tt from the same run, with the
noise input-referred at code 3 and the dynamic range at code 0.

| lp | Nominal | Edge | Of nominal | G3 tail | Noise, 100 Hz to 10 kHz | Noise, 100 Hz to the edge | Dynamic range |
|---|---|---|---|---|---|---|---|
| 0 | 10 kHz | 10.19 kHz | 1.019 | 372.0 nA | 84.4 uVrms | 84.4 uVrms | 49.09 dB |
| 1 | 5 kHz | 4.78 kHz | 0.956 | 130.2 nA | 91.1 uVrms | 64.5 uVrms | 50.59 dB |
| 2 | 2.5 kHz | 2.564 kHz | 1.026 | 63.8 nA | 100.4 uVrms | 50.1 uVrms | 51.53 dB |
| 3 | 1.25 kHz | 1.259 kHz | 1.007 | 29.3 nA | 119.4 uVrms | 40.6 uVrms | 52.40 dB |

THD at 400 mVpp, code 0, is −74.9, −69.5 and −80.4 dB at tt, ss_cold and
ff_hot from the model (the sign-off run's fits, Section 8), better than the
transistors'
−68.8, −60.3 and −71.3 dB (Section 6) because the model has no common-mode
ripple on G2's wells and a constant κ. The model's noise and dynamic range
are its figures to rely on, and its THD is a lower bound.


## 12. Logic implementation

The test register (rtl/eurygain_ctrl.sv) is synthesised to sky130_fd_sc_hd
for the channel's transistor-level netlist (scripts/synth_ctrl.tcl), and
taken separately through the kit's stock OpenROAD flow on sky130hd by
flow/run.py (`make flow`) to show that it routes and times. The flow repairs
and is timed at a slow view (ss, −40 C, 1.60 V) and a fast view (ff, −40 C,
1.95 V) with a 5 % derate, sclk at 1 MHz and csn drawn with the real frame
timing. The flow's own `make lvs` fails as installed (KLayout's LVS deck stops
on conb_1's resistors in the kit's CDL) and is left out. The table gives the
figures of the 12-bit register from the flow and logic benches of the
sign-off run of Section 6 (routed database with OpenRCX parasitics; the
Icarus bench and reset test on the RTL and on the synthesised netlist); the
die figures are from `python3 flow/run.py build/flow`, 2026-12-25, outside a
sign-off run.

| Figure | Limit | Value |
|---|---|---|
| worst setup slack, slow and fast views | ≥ 0 ns | 396.90 ns (slow) |
| worst hold slack, slow and fast views | ≥ 0 ns | 0.311 ns (fast) |
| routing DRC, antenna and unrouted nets | 0 | 0 |
| Icarus bench and reset test, RTL and synthesised netlist | 0 failed | 0 of 612 checks (RTL), 0 of 611 (netlist) |
| die, placed cells | | 70 by 70 um, 2,102 um² (62 % of the core) |

The kit has no ff view above 1.95 V, against the 1.98 V supply maximum, and
both views use the flow's one nominal extraction.


## 13. Unmet and stretch rows

The rows below are not met and stand in
signoff/pending, which every sign-off run prints. Each gives its best figure,
the run that made it and the reason.

| Row | Limit | Best figure | Source and run | Reason |
|---|---|---|---|---|
| model_dr (stretch) | ≥ 58 dB | 51.64 dB at ss_cold, 47.55 dB at ff_hot, at the 10 kHz setting | model, sign-off, model | the model and the transistors' .noise at code 0 agree within 0.05 dB; at ff_hot G3p and G3n give 39 % of the output noise, G1 and G2 34 %, so no one block closes 6 to 10 dB; it needs a low-noise mode at low codes |
| THD aim at ff_hot, code 3 | −55 dB (the design's aim; the row's −46 is met) | −54.03 dB | extracted, sign-off, tran18 | the servo still drifts through the window after fast is cleared, and the rectangular window spreads the ramp over every harmonic: in the run before the trim sinks were degenerated (−54.06 dB), a fitted ramp of 5.42 mV removed from the record gave −63.53 dB (doc/notes/thd18_servo_drift.md); no design change tried |
| supply current aim | 5.2 uA (the design's aim; the row's 6 uA is met) | 5.39 uA | extracted, sign-off, idd | 5.11 uA before the lowpass setting added G3's bias line vb3, whose diode carries 75.6 nA at tt, and 5.25 uA before cm_sense's degenerated trim sinks took a fixed source of a finger and a third (0.187 uA for both sides, make r11); no design change tried |
| gain-error σ aim on the schematic | 0.15 dB a code | 0.153 dB at code 0 | schematic, make r19 (2026-12-26) | 0.1502 dB before cm_sense's trim sinks were degenerated; no design change tried for it; the extracted core gives 0.119 dB |

## 14. Release

`signoff run --release` was last run on each configuration on 2026-12-25,
before the lowpass setting, from the working checkout at commit 3db7f89
with the locked limits compared (the documents were being edited and tester/bench.py took its one figure
reader during the run, a change with no effect on its figures):

| Configuration | Last line | What it says |
|---|---|---|
| signoff/gm_core.toml | SIGNOFF PASS gm_core: 6 passed | lock, lvs, pex, drc, spec (2 of 2) and faults (1 of 1) pass |
| signoff/eurygain.toml | SIGNOFF PASS eurygain: 3 passed | lock, spec (30 of 30 items, tester_agree on its 40 samples among them) and faults (3 of 3) pass |

Only SIGNOFF PASS is signed off. Both configurations were at that commit,
and the channel with its lowpass setting has not had a release run: the
clean-clone run of Section 6 ended in SIGNOFF PASS on both configurations,
its lock check among the passes, with spec 44 of 44 and faults 4 of 4 for
eurygain. The rows of Section 13 are the project's own aims and the
stretch row, which a release run does not judge.
