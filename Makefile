PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all views tables test signoff snm300 clean

all: views tables

views:
	mkdir -p build/netlist build/benches
	$(PYTHON) netlist/gen_array.py build/netlist/array.sp
	$(PYTHON) netlist/gen_row_decoder.py build/netlist/row_decoder.sp
	$(PYTHON) benches/gen_decks.py build/benches

tables:
	$(PYTHON) -m caybank.tables build/tables

test:
	$(PYTHON) -m pytest -q tests

signoff: all
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# read SNM from 300 samples at fs_hot, recorded outside CI
snm300:
	signoff sim signoff/caybank.toml snm --corner fs_hot --samples 300 --out build/snm300

clean:
	rm -rf build
