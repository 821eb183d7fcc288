# eurygain

eurygain is a microwatt programmable-gain channel for vibration and acoustic
sensor inputs on SKY130. It takes a differential input around vdd − 0.6 V,
amplifies it by 0, 6, 12 or 18 dB, band-limits it to about 10 Hz to 10 kHz and
drives a differential output pair, outp and outn, from 1.62 to 1.98 V and −40 to
85 C on about 5 uA. Every analog function is a copy of the bump-linearized
well-input transconductor (Sarpeshkar, Lyon and Mead, "A Low-Power
Wide-Linear-Range Transconductance Amplifier", Section 2), here with a
res_high_po resistor as each arm's source degeneration. G1 converts the input
to a differential current, G2 in unity feedback across amp and amp_n loads it so
that the gain is a count of equal slices, cm_sense holds the common mode of amp
and amp_n at vcm, the follower-integrators G3p and G3n form the lowpass, and a
nanoamp slice, G4, integrates outp − outn on C_S as the DC servo, which G5 turns
back into a differential correction current. A switched Miller buffer copies
outp, outn or vcm onto the analog test bus, and a serial test register sets
input short, bus source, gain override and servo fast-settle.

## 1. Block diagram

```
                                                      ┌─► G3p ─► outp (C_F 2.5 pF + 1 pF pin) ──┐
 inp ─┐                                               │                                          ├─► G4 (wlr_servo, 4 nA)
      ├─ in_switch ─► G1 (8 slices) ─► amp, amp_n ────┤                                          │      │
 inn ─┘  (short: vcm)   ▲  (C_A 0.34 pF each,         └─► G3n ─► outn (C_F 2.5 pF + 1 pF pin) ──┘      ▼
                        │   cm_sense's 1 pF Miller)                                          srv (C_S 16 pF)
                        │  G2 (1 slice, wells on amp_n and amp, unity feedback)                       │
                        │  cm_sense (wells on amp, amp_n, vcm) ─► common-mode trim into amp, amp_n    │
                        │  G5 (1 slice, wells on srv and vcm) ─► amp_n, amp  ◄───────────────────────┘
           gain_array: 9 tail units of 3 fingers, 18 load fingers; groups 1, 1, 2, 4 for G1, G2's always on
 ibias ─► bias ─► vbp, vcn, vcp, G3p and G3n tails, G4 tail (× 32 when fast), G5 tail and loads, buffer bias
 outp, outn, vcm ─► tbuf (one-hot mux and Miller buffer) ─► atb
 rst_n, sclk, csn, sdi, gain0, gain1 ─► eurygain_ctrl ─► short, bus selects, buf_en, fast, en1, en2, en4, sdo
```

In band, outp − outn = 2^k (inp − inn) at code k. G4 drives srv until the
average of outp − outn is zero, and cm_sense holds (amp + amp_n)/2 at vcm, so
both outputs sit near vcm. The highpass edge is (g4 / 2πC_S)(g5 / g2) and the
lowpass is the pole of G2 on amp and one of G3 on each output; none of them
depends on the code.

## 2. Results

The table gives the worst figure of each row of the specification at each
corner: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, −40 C, res and cap high) and
ff_hot (ff, 1.98 V, 85 C, res and cap low), the three that the specification
locks, and ss_hot_1v62 (ss, 1.62 V, 85 C, res and cap high), a corner crossing
that the project's sign-off adds because W's source-well junction comes
closest to conducting there. Every figure is from the schematic, with
estimated wire loads and the logic as kit cells at transistor level; no block
is drawn yet. The figures come from `signoff sim` runs made on 2026-12-24 with
the netlists of this release, named in the last column (`signoff sim
signoff/eurygain.toml BENCH --corner tt,ss_cold,ff_hot`, with `--at
code=0,1,2,3` for ac and cmfb, and the same benches at ss_hot_1v62); the rows
of the design-review runs are in doc/design_review.rst.

| Row | Limit | tt | ss_cold | ff_hot | ss_hot_1v62 | Status | Run |
|---|---|---|---|---|---|---|---|
| gain | ±0.6 dB, codes 0 to 3 | −0.046 dB | −0.045 dB | −0.067 dB | −0.092 dB | met | ac |
| thd_0db | ≤ −46 dB | −67.4 dB | −60.8 dB | −70.1 dB | −63.1 dB | met | tran0 (`make r1`) |
| thd_18db | ≤ −46 dB | −57.4 dB | −57.0 dB | −56.2 dB | −53.6 dB | met | tran18 (`make r1`) |
| hp_edge | ≤ 25 Hz | 9.71 Hz | 7.58 Hz | 11.11 Hz | 9.12 Hz | met | ac |
| lp_edge | 8 to 12.5 kHz | 10.79 kHz | 11.40 kHz | 8.86 kHz | 10.63 kHz | met; missed at crossings, pending | ac |
| noise | ≤ 120 uVrms, code 3 | 85.0 uVrms | 62.9 uVrms | 109.3 uVrms | 86.9 uVrms | met | noise |
| supply_current | ≤ 6 uA at tt | 5.09 uA | (4.00 uA) | (4.80 uA) | | met | idd |
| function_tt, function | ±0.6 dB, code 3 | −0.061 dB | −0.078 dB | −0.070 dB | −0.123 dB | met | tran18 (`make r1`) |
| peaking | ≤ 1 dB | 0.037 dB | 0.042 dB | 0.066 dB | 0.039 dB | met | ac |
| cm_stability | ≥ 50 deg, codes 0 to 3 | 67.5 deg | 64.7 deg | 65.0 deg | 68.4 deg | met | cmfb (`make cmfb`) |
| yield | ≥ 95 % at ss_cold, 40 samples | | 40 of 40 | | | met | yield (`make r4`) |
| tbuf_gain | ±0.1 dB | −0.0070 dB | −0.0077 dB | −0.0095 dB | −0.0078 dB | met | tbuf |
| tbuf_pm | ≥ 50 deg | 74.3 deg | 79.1 deg | 69.2 deg | 77.5 deg | met | tbuf_stb (`make r8`) |
| logic_bench | 0 failed checks | 0 | | | | met | logic |
| tester_agree | verdicts agree | | | | | not built, pending | |
| model_noise | ±1.5 dB against .noise | | | | | not built, pending | |
| model_dr | ≥ 58 dB (stretch) | | | | | not built, pending | |
| flow_setup, flow_hold, flow_violations | ≥ 0 ns, ≥ 0 ns, 0 | | | | | not built, pending | |

Figures in brackets are outside the row's corners and given for scale. Each
gain, edge, peaking and margin figure is the worst of codes 0 to 3.

Beside the limits, the design aims at margin that survives layout: THD at most
−55 dB, noise at most 100 uVrms at tt and ff_hot, supply current at most
5.2 uA, f_HP at most 20 Hz, and a gain-error σ of at most 0.15 dB a code at
ss_cold. THD at the three locked corners (worst −56.2 dB,
tran18 at ff_hot), f_HP (worst 11.11 Hz, ff_hot), supply current (5.09 uA at
tt), a yield of 40 of 40 and the gain-error σ (0.143, 0.131, 0.132 and
0.131 dB at codes 0 to 3, ss_cold) meet their aims. Noise at ff_hot
(109.3 uVrms against 100) misses its aim and stands in signoff/pending with its
analysis. At ss_hot_1v62, outside the aims' corners, tran18 reads −53.6 dB.

The rows that are missed or not built yet stand in signoff/pending with their
figures and reasons. The design review's findings and the runs that cover them
are in doc/design_review.rst, and each design failure met so far has a note in
doc/notes/.

## 3. Use

Two commands cover normal work. The first runs the main bench, the whole
channel at code 3 set through the test register, at the typical corner on the
default kit; the second runs the tests.

```
make tran18
make test
```

`make signoff` runs the whole sign-off, `make review` the design-review runs
(`make r1`, `r2`, `r4`, `r8`, `r9`, `r11`, `r12`, `r14`, `powerup`, `slice`), and
`make crossings` the corner crossings of review/crossings.toml, outside CI.

The project needs these tools: `signoff` (the sign-off command on this
machine), ngspice 45, Yosys with the sky130_fd_sc_hd Liberty, Icarus Verilog,
GNU make and Python 3.11 with numpy, scipy and pytest. The kit is sky130A under
$PDK_ROOT. `signoff run` ends in one line, and only SIGNOFF PASS is signed off.
While rows stand on the pending list the run ends in SIGNOFF OPEN.

## 4. Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | single supply for analog and logic |
| inp, inn | input | vcm ± 100 mV at 0 dB | channel input, the n-wells of G1's input devices |
| vcm | input | vdd − 0.6 V | common-mode reference, servo target, short level |
| ibias | input | 100 nA PTAT, sunk | the only bias reference |
| gain0, gain1 | input | CMOS | gain code k (0, 6.02, 12.04, 18.06 dB) |
| outp, outn | output | vcm ± 100 mV each at full scale | differential output on C_F, each into 1 pF |
| atb | output | high impedance when off | analog test bus, into 20 pF ∥ 1 MΩ |
| rst_n | input | CMOS | asynchronous reset of the test register |
| sclk, csn, sdi, sdo | in, in, in, out | CMOS | serial test port |

Full scale is 400 mVpp differential at both ends at 0 dB. The settled output
is nominal when outp − outn is within ±100 mV of zero and each output within
±100 mV of vcm.

## 5. Test register

A frame is eight bits, MSB first, taken on rising sclk while csn is low. The
rising edge of csn copies the frame into the control register only after
exactly eight bits, and any other frame is discarded. sdo shifts out the
control register during the next frame. rst_n clears both registers, which is
normal operation. The register's decode gives tbuf one-hot selects and their
complements, so tbuf holds only the mux and the buffer.

| Bit | Name | Function |
|---|---|---|
| 7 | fast | servo fast-settle, G4 tail × 32 |
| 6:5 | ovr_code | gain code used when ovr_en is set |
| 4 | ovr_en | gain override |
| 3:2 | bus_sel | 0 off (buffer off, atb high impedance), 1 outp, 2 outn, 3 vcm |
| 1 | short | input short: the pins open and both G1 inputs go to vcm |
| 0 | spare | reads back, drives nothing |

The register frame times of every bench are written once, in
benches/frames.toml; scripts/frames.py turns them into the pwl sources that
make writes to build/frames/ and that the tests read.

## 6. Layout of the repository

| Folder | Content |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, and the top level eurygain; gain_array.spice is typed out by scripts/gain_array.py |
| rtl/ | eurygain_ctrl.sv, the test register and gain decode |
| scripts/ | synthesis to sky130_fd_sc_hd, netlist writer, register frames, gain_array generator |
| benches/ | ngspice decks of every row and of the design-review runs, frames.toml |
| eurygain/ | Python measurements (harmonics, gain and common-mode ripple from a transient; peak and settling time) |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| review/ | configuration of the corner crossings run outside CI |
| tests/ | pytest and Icarus tests, stand-in cells in tests/cases, the planted fault in tests/faults |
| doc/ | design review table and design notes |

Blocks and their ports:

| Block | Ports | Content |
|---|---|---|
| wlr_ota | inp inn outp outn tail vcn vss | one slice: W pfet_01v8 20/2 in its own n-well, res_high_po 0.35/80 per arm, GM nfet_01v8_lvt 32/8, bump pair at w = 2 as two stacks with the gate order swapped, two antiphase nFET mirror outputs with cascodes |
| gain_array | vbp vcp en1 en2 en4 t1..t9 amp amp_n vdd vss | 9 tail units of three pfet_01v8 6/20 fingers, one load finger a slice side with an lvt cascode, gate switches, dummies |
| gm_core | g1p g1n amp amp_n vbp vcp vcn en1 en2 en4 vdd vss | G1 (8 slices), G2 (1 slice) and gain_array, the core to be drawn |
| cm_sense | sense_p sense_n amp amp_n vcm vbp vcp vcn vdd vss | degenerated sense and reference arms into one mirror, Miller capacitors, trim sinks on amp and amp_n |
| follower | in out tail vcn vcp vdd vss | G3: a slice with a cascoded pFET mirror in unity feedback |
| gain_stage | g1p g1n amp amp_n sense_p sense_n outp outn srv vcm vbp vcp vcn en1 en2 en4 itail3p itail3n itail5 vdd vss | gm_core, cm_sense, G5, G3p, G3n, C_A and C_F; the common-mode loop bench opens it at sense_p and sense_n |
| wlr_servo | inp inn out tail vcn vcp vdd vss | G4, the slice with diode degeneration at 4 nA |
| bias | ibias fast buf_en vbp vcn vcp itail3p itail3n itail4 itail5 iload5p iload5n ibuf vdd vss | reference, cascode biases, tails of G3, G4 (fast-settle switch), G5 and its loads, buffer bias |
| in_switch | inp inn vcm short g1p g1n vdd vss | transmission gates of the input short |
| tbuf | outp outn vcm sel_outp sel_outp_n sel_outn sel_outn_n sel_vcm sel_vcm_n buf_en buf_en_n ibuf atb vdd vss | mux and two-stage Miller buffer, high impedance when off |
| eurygain | vdd vss inp inn vcm ibias gain0 gain1 outp outn atb rst_n sclk csn sdi sdo | top level with G4, C_S and the logic netlist |
