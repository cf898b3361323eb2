# Rose Band: make targets. `make sim` is the main job; `make test` is what CI runs.
#
#   make sim     bench pa at tt in both bands (whole circuit on transistors), results table
#   make test    make unit, then signoff run of signoff/rose_band.toml, then signoff/pending
#   make unit    the measurement's tcltest tests
#   make sweep   the A/B sweep of both bands (runs/ab_sweep_*.csv), the banks it sizes
#                (spice/rb_banks.spice), then their trim with the real banks (runs/trim_*.csv)
#   make iv      DC Id-Vd and drain capacitance of rb_core at tt, ss_hot and ss_cold -> runs/iv.txt
#
# Needs: signoff (the project's sign-off command), ngspice, tclsh, the sky130A kit under $PDK_ROOT.

SHELL := /bin/bash
SIGNOFF ?= signoff
TCLSH ?= tclsh
CONFIG := signoff/rose_band.toml

.PHONY: sim test unit sweep iv clean

# signoff sim exits 1 when a row is missed: that is a result (the table, signoff/pending); a run that
# gave no value, or any other exit, fails the target.
sim:
	@rc=0; $(SIGNOFF) sim $(CONFIG) pa --corner tt --at band=0,1 || rc=$$?; \
	  table=build/signoff/rose_band.sim.pa/spec/table.md; \
	  [ -f $$table ] || { echo "make sim: no results table ($$table)" >&2; exit 1; }; \
	  echo; cat $$table; \
	  if [ $$rc -gt 1 ] || grep -q 'not measured' $$table; then echo "make sim: a run failed (exit $$rc)" >&2; exit 1; fi; \
	  [ $$rc -eq 0 ] || echo "make sim: rows missed at tt are listed in signoff/pending"

unit:
	$(TCLSH) tests/all.tcl

test: unit
	$(SIGNOFF) run $(CONFIG)
	@echo
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

sweep:
	set -o pipefail; $(TCLSH) sweep/ab_sweep.tcl -bands "0 1" -h 5 | tee runs/ab_sweep.log
	set -o pipefail; $(TCLSH) sweep/ab_sweep.tcl -trim 1 | tee runs/trim.log

iv:
	@set -o pipefail; for c in tt ss_hot ss_cold; do \
	  out=$$($(SIGNOFF) sim benches/blocks.toml iv --corner $$c) || { echo "$$out"; exit 1; }; \
	  echo "$$out" | head -n 1; \
	done | tee runs/iv.txt

clean:
	rm -rf build tests/cases/*.raw
