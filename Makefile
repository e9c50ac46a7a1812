# lira-channel

CONFIG := signoff/channel.toml
VENV := build/venv
STAMP := $(VENV)/installed

# every Python step, the benches' post scripts too, runs in the project's own environment
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
PYTHON := $(CURDIR)/$(VENV)/bin/python3

KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all venv test signoff channel sim layout route-loads plots records record-level record-frequency record-noise crossed tables clean

all: test signoff

# Python environment from requirements.txt
venv: $(STAMP)

$(STAMP): requirements.txt
	@echo "make: building $(VENV) from requirements.txt"
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --no-cache-dir -r requirements.txt
	touch $@

# unit tests of the project's own measurements
test: $(STAMP)
	$(PYTHON) -m pytest -v tests

# every drawn block, one Magic script a block
DRAWN := $(filter-out draw,$(basename $(notdir $(wildcard layout/*.tcl))))
layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p build/layout
	$(MAGIC) $< </dev/null

# the macro reads every block's stream file, and writes its LEF beside its own
build/layout/channel.gds: $(filter-out build/layout/channel.gds,$(DRAWN:%=build/layout/%.gds))

# route loads of the macro, for the channel's benches: the macro's extraction less the blocks'
route-loads: $(STAMP) layout
	for config in sos readout bias neuron macro; do signoff extract signoff/$$config.toml || exit 1; done
	$(PYTHON) layout/route_loads.py

# every configuration, whole
signoff: $(STAMP) layout
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit 1; \
	done

# the whole channel at the typical corner
channel: $(STAMP) layout
	signoff sim $(CONFIG) function --corner tt

# one bench at one corner while designing: make sim BENCH=ac CORNER=ss_cold
BENCH ?= ac
CORNER ?= tt
sim: $(STAMP) layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# datasheet plots, from the runs of the last `make signoff` and the model records
plots: $(STAMP) layout
	$(PYTHON) doc/plots.py
	$(KLAYOUT_PYTHON) doc/layout_png.py

# model bench at every corner, for the long records
RECORD_RUNS := build/records/done
$(RECORD_RUNS): $(STAMP) layout $(wildcard cells/*.spice benches/*.spice benches/model/*.sp model/*.py)
	rm -rf build/records
	for corner in tt ss_cold ff_hot; do \
	  signoff sim $(CONFIG) model --corner $$corner --out build/records/$$corner; \
	  test -f build/records/$$corner/spec/model/$$corner/parameters.json || exit 1; \
	done
	touch $@

# records too long for CI, from the model
records: record-level record-frequency record-noise

record-level: $(RECORD_RUNS)
	$(PYTHON) model/records.py level --output doc/records/rate_level.csv

record-frequency: $(RECORD_RUNS)
	$(PYTHON) model/records.py frequency --output doc/records/rate_frequency.csv

record-noise: $(RECORD_RUNS)
	$(PYTHON) model/records.py noise --output doc/records/noise_idle.csv

# datasheet tables from the runs of the last `make signoff` and the crossed-corner record
REVISION ?= $(shell git rev-parse --short HEAD)
tables: $(STAMP)
	$(PYTHON) doc/tables.py --revision $(REVISION)

# every bench that a row judges beyond tt, at the crossed corners, too long for CI
crossed: $(STAMP) layout
	$(PYTHON) doc/crossed.py --output doc/records/crossed.csv

clean:
	rm -rf build
