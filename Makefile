# ----------------------------------------------------------------------------
# Makefile -- sanctum-key build, tests and sign-off
# ----------------------------------------------------------------------------

PYTHON   ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS    := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(patsubst %,build/netlists/%.spice,$(CELLS))
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists unit test signoff macro crossings clean

all: netlists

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

.NOTPARALLEL: $(NETLISTS)

# Tests
unit: netlists
	$(PYTHON) -m pytest -q tests

signoff: netlists
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

test: unit signoff

# Main job: wake-up and 64 reads of the whole macro at typical
macro: netlists
	signoff sim signoff/sanctum_key.toml macro --corner typ
	cat build/signoff/sanctum_key.sim.macro/spec/macro/typ/reads.txt

# Crossings of the ranges, outside CI; writes doc/crossings.md
crossings: netlists
	$(PYTHON) benches/crossings.py

clean:
	rm -rf build
