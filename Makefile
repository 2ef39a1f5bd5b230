# breve-loop build and checks

PYTHON ?= python3
SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_RUNS := $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS))

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))

COSIM_SOURCES := rtl/breve_seq.sv rtl/breve_seq_cosim.sv
COSIM_DIR := build/cosim
COSIM_LIB := $(COSIM_DIR)/breve_seq_cosim.so

.PHONY: all rtl synth netlist lvs layout cosim test pytest logic signoff wake spectrum clean

all: rtl synth netlist lvs layout cosim

# Lint the sequencer
rtl:
	verilator --lint-only -Wall rtl/breve_seq.sv rtl/breve_seq_cosim.sv --top-module breve_seq_cosim

# Synthesise the sequencer to check it maps without latches
synth:
	mkdir -p build/synth
	yosys -q -l build/synth/yosys.log -p "read_slang rtl/breve_seq.sv; synth -top breve_seq; check -assert; select -assert-none t:\$$dlatch t:\$$_DLATCH_*; stat" > build/synth/stat.txt

# Netlist every leaf cell from its schematic
netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/%.sym
	scripts/netlist.sh $*

# The core's netlist carries its two children
build/netlist/core.spice: xschem/ota1.sch xschem/ota1.sym xschem/dac_units.sch xschem/dac_units.sym

# Netlist the drawn core without its estimated wire loads, for LVS
lvs: build/lvs/core.spice

build/lvs/core.spice: xschem/core.sch xschem/core.sym xschem/ota1.sch xschem/ota1.sym \
    xschem/dac_units.sch xschem/dac_units.sym
	scripts/netlist.sh core lvs

# Draw the core from its Magic script
# Magic exits 0 after an error in a script, so check that both views were written.
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_SOURCES := $(wildcard layout/*.tcl)

layout: build/layout/core.gds

build/layout/core.gds: $(LAYOUT_SOURCES)
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGIC_RC) ../../layout/core.tcl \
	    < /dev/null > magic.log 2>&1
	test -f build/layout/core.mag && test -f $@ || { tail -20 build/layout/magic.log; exit 1; }

# Draw a picture of the core for the documents
doc/core_layout.png: build/layout/core.gds scripts/layout_png.py
	klayout -zz -r scripts/layout_png.py -rd gds=build/layout/core.gds -rd png=$@

# Build the sequencer for d_cosim
# vlnggen names its output after the first argument ending in .v, so .sv sources give a
# hidden ".so". It also exits 0 after a failed build, so check that the library exists.
cosim: $(COSIM_LIB)

$(COSIM_LIB): $(COSIM_SOURCES)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice vlnggen -- -j 4 --top-module breve_seq_cosim \
	    $(addprefix $(CURDIR)/,$(COSIM_SOURCES)) > vlnggen.log 2>&1
	test -f $(COSIM_DIR)/.so || { tail -20 $(COSIM_DIR)/vlnggen.log; exit 1; }
	mv $(COSIM_DIR)/.so $@

pytest:
	$(PYTHON) -m pytest -q tests

logic:
	bash tests/logic/run_logic.sh

# Convert at the typical corner, whole circuit on transistors
wake: netlist cosim
	signoff sim signoff/breve_loop.toml wake --corner tt

# Run every sign-off configuration whole
signoff:
	@set -e; for config in $(SIGNOFF_RUNS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config; \
	done

test: all pytest signoff

clean:
	rm -rf build

# Long transistor spectrum: the whole circuit at tt, -3 dBFS sine, 16,384 codes after VALID,
# with the extracted core (or SPECTRUM_VIEW=--schematic for the schematic). One ngspice run of
# several hours; its record, log and figures stay in build/spectrum/, with the model's SNDR
# for the same corner, input, record and core view beside them.
SPECTRUM_VIEW ?=

spectrum: netlist lvs layout cosim
	rm -rf build/spectrum
	mkdir -p build/spectrum
	signoff sim benches/long/spectrum.toml spectrum --corner tt $(SPECTRUM_VIEW) \
	    > build/spectrum/signoff.log 2>&1 || { tail -20 build/spectrum/signoff.log; exit 1; }
	cat build/spectrum/signoff.log
	cp build/signoff/spectrum.sim.spectrum/spec/spectrum/tt/codes.txt build/spectrum/
	cp build/signoff/spectrum.sim.spectrum/spec/spectrum/tt/post.log build/spectrum/figures.txt
	signoff sim signoff/breve_loop.toml model --corner tt $(SPECTRUM_VIEW) --out build/spectrum/model -j 1 \
	    > build/spectrum/model.log 2>&1 || { tail -20 build/spectrum/model.log; exit 1; }
	$(PYTHON) scripts/spectrum_model.py build/spectrum/model/spec/model/tt/parameters.json \
	    > build/spectrum/model_figures.txt
	cat build/spectrum/model_figures.txt >> build/spectrum/figures.txt
	cat build/spectrum/figures.txt

# Route the sequencer with the kit's OpenROAD flow and time it at the slow and fast corners
.PHONY: flow

flow:
	bash flow/run.sh

# Datasheet plots from the model runs at all five corners and the wake bench at tt
# The spectrum plot needs the corner with the lowest model SNDR, so every corner is run.
PLOT_CORNERS := tt,ss_cold,ff_hot,ss_hot,ff_cold

.PHONY: plots

plots: netlist lvs layout cosim doc/core_layout.png
	signoff sim signoff/breve_loop.toml model --corner $(PLOT_CORNERS) --out build/plots/model -j 2
	signoff sim signoff/breve_loop.toml wake --corner tt --out build/plots/wake -j 2
	$(PYTHON) scripts/plots.py --model build/plots/model/spec/model --wake build/plots/wake/spec/wake/tt \
	    --out doc/plots
