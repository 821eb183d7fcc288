# eurygain

eurygain is a microwatt programmable-gain channel for vibration and acoustic
sensor inputs on SKY130. It takes a differential input around vdd − 0.6 V,
amplifies it by 0, 6, 12 or 18 dB, band-limits it to about 10 Hz and a
lowpass edge of 10, 5, 2.5 or 1.25 kHz, and drives a differential output pair,
outp and outn, from 1.62 to 1.98 V and −40 to 85 C on about 5 uA. Every analog function is a copy of the bump-linearized
well-input transconductor (Sarpeshkar, Lyon and Mead, "A Low-Power
Wide-Linear-Range Transconductance Amplifier", Section 2), here with a
res_high_po resistor as each arm's source degeneration. G1 converts the input
to a differential current, G2 in unity feedback across amp and amp_n loads it so
that the gain is a count of equal slices, cm_sense holds the common mode of amp
and amp_n at vcm, the follower-integrators G3p and G3n form the lowpass, and a
nanoamp slice, G4, integrates outp − outn on C_S as the DC servo, which G5 turns
back into a differential correction current. G3's tails sit on a bias line of
their own, vb3, whose diode count sets the lowpass setting and whose trim
units take a 3-bit production trim of the edge. A switched Miller buffer
copies outp, outn or vcm onto the analog test bus, and a serial test register
sets input short, bus source, gain override, servo fast-settle, the lowpass
setting and its trim. The core,
gm_core (G1, G2 and their tail and load array), is drawn from the kit's device
generators and every row is signed off with it extracted.

## 1. Block diagram

```
                                                      ┌─► G3p ─► outp (C_F 3 pF + 1 pF pin) ────┐
 inp ─┐                                               │                                          ├─► G4 (wlr_servo, 4 nA)
      ├─ in_switch ─► G1 (8 slices) ─► amp, amp_n ────┤                                          │      │
 inn ─┘  (short: vcm)   ▲  (C_A 0.22 pF each + core,  └─► G3n ─► outn (C_F 3 pF + 1 pF pin) ────┘      ▼
                        │   cm_sense's 1 pF Miller)                                          srv (C_S 16 pF)
                        │  G2 (1 slice, wells on amp_n and amp, unity feedback)                       │
                        │  cm_sense (wells on amp, amp_n, vcm) ─► common-mode trim into amp, amp_n    │
                        │  G5 (1 slice, wells on srv and vcm) ─► amp_n, amp  ◄───────────────────────┘
           gain_array: 9 tail units of 3 fingers, 18 cascoded load fingers; groups 1, 1, 2, 4 for G1, G2's always on
 ibias ─► bias ─► vbp, vcn, vcp, G4 tail (× 32 when fast), G5 tail and loads, buffer bias
                  └─► trim units (K = 4 to 11) ─► vb3 diodes (D = 1, 2.8, 5.8, 12.8) ─► G3p and G3n tails, 5 K/D units
 outp, outn, vcm ─► tbuf (one-hot mux and Miller buffer) ─► atb
 rst_n, sclk, csn, sdi, gain0, gain1 ─► eurygain_ctrl ─► short, bus selects, buf_en, fast, en1, en2, en4,
                                                         lp1 to lp3, trim0 to trim2, sdo
```

In band, outp − outn = 2^k (inp − inn) at code k. G4 drives srv until the
average of outp − outn is zero, and cm_sense holds (amp + amp_n)/2 at vcm, so
both outputs sit near vcm. The highpass edge is (g4 / 2πC_S)(g5 / g2) and the
lowpass is the pole of G2 on amp and one of G3 on each output; none of them
depends on the code. The lowpass setting divides G3's tail current, so at 10
kHz both poles set the edge and at the lower settings G3's pole alone.

## 2. Results

The table gives the worst figure of each row of the specification at each
corner: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, −40 C, res and cap high) and
ff_hot (ff, 1.98 V, 85 C, res and cap low), the three that the specification
locks, and ss_hot_1v62 (ss, 1.62 V, 85 C, res and cap high), a corner crossing
that the project's sign-off adds because W's source-well junction comes
closest to conducting there. Every figure of the channel's rows is from the
extracted core: gm_core as Magic extracts it from the drawn layout (wiring
capacitance, no wire resistance), with every other block from its schematic
with estimated wire loads and, except in the tester bench, the logic as kit
cells at transistor level. The tester bench runs the test register as its
RTL in ngspice's d_cosim on Icarus for the test sequence and as its reset
levels for the direct verdict (doc/production_test.md, Section 6). The
figures come from the clean-clone run of .ci/run of commit a85f7e2, started
on 2026-12-25, whose `signoff run signoff/eurygain.toml` ended SIGNOFF PASS;
signoff's own table words each row 'met on the schematic', while the netlist
that it simulated for gm_core is the extraction (its run folders'
cells.spice say "gm_core, extracted by Magic"). core_gain is from `signoff
run signoff/gm_core.toml` in the same run. tbuf_stb holds no extracted cell,
so its row is the schematic's. Every row runs at the 10 kHz lowpass setting
with the trim at reset, except the lp rows, which run the lower settings.

| Row | Limit | tt | ss_cold | ff_hot | ss_hot_1v62 | Status | Run |
|---|---|---|---|---|---|---|---|
| gain | ±0.6 dB, codes 0 to 3 | −0.058 dB | −0.062 dB | −0.048 dB | −0.088 dB | met, extracted | ac |
| core_gain | ±0.6 dB, codes 0 to 3 | −0.058 dB | −0.062 dB | −0.048 dB | | met, extracted | ac (gm_core.toml) |
| thd_0db | ≤ −46 dB | −68.8 dB | −60.3 dB | −71.3 dB | −66.4 dB | met, extracted | tran0 |
| thd_18db | ≤ −46 dB | −57.3 dB | −56.8 dB | −54.0 dB | −54.0 dB | met, extracted | tran18 |
| thd_mismatch_0db | ≤ −46 dB, 400 mVpp, code 0, 10 samples at ss_cold | | −47.5 dB | | | met, extracted | thd_mm |
| thd_mismatch_18db | ≤ −46 dB, 50 mVpp, code 3, 10 samples at ss_cold | | −51.8 dB | | | met, extracted | thd_mm |
| hp_edge | ≤ 25 Hz | 9.78 Hz | 7.61 Hz | 15.22 Hz | 9.30 Hz | met, extracted | ac |
| lp_edge | 8 to 12.5 kHz | 10.24 kHz | 10.34 kHz | 11.06 kHz | 10.28 kHz | met, extracted | ac |
| lp_edge_5k | 4 to 6.25 kHz | 4.774 kHz | 4.577 kHz | 5.291 kHz | 4.926 kHz | met, extracted | lp_ac |
| lp_edge_2k5 | 2 to 3.125 kHz | 2.558 kHz | 2.388 kHz | 2.865 kHz | 2.656 kHz | met, extracted | lp_ac |
| lp_edge_1k25 | 1 to 1.5625 kHz | 1.259 kHz | 1.143 kHz | 1.420 kHz | 1.298 kHz | met, extracted | lp_ac |
| lp_hp_edge | ≤ 25 Hz, lp 1 to 3 | 9.81 Hz | 7.64 Hz | 15.28 Hz | 9.38 Hz | met, extracted | lp_ac |
| lp_peaking | ≤ 1 dB, lp 1 to 3 | 0.033 dB | 0.043 dB | 0.045 dB | 0.033 dB | met, extracted | lp_ac |
| noise | ≤ 120 uVrms, code 3 | 85.3 uVrms | 63.4 uVrms | 98.1 uVrms | 86.5 uVrms | met, extracted | noise |
| supply_current | ≤ 6 uA at tt | 5.39 uA | | | | met, extracted | idd |
| function_tt, function | ±0.6 dB, code 3 | −0.072 dB | −0.095 dB | −0.048 dB | −0.116 dB | met, extracted | tran18 |
| peaking | ≤ 1 dB | 0.040 dB | 0.049 dB | 0.035 dB | 0.041 dB | met, extracted | ac |
| cm_stability | ≥ 50 deg, codes 0 to 3 | 68.9 deg | 66.8 deg | 69.3 deg | 68.3 deg | met, extracted | cmfb |
| yield | ≥ 95 % at ss_cold, 40 samples | | 40 of 40 | | | met, extracted | yield |
| tbuf_gain | ±0.1 dB | −0.0070 dB | −0.0077 dB | −0.0089 dB | −0.0078 dB | met, extracted | tbuf |
| tbuf_pm | ≥ 50 deg, worst of 9 bus cases | 73.0 deg | 77.4 deg | 68.3 deg | 76.2 deg | met, schematic | tbuf_stb |
| tester_agree | verdicts agree, 40 samples at ss_cold | | 40 of 40 | | | met, extracted | tester |
| tester_edge | ±2 % against the direct ac edge | | −0.51 to −0.36 % | | | met, extracted | tester |
| model_noise | ±1.5 dB against .noise | −0.088 dB | −0.084 dB | −0.082 dB | −0.092 dB | met, model against extracted | model |
| model_dr | ≥ 58 dB (stretch) | 49.09 dB | 51.64 dB | 47.55 dB | 48.95 dB | missed (stretch), model | model |
| logic_bench | 0 failed checks | 0 | | | | met | logic |
| flow_setup, flow_hold, flow_violations | ≥ 0 ns, ≥ 0 ns, 0 | 396.90 ns, 0.311 ns, 0 | | | | met, routed logic with OpenRCX parasitics, slow and fast views timed by the flow bench | flow |

Each gain, edge, peaking and margin figure is the worst of codes 0 to 3.
thd_mismatch_0db and thd_mismatch_18db hold the THD row on each of ten
fixed-seed mismatch samples at ss_cold, with the gain set by the gain pins
(benches/thd_mm.sp); their figures are the worst sample's. The
project adds rows of its own in the same run: switch_leak, the current that
switches put into vbp (0.0084 to 0.0120 nA against ±1 nA), switch_leak_vb3,
the current through the off switches of G3's bias line (at most 0.031 nA),
tran18_code and tran18_fast, en4 and fast at 7 ms in the main bench, which
show that both of its frames were taken, and one op_live row a bench, which
holds each bench's operating-point check at 1 (every one met). The datasheet, doc/datasheet.md, gives the same figures with the test
procedure, the model and the typical curves.

The yield row, which the specification runs on the schematic, runs in the
sign-off with the core extracted; `make r19` runs it on the schematic. Both
pass 40 of 40. The gain-error σ at codes 0 to 3 is 0.119, 0.103, 0.100 and
0.102 dB extracted (the sign-off run's 40 sample logs) and 0.153, 0.140,
0.122 and 0.118 dB on the schematic (`make r19`, 2026-12-26, after the
trim sinks were degenerated), so the schematic is the stricter netlist for
σ and neither is for every figure.

Beside the limits, the design aims at margin that survives layout: THD at most
−55 dB at the three locked corners, noise at most 100 uVrms at tt and ff_hot,
supply current at most 5.2 uA, f_HP at most 20 Hz, and a gain-error σ of at
most 0.15 dB a code at ss_cold. With the core extracted the noise (98.1 uVrms
at ff_hot), f_HP (15.22 Hz at ff_hot) and the σ meet their aims. thd_18db at
ff_hot (−54.03 dB) misses its aim by 1.0 dB, because the servo still drifts
through the measurement window (doc/notes/thd18_servo_drift.md), the supply
current (5.39 uA) by 0.19 uA since the lowpass setting added G3's bias line
and cm_sense's degenerated trim sinks took a finger and a third of fixed
source, and the schematic's σ at code 0 (0.153 dB) by 0.003 dB; all three
stand in signoff/pending.

Five planted faults, each a patch to a copy of the project whose first
lines say that it is a deliberate test bug, are run by every sign-off and
must each fail their row: group_wrong_tail (one tail finger on G2's line, in
the schematic and the drawing) and bump_one_stack (the bump pair at w = 1,
which moves the model's β from 2.38 to 1.75) fail the gain row,
lp_group_wrong_enable (the 2.5 kHz setting's diode group switched by lp1)
fails lp_edge_5k, frame_eleven_bits (the register loads eleven-bit frames)
fails logic_bench, and in the gm_core configuration shared_input_well (two W
devices in one n-well) fails LVS. In the clean-clone run each of the five
failed its row (faults 4 of 4 for eurygain, 1 of 1 for gm_core).

The clean-clone run of .ci/run of commit a85f7e2 (started 2026-12-25),
pinned to two cores as a 2-core CI machine runs it, took 71 min 43 s and
8,217 s of user CPU, and its 40 tester samples took 32 s of CPU each on
average. Every bench that it shares with the run of commit baf35bc (77 min
33 s, 9,011 s) took 12 to 50 % less time, for causes not separated (the
machine's pace, the changed cm_sense); at the earlier pace the new thd_mm
bench would bring the total near 10,500 s, inside the budget of about
11,000 s with little room
(doc/notes/ci_cpu_time.md, Section 6). The rows that are missed stand in
signoff/pending with their figures and reasons. The design review's findings and the runs that
cover them are in doc/design_review.rst, and each design failure met so far
has a note in doc/notes/.

## 3. Use

Two commands cover normal work. The first runs the main bench, the whole
channel at code 3 set through the test register, at the typical corner on the
default kit; the second runs the tests.

```
make tran18
make test
```

`make layout` draws gm_core into build/layout, `make signoff` runs the whole
sign-off (`signoff run signoff/eurygain.toml`; `signoff run
signoff/gm_core.toml` signs off the drawn core alone), `make review` the
design-review runs (`make r1`, `r2`, `r4`, `r8`, `r9`, `r11`, `r12`, `r14`,
`powerup`, `slice`), `make r19` the yield row with gm_core from its
schematic, `make schematic` the rows that extraction moves with the core from
its schematic, and `make crossings` the corner crossings of
review/crossings.toml, outside CI. `make lp_modes` runs edge, noise and THD
at the lower lowpass settings, `make trim_table` rewrites the tester's trim
table tester/trim_table.toml from runs at every trim code, and `make
crossings_trim` trims each crossing as the production test does and reads
every setting's edge there. `make flow` takes the test register
through the OpenROAD flow, `make tester` runs the production-test bench on
TESTER_SAMPLES of the 40 samples that the sign-off runs, `make bus_noise`
rewrites the tester's noise table tester/noise_density.toml, `make
model_thd`, `make model_noise_density` and `make model_plots` run the model's
long records at three corners (doc/model.rst), and `make curves` and `make
plots` make the datasheet's typical curves. Every run of the channel's benches
simulates gm_core as extracted from build/layout/gm_core.gds, except `make
schematic`.

The project needs these tools: `signoff` (the sign-off command on this
machine), ngspice 45, Magic 8.3 with the kit's sky130A set-up, KLayout's Python
module in $PYTHON_EXE (for the layout picture), Yosys with the
sky130_fd_sc_hd Liberty, Icarus Verilog (also run by ngspice's d_cosim
through its ivlng library in the tester bench), GNU make and Python 3.11 with numpy,
scipy and pytest, OpenROAD with the OpenROAD flow scripts in $FLOW_HOME (the
logic's flow, `make flow`), and matplotlib for the datasheet's plots only
(`make plots`); `signoff` itself calls netgen and KLayout's DRC deck. The kit
is sky130A under $PDK_ROOT. `signoff run` ends in one line, and only SIGNOFF PASS is signed off.
While a failing row stands on the pending list the run ends in SIGNOFF OPEN.
Run with `--release` on 2026-12-25 from the working checkout at commit
3db7f89, before the lowpass setting, with the locked limits compared (the
documents were being edited and tester/bench.py took its one figure reader
during the run, a change with no effect on its figures),
signoff/eurygain.toml ended in SIGNOFF PASS eurygain (lock, spec 30 of 30,
faults 3 of 3) and signoff/gm_core.toml in SIGNOFF PASS gm_core (lock, lvs,
pex, drc, spec 2 of 2, faults 1 of 1) (datasheet Section 14). The channel
with its lowpass setting has not had a release run.

## 4. Layout of the core

![gm_core layout](doc/gm_core_layout.png)

layout/gm_core.tcl is one Magic script, run in batch by `make layout`, that
places the kit's generated devices (the `sky130::` draw procedures of the
sky130A Magic set-up) and draws their wires on metal1 to metal4. It writes
build/layout/gm_core.mag and gm_core.gds; doc/gm_core_layout.png is made from
the GDS by scripts/plot_layout.py (`make doc/gm_core_layout.png`).

- The row above holds nine slices of 80 by 78 um, one procedure placed nine
  times in the order t5 t3 t6 t1 t9 t2 t7 t4 t8: G2's slice sits in the
  middle, groups 2 and 4 are centred on it, and G1's always-on slice and
  group 1's slice sit one slice to either side. A column of GM dummies closes
  each end. The two arms of a slice are mirrored about its axis; each W device
  (pfet_01v8 20/2 as two fingers of 10) has its own n-well tied to its input
  net, and the two arms' res_high_po of 80 um are four 20 um segments each,
  side by side in one row in the order p n n p p n n p with a dummy at both
  ends.
- The array below is gain_array: 27 tail fingers and 18 load fingers, each
  pfet_01v8 6/20, in five matched rows of nine between dummy rows and dummy
  columns, placed so that every gate group is point-symmetric about the
  centre finger and all four groups' centroids coincide. The load cascodes
  sit in a row above, and the gate switches and pull-ups of groups 1, 2 and 4
  (0.42/1 um each), for the load and tail gate lines and for the cascode gate
  lines, in two rows below.
- The MIM capacitors (C_A, C_F, C_S, the Miller and compensation capacitors)
  stay outside the core. Every port is labelled on metal in the top cell.

| Figure | Value | Run |
|---|---|---|
| size | 780.8 by 221.7 um (173,064 um²) | `signoff run signoff/gm_core.toml` in the clean-clone run of 2026-12-25 |
| wiring capacitance, extracted | 6,677 fF | same run |
| DRC, kit's KLayout deck and Magic's full rules | 0 errors | same run |
| LVS, Magic extraction against cells/gm_core.spice | match | same run |
| core_gain, codes 0 to 3, tt, ss_cold, ff_hot | −0.047 dB worst (tt, code 3) | same run |
| planted layout fault (two W devices in one n-well) | caught by lvs | same run |

## 5. Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | single supply for analog and logic |
| inp, inn | input | vcm ± 100 mV at 0 dB | channel input, the n-wells of G1's input devices |
| vcm | input | vdd − 0.6 V | common-mode reference, servo target, short level |
| ibias | input | 100 nA PTAT, sunk | the only bias reference |
| gain0, gain1 | input | CMOS | gain code k (0, 6.02, 12.04, 18.06 dB) |
| outp, outn | output | vcm ± 100 mV each at full scale | differential output on C_F, each into 1 pF; the pin load adds to C_F, so the lowpass edge figures hold with 1 pF on each output, and a lighter load raises the edge, a heavier one lowers it |
| atb | output | high impedance when off | analog test bus, into 20 pF ∥ 1 MΩ |
| rst_n | input | CMOS | asynchronous reset of the test register; hold low while vdd comes up and whenever the test mode is not in use, because the register has no power-on reset |
| sclk, csn, sdi, sdo | in, in, in, out | CMOS | serial test port |

Full scale is 400 mVpp differential at both ends at 0 dB. The settled output
is nominal when outp − outn is within ±100 mV of zero and each output within
±100 mV of vcm.

## 6. Test register

A frame is twelve bits, MSB first, taken on rising sclk while csn is low.
The rising edge of csn copies the frame into the control register only after
exactly twelve bits, and any other frame is discarded. sdo shifts out the
control register during the next frame. rst_n clears both registers. The
register has no power-on reset: a part powered up with rst_n high can hold
any field set, short or a lower lp among them, so normal operation holds
rst_n low while vdd comes up and whenever the test mode is not in use. The register's decode gives tbuf one-hot selects and their
complements, so tbuf holds only the mux and the buffer, and gives the bias
cell the lowpass setting as a thermometer code (lp1 to lp3) and the trim as
it is (trim0 to trim2).

| Bit | Name | Function |
|---|---|---|
| 11 | fast | servo fast-settle, G4 tail × 32 |
| 10:9 | ovr_code | gain code used when ovr_en is set |
| 8 | ovr_en | gain override |
| 7:6 | bus_sel | 0 off (buffer off, atb high impedance), 1 outp, 2 outn, 3 vcm |
| 5 | short | input short: the pins open and both G1 inputs go to vcm |
| 4:3 | lp | lowpass setting, nominal edge 10, 5, 2.5 and 1.25 kHz at 0 to 3 |
| 2:0 | lp_trim | lowpass edge trim, two's complement, −4 to +3, 0 at the centre |

The field map is written once, in rtl/register_map.toml. scripts/ctrl_map.py
writes the RTL's field positions from it (rtl/eurygain_ctrl_map.svh, which
is committed and checked by the tests). The register frames of every bench
are written once, field by field, in benches/frames.toml, and
scripts/frames.py turns them into the pwl sources that make writes to
build/frames/ and that the tests read.

## 7. Layout of the repository

| Folder | Content |
|---|---|
| layout/ | gm_core.tcl, the Magic script that draws the core |
| cells/ | one hand-written SPICE subcircuit a block, and the top level eurygain; gain_array.spice is typed out by scripts/gain_array.py |
| rtl/ | eurygain_ctrl.sv, the test register and gain decode; register_map.toml, its field map; eurygain_ctrl_map.svh, the field positions written from the map |
| scripts/ | synthesis to sky130_fd_sc_hd, netlist writer, register field positions, register frames, gain_array generator, layout picture |
| benches/ | ngspice decks of every row and of the design-review runs, frames.toml |
| eurygain/ | Python measurements (harmonics, gain and common-mode ripple from a transient; peak and settling time; the flow's slack and violations), the channel model and its bench, the run-time board of command benches and the reader of the register map |
| tester/ | the production-test procedure, its bench and its noise table |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| review/ | configurations run outside CI: the corner crossings and the datasheet curves |
| flow/ | the OpenROAD flow of the test register on sky130hd: design configuration, SDC and run script |
| tests/ | pytest and Icarus tests, stand-in cells and self-made inputs in tests/cases, the planted faults in tests/faults |
| doc/ | datasheet, design review table, model and production-test documents, design notes and plots |

Blocks and their ports:

| Block | Ports | Content |
|---|---|---|
| wlr_ota | inp inn outp outn tail vcn vss | one slice: W pfet_01v8 20/2 in its own n-well, res_high_po 0.35/80 per arm, GM nfet_01v8_lvt 32/8, bump pair at w = 2 as two stacks with the gate order swapped, two antiphase nFET mirror outputs with cascodes |
| gain_array | vbp vcp en1 en2 en4 t1..t9 amp amp_n vdd vss | 9 tail units of three pfet_01v8 6/20 fingers, one load finger a slice side with an lvt cascode, gate switches and pull-ups of 0.42/1 um for the load and tail lines and for the cascode lines of groups 1, 2 and 4, dummies |
| gm_core | g1p g1n amp amp_n vbp vcp vcn en1 en2 en4 vdd vss | G1 (8 slices), G2 (1 slice) and gain_array; drawn in layout/gm_core.tcl |
| cm_sense | sense_p sense_n amp amp_n vcm vbp vcp vcn vdd vss | degenerated sense and reference arms into one mirror, Miller capacitors, degenerated trim sinks on amp and amp_n |
| follower | in out tail vcn vcp vdd vss | G3: a slice with a cascoded pFET mirror in unity feedback |
| gain_stage | g1p g1n amp amp_n sense_p sense_n outp outn srv vcm vbp vcp vcn en1 en2 en4 itail3p itail3n itail5 vdd vss | gm_core, cm_sense, G5, G3p, G3n, C_A and C_F; the common-mode loop bench opens it at sense_p and sense_n |
| wlr_servo | inp inn out tail vcn vcp vdd vss | G4, the slice with diode degeneration at 4 nA |
| bias | ibias fast buf_en vbp vcn vcp itail3p itail3n itail4 itail5 iload5p iload5n ibuf vdd vss | reference, cascode biases, tails of G3, G4 (fast-settle switch), G5 and its loads, buffer bias; every switch on a bias line 0.42/1 um |
| in_switch | inp inn vcm short g1p g1n vdd vss | transmission gates of the input short |
| tbuf | outp outn vcm sel_outp sel_outp_n sel_outn sel_outn_n sel_vcm sel_vcm_n buf_en buf_en_n ibuf atb vdd vss | mux and two-stage Miller buffer, high impedance when off |
| eurygain | vdd vss inp inn vcm ibias gain0 gain1 outp outn atb rst_n sclk csn sdi sdo | top level with G4, C_S and the logic netlist |
