# breve-loop build and checks

PYTHON ?= python3
SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_RUNS := $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS))

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))

COSIM_SOURCES := rtl/breve_seq.sv rtl/breve_seq_cosim.sv
COSIM_DIR := build/cosim
COSIM_LIB := $(COSIM_DIR)/breve_seq_cosim.so

.PHONY: all rtl synth netlist cosim test pytest logic signoff wake clean

all: rtl synth netlist cosim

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
	$(PYTHON) -m pytest -q tests/test_extract.py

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
