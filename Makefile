PYTHON ?= python3
VENV := .venv
# run from the working tree, so that a patched copy of the project uses its own writers
DOLCAP := $(VENV)/bin/python -m dolcap
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
CELLS := sar_dac sar_switches sar_preamp sar_latch sar_comparator sar_core
export PDK_ROOT PDK

.PHONY: all size tables switch-tables table-widths mismatch flicker views extract parasitics check check-layout test signoff datasheet clean

all: size views signoff datasheet

$(VENV)/.done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

# size, draw, extract and read the parasitics again until the bridge trim settles (at most 3 passes)
size: $(VENV)/.done tables
	$(DOLCAP) settle sar

# gm/ID tables at the widths of tables/widths.json, every corner, swept into build/tables
TABLES := build/tables/.done
tables: $(TABLES)

$(TABLES): $(VENV)/.done tables/widths.json dolcap/gmid.py
	$(DOLCAP) tables
	touch $@

# committed, and part of neither all nor test: the switches' off current and on-resistance, and the
# gm/ID tables' widths, which probe every pair of neighbouring tables at every corner
switch-tables: $(VENV)/.done
	$(DOLCAP) switch-tables

table-widths: $(VENV)/.done
	$(DOLCAP) table-widths

# committed, outside all and test: the Pelgrom law of the nfet and pfet from a Monte Carlo of matched pairs
mismatch: $(VENV)/.done
	$(DOLCAP) mismatch

# 1/f noise of one finger at both ends of every bin, into the committed tables/flicker.csv
flicker: $(VENV)/.done
	$(DOLCAP) flicker-table

# views from the committed sizing, so that a patched writer reaches every view
views: $(VENV)/.done
	rm -rf build/designs build/netlists build/gds build/rtl
	mkdir -p build/netlists build/gds $(HOME)/.xschem
	$(DOLCAP) sequencer --sizing designs/sar_core/sizing.json --out build/rtl
	iverilog -g2005 -I build/rtl -o build/rtl/sar_seq rtl/sar_seq.v
	$(DOLCAP) draw sar --sizing designs/sar_core/sizing.json --out build/designs/sar_core
	for cell in $(CELLS); do \
	  $(DOLCAP) netlist build/designs/sar_core/$$cell.sch --out build/netlists || exit 1; \
	  (cd build/gds && magic -dnull -noconsole -rcfile $(MAGICRC) ../designs/sar_core/$$cell.tcl > $$cell.magic.log 2>&1) || exit 1; \
	  test -s build/gds/$$cell.gds || { echo "magic wrote no build/gds/$$cell.gds"; exit 1; }; \
	done

# signoff's extraction of the views, which the tests compare with the committed parasitics
extract: $(VENV)/.done
	signoff extract signoff/sar_core.toml $(CELLS)

parasitics: extract
	$(DOLCAP) parasitics sar

check: $(VENV)/.done $(TABLES)
	$(VENV)/bin/python -m pytest -q

check-layout: $(VENV)/.done
	$(DOLCAP) check-layout build/gds/sar_dac.gds --sizing designs/sar_core/sizing.json --netlist build/netlists/sar_dac.spice

signoff: $(VENV)/.done
	signoff run signoff/sar_core.toml
	signoff run signoff/sram8t.toml

datasheet: extract $(TABLES)
	$(DOLCAP) gmid-figure
	$(DOLCAP) datasheet sar

test: views extract check signoff

clean:
	rm -rf build
