# Rose Band: make targets. `make sim` is the main job; `make test` is what CI runs.
#
#   make sim     bench pa at tt in both bands (whole circuit on transistors), results table
#   make test    make unit and make layout, then signoff run of signoff/rb_core.toml and signoff/rose_band.toml,
#                then signoff/pending
#   make unit    the measurement's tcltest tests
#   make sweep   the A/B sweep of both bands on the extracted core (runs/ab_sweep_*.csv), its pick (spice/rb_banks.spice)
#   make iv      DC Id-Vd, drain capacitance and mA per pF of rb_core at every corner -> runs/iv.txt
#   make iv-drawn  the same on the drawn core's extraction -> runs/iv_drawn.txt
#   make bound   band 0 with an ideal switch of the drawn core's on-resistance at every corner -> runs/bound.txt
#   make corners  bench pa at every corner and band on the extracted core -> runs/corners.txt
#   make crossings  each block's shortest bench at the crossings of the ranges -> runs/crossings.txt
#   make robust  whole circuit through a stuck carrier, a band change and a power-down -> runs/robust.txt
#   make settling  bench pa against its deck run ten times as long, tt and ss_hot, both bands -> runs/settling.txt
#   make vswr    bench pa into a 2:1 load at eight phases, tt, ff_hot and ss_cold, both bands, and the
#                load-mismatch rating -> runs/vswr.txt, runs/vswr.csv (VSWR="1.5 2" for more ratios)
#   make model-sweep  bench model at every corner and band (runs/model_agreement.txt), then the model over
#                VPA 1.35-1.65 V from each corner's block runs -> runs/model_sweep.csv, doc/model_sweep.png
#   make values  signoff run's values (build/signoff/rose_band, from make test) -> runs/signoff_values.csv
#   make datasheet  doc/datasheet.md and its plots from runs/ and a bench pa run at tt (doc/datasheet.tcl)
#   make layout  rb_core's drain bank in spice/rb_core.spice (layout/dbank.tcl), then its GDS from layout/rb_core.tcl
#                (build/layout/rb_core.gds); make layout-png its picture
#
# Needs: signoff (the project's sign-off command), ngspice, tclsh, the sky130A kit under $PDK_ROOT.

SHELL := /bin/bash
SIGNOFF ?= signoff
TCLSH ?= tclsh
JOBS ?= 4
CONFIG := signoff/rose_band.toml

.PHONY: sim test unit sweep corners iv iv-drawn bound crossings robust clean

# signoff sim exits 1 when a row is missed: that is a result (the table, signoff/pending); a run that
# gave no value, or any other exit, fails the target.
sim: layout rtl
	@rc=0; $(SIGNOFF) sim $(CONFIG) pa --corner tt --at band=0,1 --samples 0 || rc=$$?; \
	  table=build/signoff/rose_band.sim.pa/spec/table.md; \
	  [ -f $$table ] || { echo "make sim: no results table ($$table)" >&2; exit 1; }; \
	  echo; cat $$table; \
	  if [ $$rc -gt 1 ] || grep -q 'not measured' $$table; then echo "make sim: a run failed (exit $$rc)" >&2; exit 1; fi; \
	  [ $$rc -eq 0 ] || echo "make sim: rows missed at tt are listed in signoff/pending"

unit:
	$(TCLSH) tests/all.tcl

test: unit layout rtl
	$(SIGNOFF) run signoff/rb_core.toml
	$(SIGNOFF) run $(CONFIG)
	@echo
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

sweep: layout
	$(SIGNOFF) extract signoff/rb_core.toml rb_core
	$(TCLSH) sweep/ab_sweep.tcl -jobs $(JOBS)

iv:
	@set -o pipefail; for c in tt ss_hot ss_cold ff_hot ff_cold_lowdrv; do \
	  out=$$($(SIGNOFF) sim benches/blocks.toml iv --corner $$c) || { echo "$$out"; exit 1; }; \
	  echo "$$out" | head -n 1; \
	done | tee runs/iv.txt

iv-drawn: layout
	@set -o pipefail; for c in tt ss_hot ss_cold ff_hot ff_cold_lowdrv; do \
	  out=$$($(SIGNOFF) sim benches/drawn.toml iv --corner $$c --out build/drawn/iv_$$c) || { echo "$$out"; exit 1; }; \
	  echo "$$out" | head -n 1; \
	done | tee runs/iv_drawn.txt

# each corner's switch takes that corner's ron_ohm from runs/iv_drawn.txt
bound: layout
	@set -o pipefail; for c in tt ss_hot ss_cold ff_hot ff_cold_lowdrv; do \
	  ron=$$(sed -n "s/^iv $$c:.* ron_ohm=\([0-9.]*\),.*/\1/p" runs/iv_drawn.txt); \
	  [ -n "$$ron" ] || { echo "make bound: no ron_ohm for $$c in runs/iv_drawn.txt" >&2; exit 1; }; \
	  out=$$($(SIGNOFF) sim benches/drawn.toml bound --corner $$c --at band=0 --at ron=$$ron --out build/drawn/bound_$$c) \
	    || { echo "$$out"; exit 1; }; \
	  echo "$$out" | head -n 1; \
	done | tee runs/bound.txt

# Recorded runs, never in CI: a block that misses is a result in the record; a run with no figures, or
# (robust) a stress limit passed, fails the target.
corners: layout
	$(TCLSH) benches/corners.tcl -jobs $(JOBS)

crossings:
	$(TCLSH) benches/crossings.tcl

robust:
	$(TCLSH) benches/robust.tcl

.PHONY: settling
settling: layout rtl
	$(TCLSH) benches/settling.tcl -jobs $(JOBS)

VSWR ?= 2
.PHONY: vswr
vswr: layout rtl
	$(TCLSH) benches/vswr.tcl -jobs $(JOBS) -vswr "$(VSWR)"

# bench model (benches/model.tcl) through signoff sim of MODEL_CONFIG, two corners at a time
MODEL_CONFIG ?= $(CONFIG)
.PHONY: model-sweep
model-sweep: layout rtl
	$(TCLSH) benches/model_sweep.tcl -config $(MODEL_CONFIG) -jobs 2

# the datasheet's source: the values of the last signoff run, with that run named
VALUES ?= build/signoff/rose_band/spec/values.csv
VALUES_RUN ?= make test
.PHONY: values datasheet
values:
	@test -s $(VALUES) || { echo "make values: no $(VALUES); run make test first" >&2; exit 1; }
	{ echo "# signoff run $(CONFIG) ($(VALUES_RUN)), $$(date -u -r $(VALUES) '+%Y-%m-%d %H:%M') UTC; copied by make values"; \
	  cat $(VALUES); } > runs/signoff_values.csv

# bench pa at tt for the waveforms; exit 1 is a missed row, which the datasheet states
datasheet: layout rtl
	@rc=0; $(SIGNOFF) sim $(CONFIG) pa --corner tt --at band=0,1 --samples 0 --out build/datasheet/sim || rc=$$?; \
	  [ $$rc -le 1 ] || { echo "make datasheet: bench pa failed (exit $$rc)" >&2; exit 1; }
	$(TCLSH) doc/datasheet.tcl

.PHONY: rtl
# rb_ctrl compiled for Icarus, for bench pa's d_cosim
rtl: build/rtl/rb_ctrl.vvp
build/rtl/rb_ctrl.vvp: rtl/rb_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/rb_ctrl.sv

.PHONY: layout layout-png
# The DRAIN BANK section of spice/rb_core.spice is rewritten from spice/rb_banks.spice first, so that
# schematic and layout always draw the same bank.
layout:
	$(TCLSH) layout/dbank.tcl
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	  layout/rb_core.tcl < /dev/null > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	@test -s build/layout/rb_core.gds || { tail -20 build/layout/magic.log; exit 1; }

# the layout's picture, committed
layout-png: layout
	$(PYTHON_EXE) layout/plot.py build/layout/rb_core.gds doc/rb_core_layout.png 900

clean:
	rm -rf build tests/cases/*.raw
