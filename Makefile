PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all views tables layout layout_plot test signoff snm300 crossings sleep_records sleep_temperature energy_parts register_timing plots clean

all: views tables layout

views:
	mkdir -p build/netlist build/benches
	$(PYTHON) netlist/gen_array.py build/netlist/array.sp
	$(PYTHON) netlist/gen_row_decoder.py build/netlist/row_decoder.sp
	$(PYTHON) benches/gen_decks.py build/benches

layout:
	$(PYTHON) layout/sense_slice.py build/gds/sense_slice.gds

# the committed plot of the slice, drawn from its GDS
layout_plot: layout
	$(PYTHON) layout/plot.py build/gds/sense_slice.gds doc/sense_slice.png

tables:
	$(PYTHON) -m caybank.tables build/tables

test:
	$(PYTHON) -m pytest -q tests

signoff: all
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# read SNM from 300 samples at fs_hot, recorded outside CI
snm300:
	signoff sim signoff/caybank.toml snm --corner fs_hot --samples 300 --out build/snm300

RECORDS := build/records
CROSSINGS := ss_cold_high,ff_hot_low,ss_bcs_cold,ff_wcs_hot

# each block's shortest bench once at the crossings of the supply, temperature and process ranges, outside CI
crossings: layout
	mkdir -p $(RECORDS)
	signoff sim records/crossings.toml snm split write access wake --corner $(CROSSINGS) --samples 0 -j 2 \
		--out $(RECORDS)/crossings | tee $(RECORDS)/crossings.txt

# sleep with the clock stopped and at mid-rail beside the sleep bench at ff_hot, and the wake-up with the
# header halved beside the normal one at ss_cold, outside CI
sleep_records: layout
	mkdir -p $(RECORDS)
	$(PYTHON) records/half_header.py $(RECORDS)/sleep_ctrl_half.sp
	signoff sim records/records.toml sleep sleep_clock --corner ff_hot -j 2 --out $(RECORDS)/sleep | tee $(RECORDS)/sleep.txt
	signoff sim records/records.toml wake --corner ss_cold --out $(RECORDS)/wake | tee $(RECORDS)/wake.txt
	signoff sim records/records.toml wake --corner ss_cold -D sleep_ctrl=$(RECORDS)/sleep_ctrl_half.sp \
		--out $(RECORDS)/wake_half | tee $(RECORDS)/wake_half.txt

# sleep current of the whole macro at the ff process and 1.32 V, at three temperatures, outside CI
sleep_temperature: layout
	mkdir -p $(RECORDS)
	signoff sim records/records.toml sleep --corner ff_hot --at temp=-20,27,85 -j 3 \
		--out $(RECORDS)/sleep_temperature | tee $(RECORDS)/sleep_temperature.txt

# read energy by part at tt, outside CI
energy_parts: layout
	signoff sim records/records.toml energy_parts --corner tt --out $(RECORDS)/energy_parts | tee $(RECORDS)/energy_parts.txt

# setup and hold of the input registers at the five corners, for the port table, outside CI
register_timing: layout
	signoff sim records/records.toml register_timing --corner tt,ss_cold,ff_hot,sf_cold,fs_hot -j 2 \
		--out $(RECORDS)/register_timing | tee $(RECORDS)/register_timing.txt

# the committed plots of the datasheet, drawn from the last sign-off run and the records
plots:
	$(PYTHON) doc/plots.py build/signoff/caybank doc --records $(RECORDS)

clean:
	rm -rf build
