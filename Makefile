# ---------------------------------------------------------------------------
# Makefile    build, benches and sign-off of tolmer-iq
# ---------------------------------------------------------------------------
CONFIG   := signoff/tolmer_iq.toml
LONG     := benches/typical.toml
PYTHON   ?= python3
BUILD    := build
CTRL     := $(BUILD)/ctrl
ANALOG   := signoff/cint1.toml
LAYOUT   := $(BUILD)/layout
KLAYOUT  := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -n sg13g2

.PHONY: all build test unit wide signoff analog typical pilot corners layout mc trim codes model datasheet clean

all: build

# ---------------------------------------------------------------------------
# Controller views
# ---------------------------------------------------------------------------
build: $(CTRL)/ctrl_cosim.vvp $(CTRL)/ctrl_cells.spice $(BUILD)/phases/swap.spice $(BUILD)/phases/swap_start.spice \
       $(LAYOUT)/cint1.gds $(LAYOUT)/trimladder.gds

$(CTRL)/ctrl_cosim.vvp: rtl/ctrl.sv rtl/ctrl_cosim.sv
	mkdir -p $(CTRL)
	iverilog -g2012 -s ctrl_cosim -o $@ rtl/ctrl_cosim.sv rtl/ctrl.sv

$(CTRL)/ctrl_cells.spice: rtl/ctrl.sv flow/synth_ctrl.tcl
	mkdir -p $(CTRL)
	yosys -q -c flow/synth_ctrl.tcl > $(CTRL)/synth.log

# ---------------------------------------------------------------------------
# Drawn cells
# ---------------------------------------------------------------------------
$(LAYOUT)/cint1.gds: layout/cint1.py layout/ringamp.py layout/cint_drive.py
	mkdir -p $(LAYOUT)
	$(KLAYOUT) -r layout/cint1.py > $(LAYOUT)/cint1.log

$(LAYOUT)/trimladder.gds: layout/trimladder.py
	mkdir -p $(LAYOUT)
	$(KLAYOUT) -r layout/trimladder.py > $(LAYOUT)/trimladder.log

# ---------------------------------------------------------------------------
# Bench phase sources
# ---------------------------------------------------------------------------
$(BUILD)/phases/swap.spice: benches/phases.py
	mkdir -p $(BUILD)/phases
	$(PYTHON) benches/phases.py --conversions 4 --buffers > $@

$(BUILD)/phases/swap_start.spice: benches/swap_start.py benches/common.py signoff/tolmer_iq.toml
	mkdir -p $(BUILD)/phases
	$(PYTHON) benches/swap_start.py > $@

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------
# The unit tests and the drawn integrator's configuration run beside the
# models configuration, whose modulator runs take longest, at a lower priority
# and on fewer cores, so they take only what it leaves idle.
test: build
	$(MAKE) --no-print-directory -j3 unit wide signoff analog

unit:
	nice -n 10 $(PYTHON) -m pytest -q tests

# The kit's deck, which signoff runs, finds no space beside a wide line where
# two wide lines face each other; this deck checks those rules on the drawn cells.
wide: $(LAYOUT)/cint1.gds $(LAYOUT)/trimladder.gds
	for gds in $^; do \
	    klayout -b -rd gds=$$gds -rd report=$${gds%.gds}.wide.lyrdb \
	        -r layout/wide_space.drc > $${gds%.gds}.wide.log 2>&1 || { cat $${gds%.gds}.wide.log; exit 1; }; \
	    tail -1 $${gds%.gds}.wide.log | sed "s|^|$$gds |"; \
	done

signoff: build
	signoff run $(CONFIG)

analog: build
	nice -n 19 signoff run -j 2 $(ANALOG)

# ---------------------------------------------------------------------------
# Specification jobs
# ---------------------------------------------------------------------------
typical: build
	signoff sim $(LONG) modulator --corner tt

pilot: build
	MODULATOR_CLOCKS=32 signoff sim $(LONG) modulator --corner tt

corners: build
	signoff sim $(LONG) modulator

trim: build
	signoff sim $(LONG) trim

codes: build
	signoff sim $(LONG) codes --corner ss_cold --samples 20

model: build
	signoff sim $(CONFIG) model

# The locked draw and two more, each in its own folder. Every draw runs to
# its end before a miss fails the target.
MC_DRAWS := 0 1 2

mc: build
	@status=0; \
	for draw in $(MC_DRAWS); do \
	    seed=$$( [ $$draw = 0 ] || echo "--seed $$draw" ); \
	    echo "signoff sim $(CONFIG) settle --corner ss_cold --samples 20 $$seed --out $(BUILD)/mc/draw$$draw"; \
	    signoff sim $(CONFIG) settle --corner ss_cold --samples 20 $$seed --out $(BUILD)/mc/draw$$draw || status=1; \
	done; \
	$(PYTHON) benches/mc_table.py $(addprefix $(BUILD)/mc/draw,$(MC_DRAWS)) || status=1; \
	exit $$status

# DRC (one thread), LVS and extraction of both drawn cells, then the
# figures of the drawn core: area, extracted wiring on the virtual grounds and
# outputs, and settling of the extraction against the schematic.
layout: build
	signoff run $(ANALOG) --only drc,lvs,pex --out $(LAYOUT)/checks
	signoff sim $(ANALOG) cint1_settle --out $(LAYOUT)/extracted
	signoff sim $(ANALOG) cint1_settle --schematic --out $(LAYOUT)/schematic
	$(PYTHON_EXE) layout/figures.py $(LAYOUT)

# ---------------------------------------------------------------------------
# Datasheet curves and tables from a sign-off run folder
# ---------------------------------------------------------------------------
# A run without a model bench has no long record to draw, so the model's
# spectrum is skipped there and the datasheet says that it is not drawn.
datasheet:
	@test -n "$(RUN)" && test -n "$(LABEL)" || { echo 'usage: make datasheet RUN=<run folder> LABEL="<run>"' >&2; exit 2; }
	$(PYTHON) doc/spectrum.py "$(RUN)/spec/modulator/tt/bits.txt" doc/spectrum_tt.png
	$(PYTHON) doc/settling_curve.py "$(RUN)" doc/settling_worst.png --label "$(LABEL)"
	$(PYTHON) doc/trim_curve.py "$(RUN)" doc/trim_residue.png --label "$(LABEL)"
	$(PYTHON) doc/layout_curve.py "$(RUN)" doc/layout_ctrl.png --label "$(LABEL)"
	@if [ -d "$(RUN)/spec/model" ]; then \
	    echo '$(PYTHON) doc/model_spectrum.py "$(RUN)" doc/model_spectrum.png'; \
	    $(PYTHON) doc/model_spectrum.py "$(RUN)" doc/model_spectrum.png --label "$(LABEL)"; \
	else \
	    echo "make datasheet: $(RUN) has no model bench, so doc/model_spectrum.png is not drawn" >&2; \
	fi
	$(PYTHON) doc/results.py "$(RUN)" "$(LABEL)"

clean:
	rm -rf $(BUILD) spec
