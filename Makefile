PYTHON ?= python3
VENV := .venv
DOLCAP := $(VENV)/bin/dolcap
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
CELLS := sar_dac
export PDK_ROOT PDK

.PHONY: all size views check test signoff datasheet clean

all: size views signoff datasheet

$(VENV)/.done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

size: $(VENV)/.done
	$(DOLCAP) size sar

# views from the committed sizing, so that a patched writer reaches every view
views: $(VENV)/.done
	rm -rf build/designs build/netlists build/gds
	mkdir -p build/netlists build/gds $(HOME)/.xschem
	$(DOLCAP) draw sar --sizing designs/sar_core/sizing.json --out build/designs/sar_core
	for cell in $(CELLS); do \
	  $(DOLCAP) netlist build/designs/sar_core/$$cell.sch --out build/netlists || exit 1; \
	  (cd build/gds && magic -dnull -noconsole -rcfile $(MAGICRC) ../designs/sar_core/$$cell.tcl > $$cell.magic.log 2>&1) || exit 1; \
	  test -s build/gds/$$cell.gds || { echo "magic wrote no build/gds/$$cell.gds"; exit 1; }; \
	done

check: $(VENV)/.done
	$(VENV)/bin/python -m pytest -q

signoff: $(VENV)/.done
	signoff run signoff/sar_core.toml
	signoff run signoff/sram8t.toml

datasheet: $(VENV)/.done
	signoff extract signoff/sar_core.toml sar_dac
	$(DOLCAP) datasheet sar

test: views check signoff

clean:
	rm -rf build
