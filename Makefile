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

.PHONY: all logic pace test tran18 signoff pending clean
.PHONY: review r1 r2 r3 r4 r8 r11 slice crossings

all: logic pace

# ---------------------------------------------------------------- logic
logic: build/logic/eurygain_ctrl.spice

build/logic/eurygain_ctrl.spice: rtl/eurygain_ctrl.sv scripts/synth_ctrl.tcl scripts/ctrl_ports.py
	mkdir -p build/logic
	yosys -q -l build/logic/synth.log -c scripts/synth_ctrl.tcl
	$(PYTHON) scripts/ctrl_ports.py build/logic/eurygain_ctrl.json $(KIT_CELLS) $@

# ---------------------------------------------------------------- register frames and time-step pacing
# One file a bench in benches/frames.toml; pace is the name the other rules use.
.PHONY: frames
FRAME_BENCHES := $(shell $(PYTHON) scripts/frames.py --list)

pace: frames

frames: $(FRAME_BENCHES:%=build/frames/%.spice)
	@test -n "$(FRAME_BENCHES)" || { echo "frames: no bench read from benches/frames.toml" >&2; exit 1; }

build/frames/%.spice: benches/frames.toml scripts/frames.py
	mkdir -p build/frames
	$(PYTHON) scripts/frames.py $* $@

# ---------------------------------------------------------------- tests and the main bench
test: logic pace
	$(PYTHON) -m pytest -q tests

tran18: logic pace
	$(SIM) tran18 --corner tt

signoff: logic pace
	$(SIGNOFF) run $(CONFIG)

pending:
	@cat signoff/pending

# ---------------------------------------------------------------- design-review runs
# Each prints its figures; the results are recorded in doc/design_review.rst.
review: r1 r2 r3 r4 r8 r11

slice: logic pace
	$(SIM) slice --corner tt,ss_cold,ff_hot -j $(JOBS)

r1: logic pace
	$(SIM) slice follower --corner tt -j $(JOBS)
	$(SIM) tran0 tran18 --corner tt -j $(JOBS)

r2: logic pace
	$(SIM) headroom --corner ss_cold --at code=0,3 -j $(JOBS)

r3: logic pace
	$(SIM) ac --corner tt,ss_cold,ff_hot --at code=0,1,2,3 -j $(JOBS)

r4: logic pace
	$(SIM) yield --corner ss_cold --samples 40 -j $(JOBS)

r8: logic pace
	$(SIM) tbuf_stb --corner tt,ss_cold,ff_hot -j $(JOBS)

r11: logic pace
	$(SIM) branches --corner tt

# Crossings that the locked corners leave out: slow with cap low, fast with
# cap high, and slow and fast at the far temperatures.
CROSSINGS := ss_cold_caplow,ff_hot_caphigh,ff_cold_low,ss_hot_low

crossings: logic pace
	$(SIGNOFF) sim review/crossings.toml ac --corner $(CROSSINGS) --at code=0,3 -j $(JOBS)
	$(SIGNOFF) sim review/crossings.toml slice tbuf_stb --corner $(CROSSINGS) -j $(JOBS)

clean:
	rm -rf build
