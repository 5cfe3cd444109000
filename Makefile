PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

FC ?= 1e6
BW ?= 2e6

.PHONY: all setup netlists coeffs typ corners crossed noise long layout model datasheet flow test signoff check clean

include model/model.mk
include rtl/logic.mk

.DEFAULT_GOAL := all
all: netlists $(MODEL_BINARY) logic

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

# What the transistor benches read: the leaf netlists, the extracted first integrator, its wire load
# for the block benches, and the model that the modulator bench runs beside the transistors
BENCH_INPUTS := netlists $(MODEL_BINARY) build/layout/cint1_reduced.spice build/layout/cint1_wire.spice

typ: setup $(BENCH_INPUTS)
	signoff sim signoff/qdsm.toml modulator --corner tt

corners: setup $(BENCH_INPUTS)
	for corner in tt slow fast; do \
	  signoff sim signoff/qdsm.toml modulator --corner $$corner || exit 1; \
	  signoff sim signoff/qdsm.toml ota --corner $$corner --at temp=-40,85 || exit 1; \
	  signoff sim signoff/qdsm.toml startup --corner $$corner --at temp=-40,85 || exit 1; \
	done

noise: setup $(BENCH_INPUTS)
	signoff sim signoff/qdsm.toml noise --corner tt --at temp=85

# CROSSED CORNERS
# Each block's shortest bench once at every crossed corner, outside CI. The block rows sweep
# temperature themselves, so each corner's own temperature is passed again with --at.
CROSSED := ss_hot:85 ff_cold:-40 ff_low_hot:85 ss_bcs_cold:-40 ss_bcs_hot:85 ff_wcs_cold:-40 ff_wcs_hot:85 \
  sf_wcs_cold:-40 fs_wcs_cold:-40
CROSSED_BENCHES := ota_block comparator_block dac_block clkbuf_block xbank_block startup ota loop_delay_sweep
# OTA1's cross-coupled share nominal at 40 corners, then 30 samples where it is largest, and the
# top code's unity gain with 10 samples at slow, -40 C
CROSSED_SHARE := build/signoff/latch
CROSSED_SLOW := build/signoff/ota_slow

crossed: setup $(BENCH_INPUTS)
	@echo "# written by make crossed from corners/crossed.toml, corners/latch.toml and corners/ota_slow.toml" \
	  > corners/crossed.log
	@for pair in $(CROSSED); do \
	  corner=$${pair%:*}; temp=$${pair#*:}; \
	  echo "== $$corner at $$temp C" | tee -a corners/crossed.log; \
	  { signoff sim corners/crossed.toml $(CROSSED_BENCHES) --corner $$corner --at temp=$$temp \
	      --samples 0 -j 2 --out build/signoff/crossed.$$corner 2>&1 \
	    || echo "== $$corner: a run failed or a row was missed"; } | tee -a corners/crossed.log; \
	done
	$(PYTHON) corners/latch.py
	@echo "== cancelled share, nominal" | tee -a corners/crossed.log
	@{ signoff sim corners/latch.toml ota_match --samples 0 -j 3 --out $(CROSSED_SHARE).nominal > /dev/null 2>&1 \
	    && $(PYTHON) -m farsight.otabench --share-table $(CROSSED_SHARE).nominal/spec/ota_match 2>&1 \
	    || echo "== cancelled share: a run failed or a row was missed"; } | tee -a corners/crossed.log
	@echo "== cancelled share, 30 samples" | tee -a corners/crossed.log
	@{ signoff sim corners/latch.toml ota_match -j 3 --out $(CROSSED_SHARE).samples 2>&1 \
	    && $(PYTHON) -m farsight.otabench --share-table $(CROSSED_SHARE).samples/spec/ota_match 2>&1 \
	    || echo "== cancelled share: a run failed or a row was missed"; } | tee -a corners/crossed.log
	@echo "== ota_top at slow, -40 C, 10 samples" | tee -a corners/crossed.log
	@{ signoff sim corners/ota_slow.toml ota_top --samples 10 -j 3 --out $(CROSSED_SLOW) 2>&1 \
	    || echo "== ota_top at slow: a run failed or a row was missed"; } | tee -a corners/crossed.log
	@! grep -q 'a run failed or a row was missed' corners/crossed.log

# whole modulator at tt over 16 us after settling, and the model beside it, about 65 min of CPU on one
# core; not part of check
long: setup netlists $(MODEL_BINARY)
	$(PYTHON) -m farsight.modulator --record-us 16 --out build/long

# MODEL
# The model bench at every corner and mismatch sample: SNDR, image rejection and the sweep of
# centre-frequency codes, each from block simulations of its own corner
model: setup $(BENCH_INPUTS)
	signoff sim signoff/qdsm.toml model --out build/signoff/model

# LOGIC FLOW
flow: setup
	$(PYTHON) -m farsight.flow

# DATASHEET
# From the last sign-off run of each configuration, make model's runs, make long's record and the
# power at 1.32 V, each made first where it is missing
SUPPLY_HIGH := build/signoff/supply_high/spec/supply_high/tt/command.log
DATASHEET_RUNS := build/signoff/qdsm/spec/values.csv build/signoff/cint1/spec/values.csv \
  build/signoff/crossed/spec/values.csv \
  build/signoff/model/spec/model/tt/built.json build/long/bits_i.txt $(SUPPLY_HIGH)

datasheet: setup $(MODEL_BINARY) doc/cint1_layout.png $(DATASHEET_RUNS)
	$(PYTHON) -m farsight.datasheet

build/signoff/qdsm/spec/values.csv build/signoff/cint1/spec/values.csv build/signoff/crossed/spec/values.csv:
	$(MAKE) signoff

build/signoff/model/spec/model/tt/built.json:
	$(MAKE) model

build/long/bits_i.txt:
	$(MAKE) long

$(SUPPLY_HIGH): | $(BENCH_INPUTS)
	signoff sim signoff/qdsm.toml supply_high --corner tt --out build/signoff/supply_high

# LAYOUT
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT := build/layout/cint1.gds build/layout/cint1.spice doc/cint1_layout.png

layout: $(LAYOUT)

build/layout/cint1.gds: layout/cint1.tcl layout/fix_gds.py
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/cint1.tcl > build/layout/magic.log 2>&1 \
	  || { tail -20 build/layout/magic.log; exit 1; }
	@grep -q '^cint1 bounding box' build/layout/magic.log || { tail -20 build/layout/magic.log; exit 1; }
	$(PYTHON) layout/fix_gds.py $@

# The leaf cells keep their wire loads for the schematic of the second integrator; the drawn
# first integrator is compared with copies that leave them out.
build/layout/cint1.spice: spice/cint1.spice build/xschem/ota.spice build/xschem/cmfb.spice build/xschem/xbank.spice
	@mkdir -p build/layout
	{ echo "* generated by make from spice/cint1.spice and the xschem netlists, wire loads (Cw) left out"; \
	  cat spice/cint1.spice; \
	  for cell in ota cmfb xbank; do grep -v '^Cw' build/xschem/$$cell.spice; done; } > $@

doc/cint1_layout.png: build/layout/cint1.gds layout/plot.py
	$(PYTHON) layout/plot.py $< $@

# Magic's extraction with each multi-finger transistor merged back into one instance and the
# capacitors under 1 fF left out, for the transient benches of qdsm.toml
build/layout/cint1_reduced.spice: build/layout/cint1.gds build/layout/cint1.spice farsight/extracted.py
	signoff extract signoff/cint1.toml cint1
	$(PYTHON) -m farsight.extracted build/extracted/cint1.spice $@ --min-cap 1f

# OTA1's virtual-ground wire load as .param lines, for ota_block
build/layout/cint1_wire.spice: build/layout/cint1_reduced.spice farsight/otabench.py farsight/extracted.py
	$(PYTHON) -m farsight.otabench --wire-params $< > $@

test: setup
	$(PYTHON) -m pytest -q -rx tests

# SIGN-OFF SCHEDULE
# Never more simulators than cores. Every bench runs one ngspice at a time, so a configuration's
# -j is its count of simulators. From four cores up qdsm.toml takes all but two, and cint1.toml
# then crossed.toml take the other two beside it; with fewer cores the three run in turn, each with
# every core. signoff starts a configuration's runs in the order of its rows, included locked rows
# first, so the three modulator transients of the first locked row start before the rest.
CORES := $(shell nproc)
QDSM_CORES := $(if $(filter-out 0 1 2 3,$(CORES)),$(shell echo $$(($(CORES) - 2))),$(CORES))
OTHER_CORES := $(if $(filter-out 0 1 2 3,$(CORES)),2,$(CORES))
OTHER_CONFIGS := $(filter-out signoff/qdsm.toml,$(SIGNOFF_CONFIGS))

signoff: setup $(BENCH_INPUTS) logic build/layout/cint1.gds build/layout/cint1.spice
	@mkdir -p build/signoff
	@run() { signoff run $$1 -j $$2 > build/signoff/$$(basename $$1 .toml).log 2>&1; }; \
	others() { status=0; for config in $(OTHER_CONFIGS); do run $$config $(OTHER_CORES) || status=1; done; return $$status; }; \
	status=0; \
	if [ $(QDSM_CORES) -lt $(CORES) ]; then \
	  run signoff/qdsm.toml $(QDSM_CORES) & qdsm=$$!; \
	  others || status=1; \
	  wait $$qdsm || status=1; \
	else \
	  run signoff/qdsm.toml $(CORES) || status=1; \
	  others || status=1; \
	fi; \
	for config in $(SIGNOFF_CONFIGS); do \
	  echo "== signoff run $$config"; cat build/signoff/$$(basename $$config .toml).log; \
	done; \
	exit $$status

check: all test signoff
	@echo "== signoff/pending"; cat signoff/pending

clean:
	rm -rf build
