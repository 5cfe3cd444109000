PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

FC ?= 1e6
BW ?= 2e6

.PHONY: all setup netlists coeffs typ corners noise layout model datasheet test signoff check clean

all: netlists

setup: build/requirements.stamp

build/requirements.stamp: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt
	@touch $@

netlists: $(NETLISTS)

# xschem wants a writable HOME with .xschem, and several starts in one second need undo in memory
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

coeffs: setup
	$(PYTHON) -m farsight.coeffs --fc $(FC) --bw $(BW)

typ: setup netlists
	signoff sim signoff/qdsm.toml modulator --corner tt

corners: setup netlists
	for corner in tt slow fast; do \
	  signoff sim signoff/qdsm.toml modulator --corner $$corner || exit 1; \
	  signoff sim signoff/qdsm.toml ota --corner $$corner --at temp=-40,85 || exit 1; \
	  signoff sim signoff/qdsm.toml startup --corner $$corner --at temp=-40,85 || exit 1; \
	done

noise: setup netlists
	signoff sim signoff/qdsm.toml noise --corner tt --at temp=85

layout model datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)"; exit 1

test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup netlists
	@for config in $(SIGNOFF_CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

check: netlists test signoff
	@echo "== signoff/pending"; cat signoff/pending

clean:
	rm -rf build
