# Adjudo

A SKY130 test-chip tile for an analog classifier: an 8-input winner-take-all (WTA) and loser-take-all
(LTA) pair after the complementary architecture of Donckers, Dualibe and Verleysen (reference 000 in
`../shared/references/`), fed by a fast-starting trimmed bias, laid out, signed off and handed over.
Python drives batch ngspice 45, Magic, netgen and KLayout and judges their results; it simulates nothing
itself.

## On a fresh machine

    make          # the main job: installs the project venv, then runs the flow that exists so far
    make test     # the regression CI runs (short-form benches, planted faults)

`make` ends with the specification table (`make verdict`); it prints FAIL rows but does not stop the
flow on them (a malformed specification or result file does stop it, exit 2). `make check` is the strict
judge: non-zero on any FAIL, THIN (inside the limit, past a design target), MISSING or STALE row.

**No release is cut while the list holds an entry, of either kind.** That list is
`tests/cases/known_failures.yaml`: every measured miss (row, block, corner, stage, measured, owning issue,
and `status: THIN` for a figure inside its limit but past its design target) and every item of the brief
not built yet (`status: NOT BUILT`: the item, the artefact that will show it built, its make target, the
owning issue or `null` where none is filed: the probe mux, the tile top and its pads, the measurement
plan, the symbol, the LEF, the Verilog-A model, the datasheet, the trim codes picked from a Pareto front
of today's design, and the next release's 16 cells, time-domain detection and second trim bank).
`make test`, and so every CI run, ends by printing it once with its length (both kinds counted), and so do
`make check` and `make verdict`. A FAIL or THIN that is not on it fails CI, and so does a listed figure
that now PASSes or is not what its entry holds, and a NOT BUILT entry whose artefact exists: the list
only shrinks, and only by fixing or building.

Needs the `chip` machine's tools on PATH (ngspice, magic, netgen, klayout) and the sky130A kit under
`$PDK_ROOT` (default `/opt/pdk`). `make` stops with a clear error if either is missing.
`bash .ci/run` is what CI runs on a clean clone: it installs and calls `make test`, which prints the 25
slowest tests. Measured on 2 cores (`taskset -c 0,1`, a clean clone with an empty HOME, commit 7d896d0, the
other 6 cores of the machine busy with full-form benches): 5774 s, of which pytest 5345 s -- **over the
60-minute budget**. The slowest: the short array benches (step, ties, power, offset, mc, loopgain; the
fixture of tests/test_arrays.py) 3911 s, core_decide's short form (61 core decks) 1954 s, core_startup's
797 s, the bias start-up 308 s. (The project's CI machine ran the suite of commit 41976ba in 1010 s.) What
would bring it back under 60 minutes on 2 cores: the short form at three corners (tt/27, ss/-40, ff/125)
now that the flat bias passes the decisions at ss/125 and tt/125 (the full form keeps them), and fewer
core decks per corner. Not done here.

## Targets

| target | what it does | output |
|---|---|---|
| `make install` | project venv `.venv` with the packages the project imports | |
| `make lut` | gm/ID lookup tables of nfet/pfet_01v8 (and `_lvt`) swept in ngspice, tt/ss/ff x -40/27/125 C (cached); L 0.15..10 um (the VT family is drawn at 8 um) | `build/lut/`, `reports/lut_*.png` |
| `make lut-used` | only the tables the flow's own steps and the tests read: the short form's corners and the sizing corner (what `make size` and `make test` depend on; `make` builds every table first) | `build/lut/` |
| `make size` | gm/ID sizing of the WTA/LTA cells from `spec/sizing.yaml` | `design/sizes.spice`, `reports/sizing.md` |
| `make mismatch` | sigma(Vth) against W*L from the kit's `tt_mm` models (Pelgrom A_VT) | `build/results/mismatch.json`, `reports/mismatch.md` |
| `make hand` | hand-analysis figures from the sized devices and the LUTs | `reports/hand-figures.md` |
| `make arrays` | short form of every array bench, each array fed by its own instance of the bias block at the shipped trim code (`--code K` for another, `--ideal-bias` for the old ideal IBIAS source: a diagnostic `make check` never judges): step (1 LSB off seven equal, runner-up, incumbent overtaken; full scale), ties, power (array + its share of the bias, reported), offset (MC, 40 samples: sigma and its 95 % upper confidence bound `offset_sigma_ucb95`, the hysteresis), mc (40 runs at 2 LSB on two patterns: seven equal and one 2 LSB off, and a runner-up 2 LSB behind the leader with six far away), loopgain (steering-loop phase margin in tied states; `tie8_phase_margin` with all eight tied) | `build/results/*.json`, PNGs in `build/plots/` (the short form never rewrites the committed ones) |
| `make arrays-full` | the same over ss/tt/ff x -40/27/125 and sf/fs (offset and mc: 200 seeds; mc adds both patterns at 1 LSB, reported) | `reports/step_*.png`, `reports/mc_*.png`, `reports/offset_*.png` (the committed figures come from the full form) |
| `python -m adjudo.benches.window` | in `make arrays` and `arrays-full`: the DC decision window, the chosen outputs held at the restoring buffer's threshold VM and the current the array pushes them with, in tail units u (cell 1's M6), per pattern (1 LSB off seven equal at 0.5, 0.9 and 1.3 V, a loser, the far ties of 2 and 3, the runner-up's leader and runner-up, all eight tied): `window_margin` (the smallest, > 0: pushed the right way), `window_<pattern>`, `vm`; informative, no spec row; `--ideal-bias --scale S` scales the ideal IBIAS (e.g. 0.82, 1.2) | `build/results/window.json` |
| `make arrays-ideal` | diagnostic: step, ties, power, loopgain with the ideal IBIAS source, full form (never judged) | `build/results_ideal/` |
| `make core-codes` | the core's decisions and power at every trim code, tt/27 and the hottest full-form corners | `build/results_codes/` |
| `make table-full` | the full form's table (every row, corner and guaranteed trim code) and the list, as `make check-full` prints them | `reports/full-form.md` |
| `make reports-real` | `reports/arrays.md` (real bias beside the ideal diagnostic, per corner) and `reports/core.md` (the core's decisions and power per corner and per trim code) from the full-form results | `reports/arrays.md`, `reports/core.md` |
| `make mc500` | 500-run Monte Carlo (`python -m adjudo.benches.mc`: `--form short` runs 40, `--form full` 200; `--run K` replays run K alone, both patterns) | |
| `make bias` | short form of the bias and core benches: start-up (ramps 1 ns..100 us, PD release), trim sweep, off-state current, line/temperature, headroom at 1.62 V and the reference loop's phase margin (biasmargin), core power-up decision, core step, one duty cycle, and `core_decide`: the core as the chip drives it (its own bias, PD low), power-up then decide, 1-LSB, runner-up, incumbent, tie, full-scale and fixed-seed random cases read at WOUT/LOUT, with the core's supply power per cell (the judged power row); the same cases with the whole core on 1.62 V and 1.98 V at the coldest and hottest corners (`lsb_correct_vdd`, `ties_vdd`; `--vdd V` runs any supply); the full form adds 200 random vectors at ss/125, ff/125 and ss/-40 (`--case random_low_42` replays one) | `reports/bias.md`, `reports/trim.png` |
| `make layout` / `rules` / `drc` / `lvs` | Magic layouts of every block and of the core `adjudo_core` (cells, arrays, restoring buffers, latch, bias, the core top; Python writes Magic Tcl, devices from Magic's generators); guard-ring rule script; Magic `drc(full)` + KLayout `sky130A_mr.drc` (feol, beol, offgrid); netgen LVS (the core hierarchically) | `build/layout/<cell>/`, `reports/layout.md` |
| `make pex` | flattened extraction (R+C and C-only) of wta8, lta8, the bias and the core, ports checked against design/ | `build/layout/<cell>/<cell>.pex_rc.spice`, `.pex_c.spice` |
| `make signoff` | layout -> rules -> DRC -> LVS -> PEX of everything; each step run on a cell without `--fault`/`--out` records its result in `build/layout/<cell>/signoff_<step>.json`, and `python -m adjudo.signoff report` writes the sign-off table (areas, DRC, LVS, devices, PEX element counts) from them between the `<!-- signoff:begin -->` markers ("not run" / "stale": exit 1; a malformed record: exit 2) | `reports/signoff.md` |
| `make post` | post-layout benches on the extractions `spec/spec.yaml` `post_layout.make` pairs them with (today: step on the R+C arrays, ties on the C-only arrays, bias start-up on the R+C bias, the core's power-up decision on the C-only core), short-form corners; then `python -m adjudo.postreport` writes the pre/post table of `reports/signoff.md` from build/results and build/results_post | `build/results_post/` (held by `make check`), `reports/signoff.md` |
| `make pareto` | pymoo NSGA-II fronts of cell power against 1-LSB delay, WTA and LTA, over batch ngspice (cached, resumable; constraints: decision, ties, loop phase margin, offset), then the shipped sizing at the 8 trim codes and the default code confirmed with the benches | `reports/pareto_wta.md`, `reports/pareto_lta.md`, `.png` |
| `make check` | holds every `build/results/*.json` (pre-layout) and `build/results_post/*.json` (post-layout rows of the benches `spec/spec.yaml` `post_layout` pairs with an extraction) against `spec/spec.yaml` (short-form corners), then judges the list of unmet figures against them | two tables: row, block, corner, measured, limit, target, brief figure, margin (against the limit), PASS/THIN/FAIL/MISSING/STALE; the list |
| `make test` | pytest: LUT accuracy, sizing round-trip, spec freeze and the spec held against its users, the checker with a case just past and just inside every limit (generated from the spec), fresh-result checks (a changed input, a failed and a killed bench), runner errors and count limits, the short array, bias and core benches and their planted faults (`--fault ms4_half`, `--fault m1_half:K`, `--fault startup_open`), the layouts' DRC/LVS/rules/PEX with the planted layout faults and each sign-off gate's smallest failing case, and a CI form of the post-layout benches (tests/test_post.py); ends with the list of unmet figures | |
| `make unmet` | prints the list of unmet figures judged against the lines the last `make test` recorded | |

Set `ADJUDO_JOBS=N` to cap the number of parallel ngspice workers (default: every core `nproc` gives).
Every ngspice run appends a line (deck, corner, wall seconds, the test that ran it) to
`build/runs/times.jsonl`: the record the stage and CI times below were read from (a benchmark, judged by
nothing).

## Gates

- Nothing is skipped: no `skipif`, `xfail` or `pytest.skip`. A missing tool (ngspice, magic, netgen,
  klayout) or kit is an error naming it (`adjudo.env.require_tools`); `.ci/run` checks every tool it
  runs and installs a missing one from Debian's packages.
- Fresh results only: every result file records the hash of each file it was computed from (the design
  netlists, sizes and extracted netlists its decks included, the deck templates, the bench's modules)
  and its options. `make check` shows a result whose inputs changed since as STALE; a bench run marks
  its results folder while it runs (`<bench>.running`, `<bench>.failed` when it raises), so the old
  file of a failed or killed run is kept but shown STALE, never PASS. A malformed record (null, missing
  or non-numeric value) is an error naming the file and the record.
- A MISSING line names its result file and the command (and make target) that writes it; the list of
  unmet figures says when this run has no figure for a listed entry (its result file missing or stale)
  before it prints the entry's recorded figure.
- Sequence decks (issue 24): the patterns of one block and corner (step, ties) and the cases of one core
  corner, code and supply (core_decide, core_startup) run one after another in one ngspice process
  (`alter` of the sources between transients; the core's from 0 V each time), so the kit's models and the
  netlist load once: the same figures as a deck per pattern (tests/test_arrays.py holds the waveforms;
  test_core_decide_short a case replayed alone), at about half the CPU of the array benches. Each bench cuts
  its sequences so that every worker still gets two decks (`common.seq_chunks`). Every deck loads the kit's
  combined library less its legacy `corners/` includes and with only the four FET subcircuits we use
  (`ngspice.fast_lib`, generated into build/pdk from the kit: 2.4 s of CPU to load against 8 s), which gives
  the kit's figures bit for bit for every device kind we use, the pnp included (tests/test_runner.py at ss,
  ff and ss_mm).
- Counts, not seconds: ngspice's own iteration limits stop a point that does not converge, and every
  `.control` block gets `stop after N` (`adjudo/ngspice.py` MAX_POINTS accepted points per analysis).
  The wall-clock limit is only a last-resort guard no test relies on.
- Every limit has a case just past it that must FAIL and one just inside that must PASS, generated from
  `spec/spec.yaml` (tests/test_spec.py); so has every sign-off gate (DRC spacing, LVS size, guard ring,
  IR drop, coupling, PEX port order).
- Design targets (issue 14): a row may carry a `target` beside its frozen limit (same unit and kind, at
  least as strict; the loader refuses a looser one, naming the row) with its `target_reason`. A line
  that meets the limit but not the target is **THIN**: `make check` fails on it like on FAIL, and the list
  of unmet figures holds it like a FAIL (an entry with `status: THIN`). Targets: `power_per_cell` <= 42.5 uW,
  `delay_1lsb` <= 0.70 us, `t_valid_powerup` <= 2.5 us, `offset_sigma_ucb95` <= 3.4 mV. Every target has
  generated cases just inside it (PASS), just past it (THIN) and just past the limit (FAIL).
- Rows issue 14 adds (`issue: 14`, not in the frozen table): `tie8_phase_margin` (>= 30 deg, loopgain, at the
  short form's corners in both forms), `offset_sigma_ucb95` (the chi-square 95 % upper bound of the offset
  sigma, <= 4 mV, target 3.4 mV, tt_mm/27), `lsb_correct_vdd` and `ties_vdd` (core_decide with the core on
  1.62 and 1.98 V, `spec.yaml` `supply_range`; the line is the worst of the two supplies, MISSING without
  one of them). A row's `corners` may differ per form (the supply rows: short ss/-40 and ff/125, full every
  -40 C and 125 C corner).

## Layout of the repository

- `spec/` the specification table as data (`spec.yaml`: brief figure, our limit, reason, bench) and the
  sizing inputs (`sizing.yaml`).
- `design/` SPICE of every block, one subcircuit a file; `sizes.spice` is generated by `make size`.
- `benches/` ngspice decks (`.control` scripts) the Python benches fill and run.
- `adjudo/` the Python package: `ngspice` (batch runner, corners, parallel pool, clear errors), `lut`
  (gm/ID tables and lookup), `sizing`, `mismatch`, `results` (bench result files), `spec` (checker).
- `reports/` short measured reports and small PNGs. `tests/` pytest, with `tests/cases/` (inputs we
  write) and `tests/fixtures/` (files taken from elsewhere).
- `build/` everything generated (tables, runs, results); never committed.

## Packages

numpy, scipy, matplotlib, pyyaml, pytest, pytest-xdist, gdstk (the guard-ring rule script
reads the GDS) and pymoo (the Pareto search), from PyPI into `.venv`. Every package the brief names is
served; optuna and the klayout Python package are not imported yet (KLayout runs as the `klayout`
program for DRC). spicelib, which the brief names, is served but not used: the ngspice runner calls batch ngspice by
subprocess, because spicelib's runner passes `ngbehavior=kiltpsa`, which breaks the kit's `.lib`
(`../shared/KIT-NOTES.md`), and our benches read `wrdata` text and `@@` figure lines rather than raw files.

## Status

- `reports/hand-analysis.md`: the first-milestone specification table (frozen) and its reasons.
- `reports/sizing.md`: the paper's point and the shipped design point, device by device.
- `reports/steering.md`: why the old cell oscillated in tied states, the cell now (Ms1 degeneration,
  compensation capacitor, tail-tracking bias VT), its decision levels and phase margins, and (section 8)
  issue 14's margin argument lever by lever with the generated table of every margin per corner.
- `reports/bias.md`: the temperature-flat reference (issue 14: an OTA Banba, PTAT through the pnps plus
  Vbe/R2 in the same res_xhigh_po), its trim (0.82x..1.2x of code 4), start-up, power-down, headroom and
  loop margin. Caveat on silicon: ngspice-45 leaves res_xhigh_po flat over temperature (the kit's tc1 of
  about -1470 ppm/K is not applied); a real resistor would tilt the reference by about -10 % at -40 C and
  +13 % at 125 C (hand estimate, reports/bias.md "What is weak").
- `reports/arrays.md`, `reports/core.md`, `reports/signoff.md`, `reports/layout.md`: measured tables, each
  with the commit it came from. `reports/full-form.md`: the full form's table and the list.
- `reports/pareto_wta.md`, `reports/pareto_lta.md` (+ `.png`): the power-delay fronts (pymoo NSGA-II). They
  predate issue 14 (PTAT bias, the old steering ratios): the shipped point is now the hand-centred design of
  reports/steering.md section 8 and the fronts are to be re-run on it.
- Issue 14 (margin), pre-layout, the arrays fed by the real bias at code 4, full form (11 corners):
  every 1-LSB, runner-up and incumbent decision right and at most one output past threshold in every tie,
  in the arrays and at the core's pins on 1.8 V (the core at code 4; codes 0 and 7 on the short form's cases:
  reports/steering.md 8.7); the core draws 40.7-43.3 uW per cell (target 42.5: THIN at ff/125 only); offset sigma
  2.84 / 2.69 mV (WTA / LTA, 200 seeds; 95 % upper bounds 3.10 / 2.94 mV); Monte Carlo right at 2 LSB on
  200 seeds for both patterns. Short of the targets: the 1-LSB delay is THIN (0.70-0.88 us against 0.70) for
  the WTA at tt/125, ss/125, ss/-40 and ff/125 and the LTA at ff/125; the all-eight tie keeps only 9-22
  degrees of phase margin (limit 30) at every corner; with the whole core on 1.62 V at -40 C the LTA has no
  headroom at the top of the input range. All on the list; the argument and the per-corner margin table are
  in reports/steering.md section 8 (and reports/bias.md).
- Rows that still FAIL (or are THIN against issue 14's targets) are listed, with their stage, corner and
  issue, in `tests/cases/known_failures.yaml`; `make check` prints them as FAIL / THIN, `make test` fails on
  any other. An entry with `form: full` fails only with the full form's cases; one with `form: short` only
  with the short form's smaller sample (the offset bound over 40 seeds, which the full form's 200 meet).
- The benches judge every array output against the switching threshold of the restoring buffer that
  follows it in the core (`restore_w` / `restore_l`, design/restore.spice), measured in every deck
  (`spec/ties.md`). Every array is fed by the bias block the chip gives it (design/bias.spice, PD low, the
  shipped trim code). The power row is judged on the whole core (`core_decide`, supply / 16 cells), and the
  core's decisions at its pins after power-up, at every trim code the spec guarantees them at
  (`spec/spec.yaml` `trim_codes`: the shipped code in the short form, codes 0, 4 and 7 in the full form).
- The short form (CI, `make check`) is tt/27, ss/-40 and ff/125 (issue 24; ss/125 and tt/125, which issue 13 had
  added, run in the full form: spec/spec.yaml says why).
- Post-layout: the entries of the list at stage post were measured on issue 13's design (commit a86c18a);
  `make post` has not been re-run on issue 14's (its layouts are DRC and LVS clean: reports/signoff.md).
