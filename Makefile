# Avelane: netlists, one bench at one corner, and the checks

export PDK := ihp-sg13g2
PYTHON ?= python3
CONFIG := signoff/avelane.toml
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
BENCH ?= tone
CORNER ?= tt

include logic.mk
include model.mk

.PHONY: all netlists logic layout plots datasheet sim mismatch test unit check clean

all: netlists logic layout

netlists: $(NETLISTS)

# xschem needs its own folder in HOME and an undo buffer in memory when runs overlap
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p build/xschem $${HOME:-/tmp}/.xschem
	xschem -n -s -q -x --rcfile xschemrc --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $< >build/xschem/$*.log 2>&1
	@test -s $@ || { cat build/xschem/$*.log; echo "no netlist for $*"; exit 1; }

layout: build/layout/cell_array.gds

build/layout/cell_array.gds: layout/cell_array.tcl layout/draw.sh
	sh layout/draw.sh

# committed plot of the drawn array
plots: doc/cell_array_layout.png

doc/cell_array_layout.png: build/layout/cell_array.gds layout/plot_layout.py
	$${PYTHON_EXE:-python3} layout/plot_layout.py $< $@ 1000

# datasheet table and curves from a whole signoff run, e.g.
# make datasheet RUN=build/signoff/avelane RUN_NAME="the whole signoff run of commit abc1234"
datasheet:
	@test -n "$(RUN)" -a -n "$(RUN_NAME)" || { echo "datasheet needs RUN=folder and RUN_NAME=words"; exit 1; }
	$(PYTHON) doc/datasheet_table.py $(RUN) "$(RUN_NAME)"
	$(PYTHON) doc/plots.py $(RUN)

sim: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

mismatch: all
	signoff sim $(CONFIG) $(BENCH) --corner tt --samples 20

unit:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, whole
check: all unit
	@set -e; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config; done

test: check

clean:
	rm -rf build
