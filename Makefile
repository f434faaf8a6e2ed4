# noa-vitals build

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

XSCHEMRC := tools/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(patsubst %,build/xschem/%.spice,$(CELLS))
CONFIG := signoff/noa_vitals.toml

.PHONY: all setup netlist typical mc corners crossings wake test clean seq seq-test rules layout flow

all: netlist seq

# Install the design code
VENV := build/venv
$(VENV)/ready: pyproject.toml
	@echo "install design code into $(VENV)"
	@python3 -m venv $(VENV)
	@$(VENV)/bin/pip install --quiet --disable-pip-version-check numpy scipy pytest klayout matplotlib
	@$(VENV)/bin/pip install --quiet --disable-pip-version-check -e .
	@touch $@

setup: $(VENV)/ready netlist seq layout

# Run the macro at typical
# Take ten mismatch samples for CMRR and offset, because the nominal circuit has no mismatch to reject.
typical: setup
	@echo "typical: gain, noise, supply and power-down current at 27 C, 1.2 V"
	@signoff sim $(CONFIG) gain noise current --corner typical --samples 0 -j 3 --out build/signoff/typical
	@echo "typical: CMRR and offset over ten mismatch samples"
	@signoff sim $(CONFIG) mismatch --corner typical --samples 10 -j 5 --out build/signoff/typical_mismatch

# Run 100 mismatch samples at slow, 0 C
# Pass a supply other than the slow_cold corner's 1.08 V with --at.
VDD ?= 1.08
JOBS ?= 4
MC_SUPPLY := $(if $(filter 1.08,$(VDD)),,--at vdd=$(VDD))

mc: setup
	@echo "mc: 100 mismatch runs at slow, $(VDD) V, 0 C"
	@signoff sim $(CONFIG) mismatch --corner slow_cold --samples 100 $(MC_SUPPLY) -j $(JOBS) --out build/signoff/mc
	@echo "mc: summary"
	@$(VENV)/bin/python -m noa_design.mc build/signoff/mc signoff/noa_vitals.limits.toml

# Run every per-corner bench at tt, ss and ff, 1.08 V and 1.32 V, 0 C and 85 C
# Take ss with wcs and ff with bcs from the slow_cold and fast_hot corners, and set supply and temperature with --at.
# Name benches with BENCHES=..., else every bench whose rows hold at each corner runs.
corners: setup
	@benches="$(BENCHES)"; \
	test -n "$$benches" || benches=$$($(VENV)/bin/python -m noa_design.corners benches $(CONFIG)) || exit 1; \
	echo "corners: $$benches at twelve combinations, started"; \
	signoff sim $(CONFIG) $$benches --corner typical,slow_cold,fast_hot --at vdd=1.08,1.32 --at temp=0,85 \
	  -j $(JOBS) --out build/signoff/corners || status=1; \
	echo "corners: table"; \
	$(VENV)/bin/python -m noa_design.corners table build/signoff/corners $$benches || status=1; \
	exit $${status:-0}

# Run the shortest benches at the crossings of the specification's ranges
CROSSINGS := slow_cold_high,fast_hot_low,fast_cold_low,sf_cold_low,fs_cold_low,slow_devices_fast_passives,fast_devices_slow_passives

crossings: setup
	@echo "crossings: gain, swing, input bias, stability, noise and wake-up at seven crossings"
	@signoff sim corners/noa_vitals_crossings.toml gain swing input_bias stability noise wake \
	  --corner $(CROSSINGS) -j $(JOBS) --out build/signoff/crossings

# Run the wake-up and the gain changes
wake: setup
	@echo "wake: two wake-ups at typical, +15 mV and -15 mV, then changes to gain 80 and back at +3.75 mV and -3.75 mV"
	@signoff sim $(CONFIG) wake gain_change --corner typical -j 2 --out build/signoff/wake

# Run one wake-up with the sequencer on kit cells
.PHONY: wake-cells
wake-cells: setup
	@echo "wake-cells: one wake-up at typical with the sequencer on kit cells behind its header"
	@signoff sim $(CONFIG) wake_cells --corner typical --out build/signoff/wake_cells

# Draw the datasheet plots into doc/
# Take ten mismatch samples for the CMRR curves, because the nominal circuit has no mismatch to reject.
.PHONY: plots
PLOTS_NOMINAL := signoff sim $(CONFIG) response noise_density wake_record --corner typical -j 2 --out build/signoff/plots/nominal
PLOTS_MISMATCH := signoff sim $(CONFIG) response --corner typical --samples 10 -j 2 --out build/signoff/plots/mismatch

plots: setup
	@echo "plots: response, noise density and wake-up at typical"
	@$(PLOTS_NOMINAL)
	@echo "plots: response over ten mismatch samples"
	@$(PLOTS_MISMATCH)
	@$(VENV)/bin/python -m noa_design.plots build/signoff/plots/nominal build/signoff/plots/mismatch doc \
	  --nominal-command "$(PLOTS_NOMINAL)" --mismatch-command "$(PLOTS_MISMATCH)"

# Run the datasheet's figures that no row holds
# Read the drawn core's area from the last run of its sign-off (make test or signoff run signoff/noa_diffamp.toml).
.PHONY: datasheet

datasheet: setup
	@echo "datasheet: PSRR, over-range recovery, bandwidth, noise density and the op-amp's poles at the four corners"
	@signoff sim $(CONFIG) psrr overrange response noise_density opamp_poles --corner typical,slow_cold,slow_hot,fast_hot \
	  -j $(JOBS) --out build/signoff/datasheet
	@echo "datasheet: area"
	@$(VENV)/bin/python -m noa_design.area build/signoff/noa_diffamp/report.json

# Fit the model and compare it with the transistors
.PHONY: model
MODEL_RUN := build/signoff/model

model: setup
	@echo "model: fit and 50 Hz CMRR against the transistors at the four corners"
	@signoff sim $(CONFIG) model --corner typical,slow_cold,slow_hot,fast_hot -j $(JOBS) --out $(MODEL_RUN)
	@echo "model: comparison"
	@$(VENV)/bin/python -m noa_design.model table $(MODEL_RUN)
	@echo "model: 10 s record through the model fitted at typical"
	@$(VENV)/bin/python -m noa_design.model record $(MODEL_RUN)/spec/model/typical

# Run the tests and the sign-off
test: setup
	@echo "test: design code"
	@$(VENV)/bin/python -m pytest -q
	@$(MAKE) --no-print-directory rules
	@echo "test: drawn A3 core sign-off"
	@signoff run signoff/noa_diffamp.toml
	@echo "test: sign-off"
	@signoff run $(CONFIG)

# Measure LU.b and the wide-metal spacing on the drawn A3
rules: layout
	@echo "rules: LU.b and wide-metal spacing on noa_diffamp"
	@$(PYTHON) tools/check_rules.py build/layout/noa_diffamp.gds --top noa_diffamp

# Draw the op-amp and A3 schematics as pictures for doc/
.PHONY: schematics
schematics: doc/noa_opamp_schematic.png doc/noa_diffamp_schematic.png

doc/noa_diffamp_schematic.png: cells/noa_opamp.sym

doc/%_schematic.png: cells/%.sch tools/schematic_png.py
	@$(PYTHON) tools/schematic_png.py $< $@

# Netlist leaves
netlist: $(NETLISTS)

# Rebuild A3 and the first stage with their subcells, because xschem writes them into their netlists.
build/xschem/noa_diffamp.spice: cells/noa_opamp.sch cells/noa_opamp.sym
build/xschem/noa_stage1.spice: cells/noa_opamp.sch cells/noa_opamp.sym cells/noa_rgain.sch cells/noa_rgain.sym

# Keep undo in memory, because parallel xschem runs otherwise collide on disk.
build/xschem/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	@echo "netlist $*"
	@xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/xschem $< >build/xschem/$*.log 2>&1
	@test -s $@ || { cat build/xschem/$*.log; exit 1; }

# Netlist A3 for LVS without its estimated wire loads
build/lvs/noa_diffamp.spice: cells/noa_diffamp.sch cells/noa_diffamp.sym cells/noa_opamp.sch cells/noa_opamp.sym
	@mkdir -p build/lvs $(HOME)/.xschem
	@echo "netlist noa_diffamp for LVS"
	@xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory; set lvs_ignore 1' \
	  -o build/lvs $< >build/lvs/noa_diffamp.log 2>&1
	@test -s $@ || { cat build/lvs/noa_diffamp.log; exit 1; }

# Draw A3 in Magic
# Add EXTBlock over every SalBlock, because Magic writes rppd without it, and only rppd uses SalBlock here.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_GDS := build/layout/noa_diffamp.gds

layout: $(LAYOUT_GDS) build/layout/noa_diffamp.png build/lvs/noa_diffamp.spice

$(LAYOUT_GDS): layout/noa_diffamp.tcl
	@mkdir -p build/layout
	@magic -dnull -noconsole -rcfile $(MAGICRC) layout/noa_diffamp.tcl </dev/null >build/layout/magic.log 2>&1 \
	  || { cat build/layout/magic.log; exit 1; }
	@grep '^layout:' build/layout/magic.log
	@$(PYTHON) -c 'import sys, klayout.db as db; \
	  ly = db.Layout(); ly.read(sys.argv[1]); \
	  sal = ly.layer(28, 0); ext = ly.layer(111, 0); \
	  [c.shapes(ext).insert(c.shapes(sal)) for c in ly.each_cell()]; \
	  ly.write(sys.argv[1]); print("layout: EXTBlock over SalBlock")' $@

# Draw a small picture of the layout
build/layout/noa_diffamp.png: $(LAYOUT_GDS)
	@$(PYTHON) -c 'import sys, klayout.lay as lay; \
	  view = lay.LayoutView(); view.load_layout(sys.argv[1], True); view.max_hier(); \
	  view.save_image(sys.argv[2], 640, 560); print("layout: wrote", sys.argv[2])' $< $@

# Build the sequencer for d_cosim and as kit cells
SEQ_RTL := rtl/noa_seq.sv
PYTHON ?= python3

seq: build/seq/noa_seq.vvp build/seq/noa_seq_cells.spice

# Compile the top alone, because ivlng loads the vvp file and finds its ports there.
build/seq/noa_seq.vvp: $(SEQ_RTL)
	@mkdir -p build/seq
	@echo "iverilog noa_seq"
	@iverilog -g2012 -Wall -s noa_seq -o $@ $(SEQ_RTL)

build/seq/noa_seq_gates.v build/seq/noa_seq_mapped.v build/seq/noa_seq_mapped.json &: $(SEQ_RTL) tools/synth_seq.tcl
	@mkdir -p build/seq
	@echo "synthesise noa_seq"
	@yosys -q -l build/seq/synth.log -c tools/synth_seq.tcl

build/seq/noa_seq_cells.spice: build/seq/noa_seq_mapped.json tools/seq_cells.py
	@$(PYTHON) tools/seq_cells.py $< $@

# Run the sequencer benches in Icarus, as RTL and as mapped gates
SEQ_BENCHES := benches/sequencer_bench.py benches/sequencer_reset.py

seq-test: build/seq/noa_seq_gates.v
	@for bench in $(SEQ_BENCHES); do \
	  log=build/seq/$$(basename $$bench .py).log; \
	  echo "run $$bench"; \
	  $(PYTHON) $$bench >$$log 2>&1 || { cat $$log; exit 1; }; \
	  grep -v '|' $$log; \
	done

# Run the sequencer through the kit's stock OpenROAD flow into build/flow
flow:
	@bash flow/run.sh

clean:
	rm -rf build
