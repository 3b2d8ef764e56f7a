# Adjudo: every step is a target. `make` runs the main flow, `make test` the CI regression.
SHELL := /bin/bash
VENV  ?= .venv
PY    := $(VENV)/bin/python
STAMP := $(VENV)/.installed
export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A

.PHONY: pareto layout drc lvs rules signoff-cells pex post-step all install lut size hand mismatch arrays arrays-full bias bias-full mc500 check check-full verdict test clean help

all: install lut size hand mismatch arrays bias signoff-cells verdict  ## the main job: install, tables, sizing, benches, spec table

help:
	@grep -E '^[a-z0-9-]+:.*##' $(MAKEFILE_LIST) | sed 's/:.*##/\t/'

$(STAMP): pyproject.toml
	@test -d "$(PDK_ROOT)/$(PDK)" || { echo "ERROR: PDK_ROOT=$(PDK_ROOT) has no $(PDK): install the sky130A kit or set PDK_ROOT" >&2; exit 1; }
	@command -v ngspice >/dev/null || { echo "ERROR: ngspice is not on PATH" >&2; exit 1; }
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q -e .
	touch $@

install: $(STAMP)                             ## project venv with what the project imports

lut: $(STAMP)                                 ## gm/ID lookup tables, swept in ngspice (cached in build/lut)
	$(PY) -m adjudo.lut build
	$(PY) -m adjudo.lut plots

size: lut                                     ## gm/ID sizing -> design/sizes.spice, reports/sizing.md
	$(PY) -m adjudo.sizing

hand: size                                    ## hand-analysis figures -> reports/hand-figures.md
	$(PY) -m adjudo.hand > /dev/null

mismatch: $(STAMP)                            ## sigma(Vth) against W*L (Pelgrom), reports/mismatch.md
	$(PY) -m adjudo.mismatch

ARRAY_BENCHES := step ties power offset mc
arrays: size                                  ## short form of every array bench (step, ties, power, offset, mc)
	@for b in $(ARRAY_BENCHES); do echo "== bench $$b (short)"; $(PY) -m adjudo.benches.$$b --form short || echo "== bench $$b exited non-zero: its rows show FAIL or MISSING in the table at the end (make check fails on them)"; done

arrays-full: size                             ## full form: ss/tt/ff x -40/27/125 + sf/fs
	@for b in $(ARRAY_BENCHES); do echo "== bench $$b (full)"; $(PY) -m adjudo.benches.$$b --form full || exit 1; done

BIAS_BENCHES := startup trim offstate refcurve core_startup core_step sequence
bias: size                                    ## short form of the bias and core benches (start-up, trim, off-state, line/temperature, core decision, duty cycle)
	@for b in $(BIAS_BENCHES); do echo "== bench $$b (short)"; $(PY) -m adjudo.benches.$$b --form short || echo "== bench $$b exited non-zero: its rows show FAIL or MISSING in the table at the end (make check fails on them)"; done

bias-full: size
	@for b in $(BIAS_BENCHES); do echo "== bench $$b (full)"; $(PY) -m adjudo.benches.$$b --form full || exit 1; done

mc500: size                                   ## 500-run Monte Carlo at 2 LSB (parallel, seeded by run index)
	$(PY) -m adjudo.benches.mc --n 500

check: $(STAMP)                               ## hold build/results/*.json against spec/spec.yaml
	$(PY) -m adjudo.spec --form short

CELLS := wta_cell lta_cell wta8 lta8
layout: size                                  ## Magic layout of the cells (Python writes Magic Tcl) -> build/layout/
	@for c in $(CELLS); do $(PY) -m adjudo.signoff layout $$c || exit 1; done

rules: layout                                 ## layout rule script: closed guard ring around every block
	@for c in $(CELLS); do $(PY) -m adjudo.signoff rules $$c || exit 1; done

drc: layout                                   ## Magic drc(full) and KLayout sky130A_mr.drc (feol, beol, offgrid): zero errors
	@for c in $(CELLS); do $(PY) -m adjudo.signoff drc $$c || exit 1; done

lvs: layout                                   ## netgen LVS against design/ (match, pins, no property errors)
	@for c in $(CELLS); do $(PY) -m adjudo.signoff lvs $$c || exit 1; done

pex: layout                                   ## flattened R+C extraction of the arrays -> build/layout/<arr>/<arr>.pex.spice (+ .pex_rc/.pex_c)
	@for a in wta8 lta8; do $(PY) -m adjudo.signoff pex $$a --mode c && $(PY) -m adjudo.signoff pex $$a --mode rc || exit 1; done

post-step: pex                                ## post-layout step bench (R+C arrays), tt/27 ss/-40 ff/125 -> build/results_post/
	$(PY) -m adjudo.benches.step --form short --corners tt/27 ss/-40 ff/125 --netlist-from pex_rc --results build/results_post --no-plots

signoff-cells: rules drc lvs                  ## cell- and array-level sign-off (the core top, PEX and post-layout benches: issue 5)

verdict: $(STAMP)                             ## the spec table at the end of `make`: prints FAIL rows, does not stop the flow
	@$(PY) -m adjudo.spec --form short || echo "== the specification table above has FAIL or MISSING rows (make check exits non-zero on them; open ones: tests/cases/known_failures.yaml)"

check-full: $(STAMP)
	$(PY) -m adjudo.spec --form full

pareto: size                                  ## NSGA-II front of WTA cell power vs 1-LSB delay -> reports/pareto.md, .png (cached in build/pareto)
	$(PY) -m adjudo.pareto

test: lut                                     ## the CI regression: short benches, planted faults
	$(PY) -m pytest -q -n $$(nproc) --dist loadfile tests

clean:
	rm -rf build
