# breve-loop build and checks

PYTHON ?= python3
SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_RUNS := $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS))

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))

COSIM_SOURCES := rtl/breve_seq.sv rtl/breve_seq_cosim.sv
COSIM_DIR := build/cosim
COSIM_LIB := $(COSIM_DIR)/breve_seq_cosim.so

# Drawn core's views, which every bench that holds the core needs
DRAWN := lvs layout extracted

.PHONY: all rtl synth netlist lvs layout extracted cosim test pytest logic signoff wake spectrum clean

all: rtl synth netlist lvs layout extracted cosim

# Lint the sequencer and the decimator
rtl:
	verilator --lint-only -Wall rtl/breve_seq.sv rtl/breve_seq_cosim.sv --top-module breve_seq_cosim
	verilator --lint-only -Wall rtl/breve_decimator.sv --top-module breve_decimator

# Synthesise the sequencer and the decimator to check they map without latches
synth:
	mkdir -p build/synth
	yosys -q -l build/synth/yosys.log -p "read_slang rtl/breve_seq.sv; synth -top breve_seq; check -assert; select -assert-none t:\$$dlatch t:\$$_DLATCH_*; stat" > build/synth/stat.txt
	yosys -q -l build/synth/decimator_yosys.log -p "read_slang rtl/breve_decimator.sv; synth -top breve_decimator; check -assert; select -assert-none t:\$$dlatch t:\$$_DLATCH_*; stat" > build/synth/decimator_stat.txt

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

# Extract the drawn core and merge its parallel fingers for the sign-off benches
# Once the sign-off configurations name this netlist, signoff extract returns it in place of
# Magic's, so Magic's is taken through a configuration of the core without that key.
MERGE_DIR := build/extracted_merged

extracted: $(MERGE_DIR)/core.spice

$(MERGE_DIR)/core.spice: build/lvs/core.spice build/layout/core.gds scripts/merge_extracted.py
	rm -rf $(MERGE_DIR)
	mkdir -p $(MERGE_DIR)
	printf '%s\n' 'name = "core_magic"' 'include = "signoff/core.limits.toml"' '[library]' \
	    'cells = ["core"]' 'layout = "build/layout/{cell}.mag"' 'mag_path = ["build/layout"]' \
	    'schematic = "build/lvs/{cell}.spice"' > $(MERGE_DIR)/magic.toml
	signoff extract $(MERGE_DIR)/magic.toml core --to $(MERGE_DIR)/magic --out $(MERGE_DIR)/log
	$(PYTHON) scripts/merge_extracted.py $(MERGE_DIR)/magic/core.spice $@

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
	OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1 $(PYTHON) -m pytest -q tests

logic:
	bash tests/logic/run_logic.sh

# Convert at the typical corner, whole circuit on transistors
wake: netlist $(DRAWN) cosim
	signoff sim signoff/breve_loop.toml wake --corner tt

# Loop model with its parameters measured on transistors at tt
.PHONY: model agreement

model: netlist $(DRAWN)
	signoff sim signoff/breve_loop.toml model --corner tt

# Whole circuit against the model at three DC inputs at tt
agreement: netlist $(DRAWN) cosim
	signoff sim signoff/breve_loop.toml agreement --corner tt

# Run every sign-off configuration whole, side by side
# The decimator's flow has a configuration of its own so that its routing starts beside the
# macro's corner benches (signoff/decimator_flow.toml says why).
SIGNOFF_TARGETS := $(patsubst signoff/%.toml,signoff-%,$(SIGNOFF_RUNS))

signoff: $(SIGNOFF_TARGETS)

signoff-%:
	signoff run signoff/$*.toml

# pytest runs on one core beside the sign-off runs, once everything is built; each job's
# output is printed whole when it ends
test: all
	$(MAKE) --no-print-directory -j $(words pytest $(SIGNOFF_TARGETS)) --output-sync=target pytest signoff

clean:
	rm -rf build

# Long transistor spectrum: the whole circuit at every corner, -3 dBFS sine on bin 9, 8,192
# codes after VALID, with the extracted core (or SPECTRUM_VIEW=--schematic for the schematic).
# Each corner is one ngspice run of one to two hours on a core of its own. Every corner's
# codes and figures stay in build/spectrum/<corner>/, and a table of the corners is printed.
SPECTRUM_VIEW ?=
SPECTRUM_CORNERS ?= tt,ss_cold,ff_hot,ss_hot,ff_cold
comma := ,
SPECTRUM_CORNER_LIST := $(subst $(comma), ,$(SPECTRUM_CORNERS))

spectrum: netlist $(DRAWN) cosim
	rm -rf build/spectrum
	mkdir -p build/spectrum
	signoff sim benches/long/spectrum.toml spectrum --corner $(SPECTRUM_CORNERS) $(SPECTRUM_VIEW) \
	    -j $(words $(SPECTRUM_CORNER_LIST)) --out build/spectrum/run \
	    > build/spectrum/signoff.log 2>&1 || { tail -20 build/spectrum/signoff.log; exit 1; }
	@set -e; for corner in $(SPECTRUM_CORNER_LIST); do \
	  mkdir -p build/spectrum/$$corner; \
	  cp build/spectrum/run/spec/spectrum/$$corner/codes.txt build/spectrum/$$corner/; \
	  cp build/spectrum/run/spec/spectrum/$$corner/post.log build/spectrum/$$corner/figures.txt; \
	done
	$(PYTHON) scripts/spectrum.py --table build/spectrum $(SPECTRUM_CORNER_LIST)

# The model beside the spectra: the model bench at the spectra's corners and core view, then
# the noiseless spread of ten model runs and the noisy figure for each corner
.PHONY: spectrum-model

spectrum-model: netlist $(DRAWN)
	signoff sim signoff/breve_loop.toml model --corner $(SPECTRUM_CORNERS) $(SPECTRUM_VIEW) -j 2 \
	    --out build/spectrum_model/run > build/spectrum_model.log 2>&1 || { tail -20 build/spectrum_model.log; exit 1; }
	$(PYTHON) scripts/spectrum_model.py build/spectrum_model/run/spec/model build/spectrum

# The same record at ss_cold with Gear integration, to compare with the trapezoidal run
# (make -j 2 spectrum spectrum-gear runs both at once)
.PHONY: spectrum-gear

spectrum-gear: netlist $(DRAWN) cosim
	rm -rf build/spectrum_gear
	mkdir -p build/spectrum_gear/ss_cold
	signoff sim benches/long/spectrum.toml spectrum --corner ss_cold -D integration=gear $(SPECTRUM_VIEW) \
	    -j 1 --out build/spectrum_gear/run \
	    > build/spectrum_gear/signoff.log 2>&1 || { tail -20 build/spectrum_gear/signoff.log; exit 1; }
	cp build/spectrum_gear/run/spec/spectrum/ss_cold/codes.txt build/spectrum_gear/ss_cold/
	cp build/spectrum_gear/run/spec/spectrum/ss_cold/post.log build/spectrum_gear/ss_cold/figures.txt
	$(PYTHON) scripts/spectrum.py --table build/spectrum_gear ss_cold

# Every corner's transistor codes through the decimator RTL, codes and words read alike
.PHONY: spectrum-decimator

spectrum-decimator:
	@set -e; found=0; for codes in build/spectrum/*/codes.txt; do \
	  [ -f "$$codes" ] || continue; found=1; echo "$$codes"; \
	  $(PYTHON) scripts/decimator_record.py "$$codes"; \
	done; [ $$found = 1 ] || { echo "spectrum-decimator: no codes.txt under build/spectrum" >&2; exit 1; }

# Loop parameters of the worst model corner, which the decimator bench's code records use
# The file is written by the model bench at ff_cold and committed; run this to renew it.
.PHONY: decimator-parameters

decimator-parameters: netlist $(DRAWN)
	signoff sim signoff/breve_loop.toml model --corner ff_cold --out build/decimator_parameters
	cp build/decimator_parameters/spec/model/ff_cold/parameters.json tests/cases/loop_parameters_ff_cold.json

# Route the sequencer and the decimator with the kit's OpenROAD flow and time each at the
# slow and fast corners
.PHONY: flow

flow:
	bash flow/run.sh breve_seq
	bash flow/run.sh breve_decimator

# Datasheet plots from the model runs at all five corners and the wake bench at tt
# The spectrum plot needs the corner with the lowest model SNDR, so every corner is run.
PLOT_CORNERS := tt,ss_cold,ff_hot,ss_hot,ff_cold

.PHONY: plots

plots: netlist $(DRAWN) cosim doc/core_layout.png
	signoff sim signoff/breve_loop.toml model --corner $(PLOT_CORNERS) --out build/plots/model -j 2
	signoff sim signoff/breve_loop.toml wake --corner tt --out build/plots/wake -j 2
	$(PYTHON) scripts/plots.py --model build/plots/model/spec/model --wake build/plots/wake/spec/wake/tt \
	    --out doc/plots
	bash tests/decimator/run_decimator.sh --response build/plots/decimator_response.txt > build/plots/decimator.log && $(PYTHON) scripts/decimator_plot.py build/plots/decimator_response.txt doc/plots/decimator_response.png
