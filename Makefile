# ============================================================================
# Makefile
# eurygain build, tests, benches and design-review runs
# ============================================================================

SIGNOFF ?= signoff
CONFIG  := signoff/eurygain.toml
SIM     := $(SIGNOFF) sim $(CONFIG)
PYTHON  ?= python3
JOBS    ?= 4
KIT_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

export TMPDIR := /tmp

.PHONY: all logic layout pace test tran18 signoff pending clean flow

all: logic layout pace

# ---------------------------------------------------------------- logic
# The field positions of the RTL are written from the register map and
# committed; tests/test_register_map.py fails when they differ.
REGISTER_MAP := rtl/register_map.toml eurygain/register_map.py

logic: build/logic/eurygain_ctrl.spice

rtl/eurygain_ctrl_map.svh: $(REGISTER_MAP) scripts/ctrl_map.py
	$(PYTHON) scripts/ctrl_map.py $@

build/logic/eurygain_ctrl.spice: rtl/eurygain_ctrl.sv rtl/eurygain_ctrl_map.svh scripts/synth_ctrl.tcl scripts/ctrl_ports.py
	mkdir -p build/logic
	yosys -q -l build/logic/synth.log -c scripts/synth_ctrl.tcl
	$(PYTHON) scripts/ctrl_ports.py build/logic/eurygain_ctrl.json $(KIT_CELLS) $@

# ---------------------------------------------------------------- layout
# Magic draws gm_core from the kit's device generators; the picture is
# committed, the GDS stays in build/.
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/gm_core.gds

build/layout/gm_core.gds: layout/gm_core.tcl
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGIC_RC) ../../layout/gm_core.tcl > magic.log 2>&1 \
		|| { tail -20 magic.log >&2; exit 1; }
	test -s $@ || { tail -20 build/layout/magic.log >&2; echo "layout: no GDS written" >&2; exit 1; }

doc/gm_core_layout.png: build/layout/gm_core.gds scripts/plot_layout.py
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE: no Python with KLayout's module is set" >&2; exit 1; }
	$(PYTHON_EXE) scripts/plot_layout.py $< $@

# ---------------------------------------------------------------- register frames and time-step pacing
# One file a bench in benches/frames.toml; pace is the name the other rules use.
.PHONY: frames
FRAME_BENCHES := $(shell $(PYTHON) scripts/frames.py --list)

pace: frames

frames: $(FRAME_BENCHES:%=build/frames/%.spice)
	@test -n "$(FRAME_BENCHES)" || { echo "frames: no bench read from benches/frames.toml" >&2; exit 1; }

build/frames/%.spice: benches/frames.toml scripts/frames.py $(REGISTER_MAP)
	mkdir -p build/frames
	$(PYTHON) scripts/frames.py $* $@

# ---------------------------------------------------------------- tests and the main bench
test: logic pace
	$(PYTHON) -m pytest -q tests

tran18: logic layout pace
	$(SIM) tran18 --corner tt

signoff: logic layout pace
	$(SIGNOFF) run $(CONFIG)

pending:
	@cat signoff/pending

# ---------------------------------------------------------------- OpenROAD flow of the logic
flow:
	$(PYTHON) flow/run.py build/flow

# ---------------------------------------------------------------- design-review runs
# Each target prints its figures; the results are recorded in doc/design_review.rst.
# Every run writes its own folder under build/review, because signoff sim
# empties its folder first and r1 and r12 share benches.
.PHONY: review r1 r2 r4 r8 r9 r11 r12 r14 r19 powerup slice crossings schematic

REVIEW         := build/review
REVIEW_CORNERS := tt,ss_cold,ff_hot

review: r1 r2 r4 r8 r9 r11 r12 r14 r19 powerup slice

r1: logic layout pace
	$(SIM) tran0 tran18 --corner $(REVIEW_CORNERS) -j $(JOBS) --out $(REVIEW)/r1

# headroom and branches read nodes and devices inside gm_core by their
# schematic names, which the flat extraction does not keep: both run on the
# schematic.
r2: logic pace
	$(SIM) headroom --schematic --corner ss_cold --at code=0,3 -j $(JOBS) --out $(REVIEW)/r2

r4: logic layout pace
	$(SIM) yield --corner ss_cold --samples 40 -j $(JOBS) --out $(REVIEW)/r4

# The yield row with gm_core from its schematic, as the specification runs
# it. Its mismatch falls on other device instances than r4's, so the two
# runs are other draws of the same design.
r19: logic pace
	$(SIM) yield --schematic --corner ss_cold --samples 40 -j $(JOBS) --out $(REVIEW)/yield_schematic

r8: logic layout pace
	$(SIM) tbuf_stb --corner $(REVIEW_CORNERS) -j $(JOBS) --out $(REVIEW)/r8

# Samples 1 to 4 of the yield draw. With the core extracted their settled
# outp - outn is 4.4, -13.8, 9.4 and -11.8 mV; the largest of r4's 40 is
# sample 22's 36.6 mV, which this run does not reach.
r9: logic layout pace
	$(SIM) codestep --corner ss_cold --samples 4 --at fastsettle=0,1 -j $(JOBS) --out $(REVIEW)/r9

r11: logic pace
	$(SIM) branches --schematic --corner tt --out $(REVIEW)/r11

# r12's transient figures (the 2 kHz ripple of amp's common mode beside hd2
# and hd3) are printed by tran0 and tran18, so they come from r1's run.
r12: r1 cmfb

# The cmfb bench prints the trim currents at each code beside the margin.
r14: cmfb

.PHONY: cmfb
cmfb: logic layout pace
	$(SIM) cmfb --corner $(REVIEW_CORNERS) --at code=0,1,2,3 -j $(JOBS) --out $(REVIEW)/cmfb

powerup: logic layout pace
	$(SIM) powerup --corner $(REVIEW_CORNERS) -j $(JOBS) --out $(REVIEW)/powerup

slice: logic layout pace
	$(SIM) slice --corner $(REVIEW_CORNERS) -j $(JOBS) --out $(REVIEW)/slice

# The rows that extraction moves, with gm_core from its schematic, beside the
# sign-off run's extracted figures (doc/design_review.rst, Section 5).
SCHEMATIC_CORNERS := tt,ss_cold,ff_hot,ss_hot_1v62

schematic: logic pace
	status=0; \
	$(SIM) ac --schematic --corner $(SCHEMATIC_CORNERS) --at code=0,1,2,3 -j $(JOBS) --out $(REVIEW)/schematic_ac || status=1; \
	$(SIM) tran0 tran18 noise --schematic --corner $(SCHEMATIC_CORNERS) -j $(JOBS) --out $(REVIEW)/schematic || status=1; \
	$(SIM) cmfb --schematic --corner $(SCHEMATIC_CORNERS) --at code=0,1,2,3 -j $(JOBS) --out $(REVIEW)/schematic_cmfb || status=1; \
	exit $$status

# ---------------------------------------------------------------- datasheet curves
# Gain and noise density at every code and the three locked corners, gm_core
# extracted, drawn by scripts/plot_datasheet.py.
.PHONY: curves plots
CURVES_CONFIG := review/curves.toml
CURVES        := $(REVIEW)/curves

curves: logic layout pace
	$(SIGNOFF) sim $(CURVES_CONFIG) curves_ac curves_noise --corner $(REVIEW_CORNERS) --at code=0,1,2,3 -j $(JOBS) --out $(CURVES)
	$(SIGNOFF) sim $(CURVES_CONFIG) curves_lp --corner $(REVIEW_CORNERS) --at code=0 --at lp=0,1,2,3 -j $(JOBS) --out $(CURVES)_lp

plots:
	$(PYTHON) scripts/plot_datasheet.py --curves $(CURVES)/spec --settings $(CURVES)_lp/spec --out doc

# ---------------------------------------------------------------- production test
# The tester_agree row's samples at ss_cold, as signoff run takes them;
# TESTER_SAMPLES runs the first N of the 40.
.PHONY: tester
TESTER_SAMPLES ?= 40

tester: logic layout pace
	$(SIM) tester --corner ss_cold --samples $(TESTER_SAMPLES) -j $(JOBS) --out $(REVIEW)/tester

# ---------------------------------------------------------------- production-test noise
# Output noise of outp and outn at 1 kHz at every code, and the test buffer's
# own, at the four sign-off corners with gm_core extracted. The procedure
# states its gain error from the table that tester/noise_table.py writes.
.PHONY: bus_noise
BUS_NOISE         := $(REVIEW)/bus_noise
BUS_NOISE_CORNERS := tt,ss_cold,ff_hot,ss_hot_1v62

bus_noise: logic layout pace
	$(SIM) bus_noise --corner $(BUS_NOISE_CORNERS) --at code=0,1,2,3 -j 2 --out $(BUS_NOISE)/channel
	$(SIM) tbuf_noise --corner $(BUS_NOISE_CORNERS) -j 2 --out $(BUS_NOISE)/buffer
	$(PYTHON) -m tester.noise_table $(BUS_NOISE) --out tester/noise_density.toml

# ---------------------------------------------------------------- corner crossings
# Every corner of review/crossings.toml, read from the file.
CROSSINGS_CONFIG := review/crossings.toml
CROSSINGS         = $(shell $(PYTHON) -c 'import tomllib; print(",".join(c["name"] for c in tomllib.load(open("$(CROSSINGS_CONFIG)", "rb"))["corner"]))')
CROSS_SIM        := $(SIGNOFF) sim $(CROSSINGS_CONFIG)

# Both runs go on when the first misses a row; the target fails if either did.
crossings: logic layout pace
	@test -n "$(CROSSINGS)" || { echo "crossings: no corner read from $(CROSSINGS_CONFIG)" >&2; exit 1; }
	status=0; \
	$(CROSS_SIM) ac --corner $(CROSSINGS) --at code=0,3 -j $(JOBS) --out $(REVIEW)/crossings_ac || status=1; \
	$(CROSS_SIM) slice cmfb tbuf_stb noise tran0 --corner $(CROSSINGS) -j $(JOBS) --out $(REVIEW)/crossings || status=1; \
	exit $$status

# ---------------------------------------------------------------- lowpass settings
# Edge, noise and THD at the lower settings, trim at reset, for the mode
# table; the reset setting's figures are the sign-off run's.
.PHONY: lp_modes
lp_modes: logic layout pace
	$(SIM) lp_ac --corner $(REVIEW_CORNERS) -j $(JOBS) --out $(REVIEW)/lp_modes_ac
	$(SIM) lp_noise lp_tran0 --corner $(REVIEW_CORNERS) --at lp=1,2,3 -j $(JOBS) --out $(REVIEW)/lp_modes

# The tester's trim table: lp_trim at tt at every trim code with lp 0, and
# at trim 0 with lp 1 to 3, written into tester/trim_table.toml by
# scripts/trim_runs.py. Rerun it after any change to the bias cell.
.PHONY: trim_table crossings_trim
TRIM_RUNS         := $(REVIEW)/trim_table
TRIM_SETTING_RUNS := $(REVIEW)/trim_table_settings

trim_table: logic layout pace
	$(SIM) lp_trim --corner tt --at lp=0 --at code=0 --at trim=-4,-3,-2,-1,0,1,2,3 -j $(JOBS) --out $(TRIM_RUNS)
	$(SIM) lp_trim --corner tt --at lp=1,2,3 --at code=0 --at trim=0 -j $(JOBS) --out $(TRIM_SETTING_RUNS)
	$(PYTHON) scripts/trim_runs.py table $(TRIM_RUNS) tester/trim_table.toml --settings $(TRIM_SETTING_RUNS) \
		--source "make trim_table, $$(date +%Y-%m-%d)"

# Each process and res/cap setting of the crossings is trimmed at 1.8 V and
# 27 C from its lp_ac reading, as the tester's procedure picks its two
# codes, and every crossing's edge is then read at codes 0 and 3 at lp 0
# with the lp 0 code and at lp 1 to 3 with the lower settings' code.
crossings_trim: logic layout pace
	$(PYTHON) scripts/trim_runs.py crossings $(CROSSINGS_CONFIG) $(REVIEW)/crossings_trim -j $(JOBS)

# ---------------------------------------------------------------- model tables
# The model bench fits the model at each corner from its block runs; the
# tables and the pictures are the model's, from those fitted parameters.
.PHONY: model model_thd model_noise_density model_plots

MODEL         := build/model
MODEL_CORNERS := tt,ss_cold,ff_hot
MODEL_JOBS    ?= 2
MODEL_SOURCES := eurygain/model.py eurygain/model_bench.py eurygain/netlist.py benches/noise.sp benches/op_check.inc \
                 benches/board.spice $(wildcard cells/*.spice)

model: $(MODEL)/sim/done

$(MODEL)/sim/done: $(MODEL_SOURCES) build/logic/eurygain_ctrl.spice build/layout/gm_core.gds
	$(SIM) model --corner $(MODEL_CORNERS) -j $(MODEL_JOBS) --out $(MODEL)/sim
	touch $@

model_thd: $(MODEL)/sim/done eurygain/model_tables.py
	$(PYTHON) -m eurygain.model_tables thd $(MODEL)/sim --out $(MODEL)/thd.csv

model_noise_density: $(MODEL)/sim/done eurygain/model_tables.py
	$(PYTHON) -m eurygain.model_tables noise_density $(MODEL)/sim --out $(MODEL)/noise_density.csv

model_plots: model_thd model_noise_density scripts/plot_model.py
	$(PYTHON) scripts/plot_model.py $(MODEL)/thd.csv $(MODEL)/noise_density.csv doc

clean:
	rm -rf build
