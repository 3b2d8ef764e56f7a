# Adjudo: every step is a target. `make` runs the main flow, `make test` the CI regression.
SHELL := /bin/bash
VENV  ?= .venv
PY    := $(VENV)/bin/python
STAMP := $(VENV)/.installed
export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A

.PHONY: lut-used arrays-ideal core-codes reports-real table-full unmet post pareto layout drc lvs rules signoff signoff-cells pex post-step all install lut size hand mismatch arrays arrays-full bias bias-full mc500 check check-full verdict test clean help

all: install lut size hand mismatch arrays bias signoff post verdict  ## the main job: install, tables, sizing, benches, spec table

help:
	@grep -E '^[a-z0-9-]+:.*##' $(MAKEFILE_LIST) | sed 's/:.*##/\t/'

$(STAMP): pyproject.toml
	@test "$(PDK)" = sky130A || { echo "ERROR: PDK=$(PDK): this project is drawn and simulated in sky130A only (set PDK=sky130A)" >&2; exit 1; }
	@test -d "$(PDK_ROOT)/$(PDK)" || { echo "ERROR: PDK_ROOT=$(PDK_ROOT) has no $(PDK): install the sky130A kit or set PDK_ROOT" >&2; exit 1; }
	@command -v ngspice >/dev/null || { echo "ERROR: ngspice is not on PATH" >&2; exit 1; }
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q -e .
	touch $@

install: $(STAMP)                             ## project venv with what the project imports

lut: $(STAMP)                                 ## gm/ID lookup tables, swept in ngspice: tt/ss/ff x -40/27/125 C (cached in build/lut)
	$(PY) -m adjudo.lut build
	$(PY) -m adjudo.lut plots

lut-used: $(STAMP)                            ## only the tables the flow's steps and the tests read (the short form's corners, the sizing corner)
	$(PY) -m adjudo.lut build --used

size: lut-used                                ## gm/ID sizing -> design/sizes.spice, reports/sizing.md
	$(PY) -m adjudo.sizing

hand: size                                    ## hand-analysis figures -> reports/hand-figures.md
	$(PY) -m adjudo.hand > /dev/null

mismatch: $(STAMP)                            ## sigma(Vth) against W*L (Pelgrom), reports/mismatch.md
	$(PY) -m adjudo.mismatch

ARRAY_BENCHES := step ties power offset mc loopgain window
arrays: size                                  ## short form of every array bench (step, ties, power, offset, mc, loopgain, window)
	@for b in $(ARRAY_BENCHES); do echo "== bench $$b (short)"; $(PY) -m adjudo.benches.$$b --form short || echo "== bench $$b exited non-zero: its rows show FAIL or MISSING in the table at the end (make check fails on them)"; done

arrays-full: size                             ## full form: ss/tt/ff x -40/27/125 + sf/fs
	@for b in $(ARRAY_BENCHES); do echo "== bench $$b (full)"; $(PY) -m adjudo.benches.$$b --form full || exit 1; done

BIAS_BENCHES := startup trim offstate refcurve biasmargin core_startup core_step sequence core_decide
bias: size                                    ## short form of the bias and core benches (start-up, trim, off-state, line/temperature, headroom and loop margin, core power-up, core step, duty cycle, core decisions and power)
	@for b in $(BIAS_BENCHES); do echo "== bench $$b (short)"; $(PY) -m adjudo.benches.$$b --form short || echo "== bench $$b exited non-zero: its rows show FAIL or MISSING in the table at the end (make check fails on them)"; done

bias-full: size
	@for b in $(BIAS_BENCHES); do echo "== bench $$b (full)"; $(PY) -m adjudo.benches.$$b --form full || exit 1; done

# The diagnostic beside the judge: the array benches with an ideal IBIAS source at its 27 C nominal (never
# judged: adjudo/spec.py shows such results STALE), for reports/arrays.md's real-against-ideal columns.
IDEAL := build/results_ideal
arrays-ideal: size                            ## diagnostic: step, ties, power, loopgain with the ideal IBIAS source, full form -> build/results_ideal (never judged)
	@for b in step ties power loopgain; do echo "== bench $$b (full, ideal IBIAS)"; $(PY) -m adjudo.benches.$$b --form full --ideal-bias --results $(IDEAL) --no-plots || exit 1; done

CODES := build/results_codes
core-codes: size                              ## the core's power and decisions at every trim code, tt/27 and the hottest full-form corners -> build/results_codes
	$(PY) -m adjudo.benches.core_report --sweep --codes-results $(CODES)

reports-real: $(STAMP)                        ## reports/arrays.md (real bias beside the ideal diagnostic) and reports/core.md from the full-form results
	$(PY) -m adjudo.benches.arrays_report --results $(RESULTS) --ideal $(IDEAL) --form full
	$(PY) -m adjudo.benches.core_report --results $(RESULTS) --codes-results $(CODES) --ideal $(IDEAL)

mc500: size                                   ## 500-run Monte Carlo at 2 LSB (parallel, seeded by run index)
	$(PY) -m adjudo.benches.mc --n 500

RESULTS ?= build/results
POST ?= build/results_post
# The judge of `make check` and `make verdict`: the pre-layout table, the post-layout table (the benches
# spec/spec.yaml post_layout pairs with an extraction) and the list of unmet figures; rc = the worst exit
# code of the three (0 pass, 1 FAIL/MISSING/STALE or an error of the list, 2 a malformed spec or result).
CHECK = $(PY) -m adjudo.spec --form short --results $(RESULTS) --stage pre --title "pre-layout (design/), short form"; a=$$?; \
	$(PY) -m adjudo.spec --form short --results $(POST) --stage post \
	  --title "post-layout (extracted: spec/spec.yaml post_layout; make post), short form"; b=$$?; \
	$(PY) -m adjudo.unmet --results $(RESULTS) --post $(POST); c=$$?; \
	rc=0; for x in $$a $$b $$c; do [ $$x -gt $$rc ] && rc=$$x; done
check: $(STAMP)                               ## hold build/results/*.json (and the post-layout build/results_post/) against spec/spec.yaml; the list of unmet figures
	@$(CHECK); exit $$rc

CELLS = $(shell $(PY) -m adjudo.signoff cells)    # from design/adjudo_core.spice: cells, arrays, buffers, latch, bias, core
PEX_CELLS := wta8 lta8 bias adjudo_core
NPROC := $(shell nproc)
EACH = printf '%s\n' $(CELLS) | xargs -P $(NPROC) -I{}
layout: size                                  ## Magic layouts (Python writes Magic Tcl): cells, arrays, restore, dlatch, bias, the core -> build/layout/<cell>/
	@$(EACH) $(PY) -m adjudo.signoff layout {}

rules: layout                                 ## layout rule script: closed guard ring around every array and the reference (bias_ref)
	@$(EACH) $(PY) -m adjudo.signoff rules {}

drc: layout                                   ## Magic drc(full) and KLayout sky130A_mr.drc (feol, beol, offgrid): zero errors
	@$(EACH) $(PY) -m adjudo.signoff drc {}

lvs: layout                                   ## netgen LVS against design/ (match, pins, no property errors); the core hierarchically
	@$(EACH) $(PY) -m adjudo.signoff lvs {}

pex: layout                                   ## flattened extraction -> build/layout/<cell>/<cell>.pex_rc.spice (+ .pex_c) for the arrays, bias and the core
	@printf '%s\n' $(PEX_CELLS) | xargs -P $(NPROC) -I{} sh -c '$(PY) -m adjudo.signoff pex {} --mode c && $(PY) -m adjudo.signoff pex {} --mode rc'

# Each bench's extraction (R+C or C-only) and form come from spec/spec.yaml post_layout.make, printed by
# adjudo.benches.postplan (a failing postplan stops the recipe: never a run on the wrong netlists).
post: pex                                     ## post-layout benches on the extractions -> build/results_post/ (held by make check)
	o=$$($(PY) -m adjudo.benches.postplan step) && echo "== post step: $$o" && $(PY) -m adjudo.benches.step $$o --results $(POST) --no-plots
	o=$$($(PY) -m adjudo.benches.postplan ties) && echo "== post ties: $$o" && $(PY) -m adjudo.benches.ties $$o --results $(POST)
	o=$$($(PY) -m adjudo.benches.postplan startup) && echo "== post startup: $$o" && { $(PY) -m adjudo.benches.startup $$o --results $(POST) || true; }
	o=$$($(PY) -m adjudo.benches.postplan core_startup) && echo "== post core_startup: $$o" && { $(PY) -m adjudo.benches.core_startup $$o --results $(POST) || true; }
	$(PY) -m adjudo.postreport --pre $(RESULTS) --post $(POST) > /dev/null && echo "== wrote reports/signoff.md's pre/post table"

post-step: post

signoff: rules drc lvs pex                    ## layout -> rules -> DRC -> LVS -> PEX of every block and the core; reports/signoff.md's table from this run (post-layout benches: post)
	$(PY) -m adjudo.signoff report

signoff-cells: signoff

verdict: $(STAMP)                             ## the spec tables at the end of `make`: print FAIL rows, do not stop the flow; a malformed spec or result file stops it
	@$(CHECK); if [ $$rc -ge 2 ]; then echo "== ERROR: a specification, result or list file is malformed (named above)"; exit 2; \
	 elif [ $$rc -ne 0 ]; then echo "== the tables above have FAIL, MISSING or STALE rows (make check exits non-zero on them; the unmet ones: tests/cases/known_failures.yaml)"; fi

check-full: $(STAMP)                          ## hold build/results/*.json against the full form (make arrays-full bias-full), and the list of unmet figures
	@$(PY) -m adjudo.spec --form full --results $(RESULTS) --stage pre --title "pre-layout (design/), full form"; a=$$?; \
	 $(PY) -m adjudo.unmet --results $(RESULTS) --form full; b=$$?; \
	 test $$a -eq 0 -a $$b -eq 0

table-full: $(STAMP)                          ## reports/full-form.md: the full form's table (what make check-full prints) and the list, from build/results
	@{ echo '# The full form, pre-layout (generated by `make table-full` from the results of `make arrays-full bias-full`)'; echo; \
	   echo 'Every row at every full-form corner and at every trim code the row is guaranteed at (spec/spec.yaml); the arrays fed by the bias block. The commits the results came from are on the line under the table.'; echo; echo '```'; \
	   $(PY) -m adjudo.spec --form full --results $(RESULTS) --stage pre --title "pre-layout (design/), full form"; \
	   echo; $(PY) -m adjudo.unmet --results $(RESULTS) --form full; echo '```'; } > reports/full-form.md; echo "wrote reports/full-form.md"

pareto: size                                  ## NSGA-II fronts of cell power against 1-LSB delay, WTA and LTA, with the trim codes -> reports/pareto_<block>.md, .png (cached in build/pareto/<block>)
	$(PY) -m adjudo.pareto --block wta
	$(PY) -m adjudo.pareto --block lta

TEST_LINES := build/test-lines
test: lut-used                                ## the CI regression: short benches, planted faults; ends with the list of unmet figures
	@ADJUDO_TEST_LINES=$(CURDIR)/$(TEST_LINES) $(PY) -m pytest -q -n $$(nproc) --dist loadfile --durations=25 tests; a=$$?; \
	 $(PY) -m adjudo.unmet --lines $(TEST_LINES); b=$$?; \
	 test $$a -eq 0 -a $$b -eq 0

unmet: $(STAMP)                               ## print the list of unmet figures, judged against the lines the last `make test` recorded
	@$(PY) -m adjudo.unmet --lines $(TEST_LINES)

clean:
	rm -rf build
