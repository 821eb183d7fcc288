# eurygain

eurygain is a microwatt programmable-gain channel for vibration and acoustic
sensor inputs on SKY130. It takes a differential input around vdd − 0.6 V,
amplifies it by 0, 6, 12 or 18 dB, band-limits it to about 5 Hz to 10 kHz and
drives a single-ended output, from 1.62 to 1.98 V and −40 to 85 C on 5 uA. Every
analog function is a copy of the bump-linearized well-input transconductor
(Sarpeshkar, Lyon and Mead, "A Low-Power Wide-Linear-Range Transconductance
Amplifier", Section 2): G1 converts the input to current, G2 in unity feedback
loads it so that the gain is a count of equal slices, G3 forms the
follower-integrator lowpass, and a nanoamp copy, G4, is the DC servo. A switched
Miller buffer copies a selected node onto the analog test bus, and a serial
test register sets input short, bus source, gain override and servo fast-settle.

## 1. Block diagram

```
 inp ──┐                           srv (C_S 20 pF) ◄── G4 (wlr_servo, 1 nA) ◄── out, vcm
       ├─ in_switch ─► G1 (8 slices) ─► amp (C_A) ◄── G2 (1 slice; + srv, − amp)
 inn ──┘  (short: vcm)     ▲              │
                           │              └─► G3 ─► out (C_F) ─► pin out
              gain_array: 1, 1, 2, 4 G1 units switched, G2 unit always on
 ibias ─► bias ─► vbp, vcn, vcp, G3 tail (1 uA), G4 tail (1 nA, 32 nA when fast), buffer bias
 out, amp, vcm ─► tbuf (mux and Miller buffer) ─► atb
 rst_n, sclk, csn, sdi, gain[1:0] ─► eurygain_ctrl ─► short, bus_sel, buf_en, fast, en1, en2, en4, sdo
```

In band, out = srv + 2^k (inp − inn) at code k, and the servo drives srv until
the average of out equals vcm.

## 2. Results

The table gives the worst figure of each row of the specification at each
corner: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, −40 C, res and cap high) and
ff_hot (ff, 1.98 V, 85 C, res and cap low). Every figure is from the schematic,
with estimated wire loads and the logic as kit cells at transistor level; no
block is drawn yet. The figures come from the `signoff run` of
signoff/eurygain.toml that .ci/run made on a clean clone on 2026-12-23
(build/signoff/eurygain/spec/values.csv), which ended in SIGNOFF OPEN.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| gain error, codes 0 to 3 (dB) | ±0.6 | −0.12 | −0.13 | −0.12 | met |
| THD, 400 mVpp at 0 dB (dB) | ≤ −46 | −35.6 | −34.4 | −38.1 | missed, pending |
| THD, 50 mVpp at 18 dB (dB) | ≤ −46 | −36.4 | −33.8 | −39.9 | missed, pending |
| highpass edge (Hz) | ≤ 25 | 5.2 | 4.1 | 5.0 | met |
| lowpass edge (kHz) | 8 to 12.5 | 10.26 | 9.70 | 10.33 | met |
| peaking (dB) | ≤ 1 | 0.04 | 0.05 | 0.06 | met |
| input noise, 100 Hz to 10 kHz, 18 dB (uVrms) | ≤ 120 | 151 | 117 | 150 | missed, pending |
| supply current, 18 dB, buffer off (uA) | ≤ 6 | 4.99 | | | met |
| transient gain through the register, 18 dB (dB) | ±0.6 | −0.13 | −0.13 | −0.14 | met |
| yield, 40 samples (share) | ≥ 0.95 | | 0.95 | | met, 38 of 40 |
| test bus gain against out (dB) | ±0.1 | −0.007 | −0.008 | −0.009 | met |
| test buffer phase margin (deg) | ≥ 50 | 74.8 | 79.8 | 69.7 | met |
| logic bench failures, RTL and synthesised netlist in Icarus | ≤ 0 | 0 | | | met |
| tester agreement, model noise, model dynamic range, flow | | | | | not built, pending |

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

`make signoff` runs the whole sign-off, and `make review` the design-review runs
(`make r1` to `make r11`, `make slice`, `make crossings`).

The project needs these tools: `signoff` (the sign-off command on this machine),
ngspice 45, Yosys with the sky130_fd_sc_hd Liberty, Icarus Verilog, GNU make and
Python 3.11 with numpy, scipy and pytest. The kit is sky130A under $PDK_ROOT.
`signoff run` ends in one line, and only SIGNOFF PASS is signed off. While rows
stand on the pending list the run ends in SIGNOFF OPEN.

## 4. Pins

The pins and their levels are the following.

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | single supply |
| inp, inn | input | vcm ± 100 mV at 0 dB | channel input, the n-wells of G1 |
| vcm | input | vdd − 0.6 V | output reference, servo target, short level |
| ibias | input | 100 nA PTAT, sunk | the only bias reference |
| gain0, gain1 | input | CMOS | gain code k (0, 6.02, 12.04, 18.06 dB) |
| out | output | vcm ± 200 mV | channel output, into 1 pF |
| atb | output | high impedance when off | analog test bus, into 20 pF ∥ 1 MΩ |
| rst_n | input | CMOS | asynchronous reset of the test register |
| sclk, csn, sdi, sdo | in, in, in, out | CMOS | serial test port |

## 5. Test register

A frame is eight bits, MSB first, taken on rising sclk while csn is low. The
rising edge of csn copies the frame into the control register only after
exactly eight bits, and any other frame is discarded. sdo shifts out the
control register during the next frame. rst_n clears both registers.

| Bit | Name | Function |
|---|---|---|
| 7 | fast | servo fast-settle, G4 tail × 32 |
| 6:5 | ovr_code | gain code used when ovr_en is set |
| 4 | ovr_en | gain override |
| 3:2 | bus_sel | 0 off (atb high impedance), 1 out, 2 amp, 3 vcm |
| 1 | short | input short to vcm |
| 0 | spare | reads back only |

## 6. Layout of the repository

| Folder | Content |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, and the top level eurygain |
| rtl/ | eurygain_ctrl.sv, the test register and gain decode |
| scripts/ | synthesis to sky130_fd_sc_hd, netlist writer, time-step pacing source |
| benches/ | ngspice decks of every row and of the design-review runs |
| eurygain/ | Python measurements (harmonics and gain from a transient) |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| review/ | configuration of the corner crossings run outside CI |
| tests/ | pytest and Icarus tests, test cases and the planted fault |
| doc/ | design review table and design notes |

The plan's gain_array has no vss port. This one has one, because its enable
inverters need it, and G4 is wlr_servo, the transconductor scaled to a 1 nA
tail (doc/notes/servo_leakage.md).
