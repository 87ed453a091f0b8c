# ----------------------------------------------------------------------------
# Makefile -- sanctum-key build, tests and sign-off
# ----------------------------------------------------------------------------

PYTHON   ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS    := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(patsubst %,build/netlists/%.spice,$(CELLS))
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN    := $(basename $(notdir $(wildcard layout/sk_*.tcl)))
LAYOUTS  := $(patsubst %,build/layout/%.gds,$(DRAWN))
LVS      := $(patsubst %,build/lvs/%.spice,$(DRAWN))
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists layout pictures plots unit test signoff macro crossings clean

all: netlists layout

# Leaf netlists
# xschem runs one at a time because parallel runs can exit without a netlist.
netlists: $(NETLISTS)

build/netlists/%.spice: cells/%.sch | build/netlists
	mkdir -p $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o build/netlists $<
	test -s $@

build/netlists:
	mkdir -p $@

# LVS netlists of the drawn leaves: the estimated wire loads carry
# lvs_ignore=open, so this netlisting drops them (the layout has real wires).
build/lvs/%.spice: cells/%.sch | build/lvs
	mkdir -p $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory; set lvs_ignore 1' \
	    -o build/lvs $<
	test -s $@

build/lvs:
	mkdir -p $@

# The column reads the drawn bit cell, and its LVS netlist is the macro's
# column without its estimated CLKC, Q and VCM wire loads.
build/layout/sk_column.gds: build/layout/sk_bitcell.gds

build/lvs/sk_column.spice: spice/sk_column.spice | build/lvs
	sed '/^cwire/d' $< > $@

.NOTPARALLEL: $(NETLISTS) $(LVS)

# Layouts, drawn by Magic Tcl scripts
layout: $(LAYOUTS) $(LVS)

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1
	test -s $@

# Tests
unit: netlists layout
	$(PYTHON) -m pytest -q tests

# The configurations share no run folder, so they run side by side; each
# log is printed whole once all have ended.
signoff: netlists layout
	@mkdir -p build/logs
	@for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    ( date +%s > build/logs/$$name.start; \
	      signoff run $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status; \
	      date +%s > build/logs/$$name.end ) & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "== signoff run $$config"; \
	    cat build/logs/$$name.log; \
	    echo "== $$config ran $$(( $$(cat build/logs/$$name.end) - $$(cat build/logs/$$name.start) )) s"; \
	    [ "$$(cat build/logs/$$name.status 2>/dev/null)" = 0 ] || status=1; \
	done; exit $$status

test: unit signoff

# Main job: wake-up and 64 reads of the whole macro at typical
macro: netlists layout
	signoff sim signoff/sanctum_key.toml macro --corner typ
	cat build/signoff/sanctum_key.sim.macro/spec/macro/typ/reads.txt

# Layout pictures for the datasheet, outside CI (KLayout)
pictures: doc/sk_bitcell.png

doc/sk_bitcell.png: build/layout/sk_bitcell.gds layout/png.py
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/png.py -rd gds=$< -rd png=$@ -rd size=800

# Datasheet plots, outside CI, from the last sign-off run (matplotlib); the
# wake-up trace reruns the macro's first segment at slow
plots:
	$(PYTHON) benches/wake_trace.py build/signoff/sanctum_key
	$(PYTHON) doc/plot.py build/signoff/sanctum_key

# Crossings of the ranges, outside CI; writes doc/crossings.md
crossings: netlists
	$(PYTHON) benches/crossings.py

clean:
	rm -rf build
