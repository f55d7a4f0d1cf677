# ---------------------------------------------------------------------------
# Makefile    build, benches and sign-off of tolmer-iq
# ---------------------------------------------------------------------------
CONFIG   := signoff/tolmer_iq.toml
LONG     := benches/typical.toml
PYTHON   ?= python3
BUILD    := build
CTRL     := $(BUILD)/ctrl

.PHONY: all build test unit signoff typical pilot corners layout mc trim codes model datasheet clean

all: build

# ---------------------------------------------------------------------------
# Controller views
# ---------------------------------------------------------------------------
build: $(CTRL)/ctrl_cosim.vvp $(CTRL)/ctrl_cells.spice $(BUILD)/phases/swap.spice

$(CTRL)/ctrl_cosim.vvp: rtl/ctrl.sv rtl/ctrl_cosim.sv
	mkdir -p $(CTRL)
	iverilog -g2012 -s ctrl_cosim -o $@ rtl/ctrl_cosim.sv rtl/ctrl.sv

$(CTRL)/ctrl_cells.spice: rtl/ctrl.sv flow/synth_ctrl.tcl
	mkdir -p $(CTRL)
	yosys -q -c flow/synth_ctrl.tcl > $(CTRL)/synth.log

# ---------------------------------------------------------------------------
# Bench phase sources
# ---------------------------------------------------------------------------
$(BUILD)/phases/swap.spice: benches/phases.py
	mkdir -p $(BUILD)/phases
	$(PYTHON) benches/phases.py --conversions 4 --buffers > $@

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------
# The unit tests run beside sign-off, whose model and modulator runs take longest,
# at a lower priority, as the shorter benches do.
test: build
	$(MAKE) --no-print-directory -j2 unit signoff

unit:
	nice -n 10 $(PYTHON) -m pytest -q tests

signoff: build
	signoff run $(CONFIG)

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

layout:
	@echo "make $@: not built yet, see signoff/pending" >&2
	@exit 1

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
