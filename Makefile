PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all views tables test signoff clean

all: views tables

views:
	mkdir -p build/netlist build/benches
	$(PYTHON) netlist/gen_array.py build/netlist/array.sp
	$(PYTHON) benches/gen_decks.py build/benches

tables:
	$(PYTHON) -m caybank.tables build/tables

test:
	$(PYTHON) -m pytest -q tests

signoff: all
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build
