# rostrx build, benches and tests

VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
PYTHON := $(VENV)/bin/python
CONFIG := signoff/rostrx.toml
BENCHES := modes compression loadpull flow model rx_overdrive cmkick sparam power sleep powerdown@temp=85 vccloss powerup@order=0,1 noise biasloop sequencer tank
CORNERS := tt slow_hot slow_cold fast_cold
CORNER ?= tt
COSIM := build/cosim/rostrx_seq_cosim.so
PYTHON_EXE ?= python3

.PHONY: all build cosim netlist bench test signoff pending unitmismatch corners steps smoke longmodes largemodes gatemodes poweruptone crossed gds picture flow va modelrecords clean

all: bench

# BUILD
build: $(VENV)/ready cosim gds va

# Python packages of the measurement scripts, beside those of the machine.
$(VENV)/ready: requirements.txt
	python3 -m venv --system-site-packages $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

cosim: $(COSIM)

$(COSIM): rtl/rostrx_seq.sv cosim/rostrx_seq_cosim.v cosim/build.sh
	./cosim/build.sh $@

# The Verilog-A model, for any CPU.
va: build/va/rostrx.osdi

build/va/rostrx.osdi: model/rostrx.va
	mkdir -p $(dir $@)
	openvaf $< --target_cpu generic -o $@

# Rewrites the committed gate-level sequencer after an RTL change.
netlist:
	./tools/synth_seq.sh

# MAIN JOB
# Every bench at one corner, side by side on every core (JOBS=N for fewer),
# longest first, with a line as each ends and then its rows as tables.
bench: build
	@./tools/sweep.sh $(CONFIG) "$(CORNER)" "$(BENCHES)" build/bench

# TESTS
test: $(VENV)/ready
	$(PYTHON) -m pytest -q tests

# SIGN-OFF
signoff: build gds
	@status=0; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || status=1; \
	done; \
	exit $$status

pending:
	@cat signoff/pending

# The units of each stage device with their own mismatch draws, on the core's
# schematic at tt and fast_cold. signoff's extraction joins them into one
# instance a device (signoff/pending), so this run stands in for that part of
# the mismatch rows.
unitmismatch: build
	signoff sim $(CONFIG) sparam --schematic --corner tt,fast_cold --out build/unitmismatch

# RECORDED RUNS
# Every bench at every corner, kept in build/corners/.
corners: build
	@./tools/sweep.sh $(CONFIG) "$(CORNERS)" "$(BENCHES)" build/corners

# Bias steps (mirror current after each switch, G and idle lines), the
# co-simulated sequencer and the gate-level sequencer at each corner.
steps: build
	@./tools/sweep.sh $(CONFIG) "$(CORNERS)" "biasstep seqcosim logic" build/steps

# Self-heating smoke runs of the decks that stall first: the cold modes runs
# and the sleep run.
smoke: build
	@./tools/sweep.sh $(CONFIG) "slow_cold fast_cold" "modes" build/smoke
	@./tools/sweep.sh $(CONFIG) "slow_hot" "sleep" build/smoke

# Modes runs beside the one in CI, kept in build/modes/: the final gain read
# 60 ns after each edge as well as 21 ns at the slow corners, a -30 dBm tone,
# and the sequencer as its kit cells in place of the RTL in d_cosim. signoff prints
# only the first figures of a long run, so every figure of the long window is
# read again from the run's records into a file of its own.
LONG_CORNERS ?= slow_hot slow_cold

longmodes: build
	@for corner in $(LONG_CORNERS); do \
	  ./tools/sweep.sh $(CONFIG) $$corner modes_long build/modes || exit 1; \
	  run=build/modes/modes_long.$$corner/spec/modes_long/$$corner; \
	  figures=build/modes/modes_long.$$corner.figures; \
	  $(PYTHON) -m meas.modes --long-ns 60 --edges $$run/edges.txt --tx $$run/tx.txt \
	    --rx $$run/rx.txt > $$figures || exit 1; \
	  cat $$figures; \
	done

largemodes: build
	@./tools/sweep.sh $(CONFIG) "$(CORNERS)" "modes_large" build/modes

GATE_CORNERS ?= tt slow_cold

gatemodes: build
	@./tools/sweep.sh $(CONFIG) "$(GATE_CORNERS)" "modes_gates" build/modes

# The reset release at the end of power-up with a -55 dBm tone at com, and
# the TX gain within 1 dB, at tt in build/powerup/.
poweruptone: build
	@./tools/sweep.sh $(CONFIG) tt powerup_tone build/powerup
	@cat build/powerup/powerup_tone.tt.log

# Crossed corners (corners/crossed_corners.toml): the specification's ranges
# crossed beyond the four locked corners (slow and cold at high supply, fast
# and hot at low supply, and resistors and capacitors against the transistors
# at the extremes). Each block's shortest bench and every row's bench run
# once at each crossing, without mismatch samples, into build/crossed/; CI
# runs none of them. signoff sim runs CROSSED_JOBS ngspice runs at a time.
CROSSED := x_slow_cold_high,x_fast_hot_low,x_slow_hot_fastrc,x_slow_cold_fastrc,x_fast_cold_slowrc,x_fast_hot_low_slowrc
CROSSED_BENCHES := tank biasloop biasstep logic sparam cmkick noise compression power sleep modes model
CROSSED_JOBS ?= 4

crossed: build
	signoff sim corners/crossed_core.toml core_sparam --corner $(CROSSED) \
	  --samples 0 -j $(CROSSED_JOBS) --out build/crossed/core
	signoff sim corners/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED) \
	  --samples 0 -j $(CROSSED_JOBS) --out build/crossed/top
	@cat build/crossed/core/spec/table.md build/crossed/top/spec/table.md

# LOGIC FLOW
# The sequencer through the stock OpenROAD flow into build/flow/, with its
# violations, slow and fast slack and register counts.
flow: $(VENV)/ready
	$(PYTHON) flow/seq_flow.py

# MODEL RECORDS
# The model fitted by the model bench at each corner, swept from 20 to 36 GHz,
# driven to saturation and given two tones, with its figures in build/model/.
MODEL_CORNERS ?= tt

modelrecords: build
	@mkdir -p build/model
	@for corner in $(MODEL_CORNERS); do \
	  ./tools/sweep.sh $(CONFIG) $$corner model build/model || exit 1; \
	  run=build/model/model.$$corner/spec/model/$$corner; \
	  cp $$run/model_params.txt build/model/model_params.$$corner.txt || exit 1; \
	  cp $$run/model_card.inc build/model/model_card.$$corner.inc || exit 1; \
	  figures=build/model/model_records.$$corner.figures; \
	  $(PYTHON) benches/model_records.py $$run build/model --name $$corner > $$figures || exit 1; \
	  cat $$figures; \
	done
	$(PYTHON) tools/model_plot.py build/model tt doc/model_tt.png

# LAYOUT
# The core's GDS from the kit's PCells, and its picture in doc/.
gds:
	$(PYTHON_EXE) layout/rostrx_core.py

picture: gds
	$(PYTHON_EXE) layout/rostrx_core_png.py build/gds/rostrx_core.gds doc/rostrx_core_layout.png

# PLOTS AND TOUCHSTONE
# Datasheet plots in doc/ and Touchstone files in build/touchstone/. Each
# target runs its benches again through signoff sim and keeps their records in
# build/runs/, with the figures read off each plot beside them.
RUNS := build/runs
KEEP := ./tools/keep_runs.sh $(CONFIG)

.PHONY: plots plot-sparam plot-noise plot-compression plot-modes touchstone

plots: plot-sparam plot-noise plot-compression plot-modes

plot-sparam: build
	@$(KEEP) "$(CORNERS)" sparam $(RUNS)
	$(PYTHON) -m plots.sparam $(RUNS) doc/rostrx_sparam.png > $(RUNS)/sparam.figures
	@cat $(RUNS)/sparam.figures

plot-noise: build
	@$(KEEP) "$(CORNERS)" noise_band $(RUNS)
	$(PYTHON) -m plots.noise $(RUNS) --png doc/rostrx_noise.png > $(RUNS)/noise_band.figures
	@cat $(RUNS)/noise_band.figures

plot-compression: build
	@$(KEEP) tt compression $(RUNS)
	$(PYTHON) -m plots.compression $(RUNS) doc/rostrx_compression.png > $(RUNS)/compression.figures
	@cat $(RUNS)/compression.figures

plot-modes: build
	@$(KEEP) tt modes $(RUNS)
	$(PYTHON) -m plots.modes $(RUNS) doc/rostrx_modes.png > $(RUNS)/modes.figures
	@cat $(RUNS)/modes.figures

touchstone: build
	@$(KEEP) "$(CORNERS)" sparam $(RUNS)
	$(PYTHON) -m plots.touchstone $(RUNS) build/touchstone

clean:
	rm -rf build
