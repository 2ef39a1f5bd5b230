# breve-loop build and checks

PYTHON ?= python3
SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_RUNS := $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS))

.PHONY: all rtl synth test pytest logic signoff clean

all: rtl synth

# Lint the sequencer
rtl:
	verilator --lint-only -Wall rtl/breve_seq.sv rtl/breve_seq_cosim.sv --top-module breve_seq_cosim

# Synthesise the sequencer to check it maps without latches
synth:
	mkdir -p build/synth
	yosys -q -l build/synth/yosys.log -p "read_slang rtl/breve_seq.sv; synth -top breve_seq; check -assert; select -assert-none t:\$$dlatch t:\$$_DLATCH_*; stat" > build/synth/stat.txt

pytest:
	$(PYTHON) -m pytest -q tests/test_extract.py

logic:
	bash tests/logic/run_logic.sh

# Run every sign-off configuration whole
signoff:
	@set -e; for config in $(SIGNOFF_RUNS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config; \
	done

test: all pytest signoff

clean:
	rm -rf build
