# The one list of unmet figures (adjudo/unmet.py). `make test` and `.ci/run` end by printing it;
# `make check` prints these rows as FAIL. No release is cut while it holds an entry.
#
# An entry: row (spec/spec.yaml), block, corner, stage (pre: design/ netlists; post: extracted),
# measured (the figure when it was listed, SI units) and source (bench, form, commit), the open issue that
# owns it, and `form: full` when only the full form's cases show it (more levels, trim codes and random
# vectors than the short form poses at the same corner: the short form passes it there), or `form: short`
# when only the short form's smaller sample shows it (the offset bound over 40 seeds; the full form's 200
# meet it). A FAIL that is not listed fails CI; a listed entry that PASSes in a run of its form fails CI too
# (the list only shrinks by fixing). Entries at corners CI does not run (full form) are printed with the
# figure recorded here.
#
# Pre-layout, issue 14's design (the temperature-flat bias, the re-centred steering of reports/steering.md
# section 8; design/ as at commit 41976ba): the full form at the shipped code 4 (make arrays-full; core_decide
# --form full --codes 4 without the random family), results written at commit a12a674 or later as each source
# says, and the short form of CI where it differs (a12a674, clean clone, 2 cores). Every 1-LSB, runner-up and
# incumbent decision is right and every tie keeps at most one output past threshold, in the arrays and at the
# core's pins, at all 11 corners on 1.8 V; the core draws 40.7-43.3 uW per cell. What is left:
# - tie8_phase_margin: the all-eight tie keeps 9-22 degrees (limit 30) at every corner: the topology's
#   limit (reports/steering.md 8.5, 8.6);
# - THIN 1-LSB delays (inside 1 us, past the 0.70 us target): the WTA at ss/-40, ss/125, tt/125, ff/125,
#   the LTA at ff/125; the core's power at ff/125 C (43.3 uW against the 42.5 uW target);
# - the offset's 95 % upper bound over the short form's 40 seeds (WTA 3.78 mV THIN, LTA 4.08 mV FAIL); over
#   the full form's 200 seeds the bounds are 3.10 / 2.94 mV (PASS): listed `form: short`;
# - the core on 1.62 V at -40 C (supply rows): the LTA's pfet pair has no headroom for inputs at the top of
#   the range.
- {row: power_per_cell, block: core, corner: ff/125C, stage: pre, status: THIN, measured: 4.3321e-05, issue: 14,
   source: "core_decide --form full --codes 4, commit 7d896d0, design/ as at 41976ba; worst of 27 cases: onelsb_1.2875"}
- {row: delay_1lsb, block: wta, corner: tt/125C, stage: pre, status: THIN, measured: 7.8169e-07, issue: 14,
   source: "step --form full, commit a12a674, design/ as at 41976ba; worst pattern 1lsb_0.5000"}
- {row: delay_1lsb, block: wta, corner: ss/-40C, stage: pre, status: THIN, measured: 7.2069e-07, issue: 14,
   source: "step --form full, commit a12a674, design/ as at 41976ba; worst pattern 1lsb_0.5000"}
- {row: delay_1lsb, block: wta, corner: ss/125C, stage: pre, status: THIN, measured: 7.3478e-07, issue: 14,
   source: "step --form full, commit a12a674, design/ as at 41976ba; worst pattern 1lsb_0.5000"}
- {row: delay_1lsb, block: wta, corner: ff/125C, stage: pre, status: THIN, measured: 8.8204e-07, issue: 14,
   source: "step --form full, commit a12a674, design/ as at 41976ba; worst pattern 1lsb_0.5000"}
- {row: delay_1lsb, block: lta, corner: ff/125C, stage: pre, status: THIN, measured: 8.5815e-07, issue: 14,
   source: "step --form full, commit a12a674, design/ as at 41976ba; worst pattern 1lsb_0.5125"}
- {row: tie8_phase_margin, block: wta, corner: tt/27C, stage: pre, measured: 15.46, issue: 14,
   source: "loopgain --form full, commit a12a674, design/ as at 41976ba; k = 8 at 0.9 V"}
- {row: tie8_phase_margin, block: wta, corner: ss/-40C, stage: pre, measured: 17.45, issue: 14,
   source: "loopgain --form full, commit a12a674, design/ as at 41976ba; k = 8 at 0.9 V"}
- {row: tie8_phase_margin, block: wta, corner: ff/125C, stage: pre, measured: 12.94, issue: 14,
   source: "loopgain --form full, commit a12a674, design/ as at 41976ba; k = 8 at 0.9 V"}
- {row: tie8_phase_margin, block: wta, corner: ss/125C, stage: pre, measured: 21.78, issue: 14,
   source: "loopgain --form full, commit a12a674, design/ as at 41976ba; k = 8 at 0.9 V"}
- {row: tie8_phase_margin, block: wta, corner: tt/125C, stage: pre, measured: 17.68, issue: 14,
   source: "loopgain --form full, commit a12a674, design/ as at 41976ba; k = 8 at 0.9 V"}
- {row: tie8_phase_margin, block: lta, corner: tt/27C, stage: pre, measured: 17.36, issue: 14,
   source: "loopgain --form full, commit a12a674, design/ as at 41976ba; k = 8 at 0.9 V"}
- {row: tie8_phase_margin, block: lta, corner: ss/-40C, stage: pre, measured: 8.744, issue: 14,
   source: "loopgain --form full, commit a12a674, design/ as at 41976ba; k = 8 at 0.9 V"}
- {row: tie8_phase_margin, block: lta, corner: ff/125C, stage: pre, measured: 21.55, issue: 14,
   source: "loopgain --form full, commit a12a674, design/ as at 41976ba; k = 8 at 0.9 V"}
- {row: tie8_phase_margin, block: lta, corner: ss/125C, stage: pre, measured: 17.02, issue: 14,
   source: "loopgain --form full, commit a12a674, design/ as at 41976ba; k = 8 at 0.9 V"}
- {row: tie8_phase_margin, block: lta, corner: tt/125C, stage: pre, measured: 19.1, issue: 14,
   source: "loopgain --form full, commit a12a674, design/ as at 41976ba; k = 8 at 0.9 V"}
- {row: lsb_correct_vdd, block: core_lta, corner: ss/-40C, stage: pre, measured: 0.4167, issue: 14,
   source: "core_decide --form full --codes 4, commit 7d896d0, design/ as at 41976ba; 1.62 V: the LTA's pfet pair without headroom for inputs at 1.2-1.3 V (all eight LOUT low with them; two with six inputs at 1.3 V)"}
- {row: ties_vdd, block: core_lta, corner: tt/-40C, stage: pre, measured: 2, issue: 14,
   source: "core_decide --form full --codes 4, commit 7d896d0, design/ as at 41976ba; 1.62 V: tie2_far_l two LOUT low (six inputs at 1.3 V)"}
- {row: ties_vdd, block: core_lta, corner: ss/-40C, stage: pre, measured: 8, issue: 14,
   source: "core_decide --form full --codes 4, commit 7d896d0, design/ as at 41976ba; 1.62 V: all eight LOUT low in seven_w_1.2875 (inputs at the top)"}

- {row: offset_sigma_ucb95, block: wta, corner: tt/27C, stage: pre, status: THIN, measured: 3.775e-03, issue: 14, form: short,
   source: "offset --form short (40 seeds 5001..5040), CI on a clean clone of a12a674; the full form's 200 seeds: 3.095 mV (PASS), sigma 2.839 mV"}
- {row: offset_sigma_ucb95, block: lta, corner: tt/27C, stage: pre, measured: 4.082e-03, issue: 14, form: short,
   source: "offset --form short (40 seeds 5001..5040), CI on a clean clone of a12a674; the full form's 200 seeds: 2.935 mV (PASS), sigma 2.692 mV"}
# Post-layout, owned by the post-layout sign-off (issue 15); re-made by issue 24 from `make` on a fresh clone of
# commit 59e9beb (make post: step on the R+C arrays fed by the R+C bias, short form tt/27, ss/-40, ff/125; the
# results say 59e9beb+dirty only because that `make` regenerated reports/hand-figures.md for the new short form,
# committed in d1081fb), and at ss/125 and tt/125, which the short form no longer runs, by the same step bench on
# that run's extractions (`python -m adjudo.benches.step --corners ss/125 tt/125 --netlist-from pex_rc
# --bias-netlist pex_rc`). Every 1-LSB decision is right after extraction at all five corners (the old entries of
# two WTA winners hot, measured on issue 13's design at a86c18a, are off); the delays past 1 us:
- {row: delay_1lsb, block: wta, corner: ss/-40C, stage: post, measured: 1.0166e-6, issue: 15,
   source: "make post (step, pex_rc arrays and bias, short form), fresh clone of 59e9beb; worst pattern 1lsb_0.5000"}
- {row: delay_1lsb, block: wta, corner: ff/125C, stage: post, measured: 1.1020e-6, issue: 15,
   source: "make post (step, pex_rc arrays and bias, short form), fresh clone of 59e9beb; worst pattern 1lsb_0.5000"}
- {row: delay_1lsb, block: lta, corner: ff/125C, stage: post, measured: 1.0801e-6, issue: 15,
   source: "make post (step, pex_rc arrays and bias, short form), fresh clone of 59e9beb; worst pattern 1lsb_0.5125"}
- {row: delay_1lsb, block: wta, corner: tt/125C, stage: post, measured: 1.0067e-6, issue: 15,
   source: "step --corners ss/125 tt/125 on the pex_rc arrays and bias of the same run (59e9beb); worst pattern 1lsb_0.5000 (ss/125: 961 ns, PASS)"}

# Items of the brief not built yet (adjudo/unmet.py NOT_BUILT): each names the artefact, a path in the
# repository, that will show it built (an entry whose artefact exists fails CI: take it off), the make target
# that will build it and the owning issue (null: none filed yet). Counted in the list's length: no release
# while one stands.
- {item: "analog probe mux: any array output or bias node to one probe pad (brief requirement 6)", status: NOT BUILT,
   artefact: design/probe_mux.spice, target: make mux, issue: 17}
- {item: "tile top: the core and the probe mux with the pads, filled and signed off (brief requirement 6)", status: NOT BUILT,
   artefact: design/adjudo_tile.spice, target: make tile, issue: 18}
- {item: "sky130_fd_io analog pads placed as peer cells, the pad order as data (brief requirement 6)", status: NOT BUILT,
   artefact: spec/pads.yaml, target: make tile, issue: 18}
- {item: "measurement plan: each bench mapped to a bench-top procedure (brief requirement 6)", status: NOT BUILT,
   artefact: docs/measurement-plan.md, target: make measurement-plan, issue: 18}
- {item: "xschem symbol of the core (brief requirement 7)", status: NOT BUILT,
   artefact: views/adjudo_core.sym, target: make views, issue: 19}
- {item: "LEF of the core from Magic (brief requirement 7)", status: NOT BUILT,
   artefact: views/adjudo_core.lef, target: make views, issue: 19}
- {item: "behavioural Verilog-A model of the core (brief requirement 7; the hand-over issue defers it)", status: NOT BUILT,
   artefact: views/adjudo_core.va, target: make views, issue: null}
- {item: "datasheet generated from the results (brief requirement 7)", status: NOT BUILT,
   artefact: docs/datasheet.md, target: make datasheet, issue: 19}
# (the fronts of reports/pareto_*.md predate issue 14's design: the shipped code 4 is hand-centred)
- {item: "shipped trim codes picked from a Pareto front of today's design (brief requirement 4)", status: NOT BUILT,
   artefact: reports/trim-codes.md, target: make pareto, issue: null}
- {item: "next release: 16-cell WTA and LTA arrays", status: NOT BUILT,
   artefact: design/wta16.spice, target: make arrays16, issue: null}
- {item: "next release: time-domain winner detection with symmetric NAND/NOR gates, as an option", status: NOT BUILT,
   artefact: design/td_detect.spice, target: make td, issue: null}
- {item: "next release: a second trim bank", status: NOT BUILT,
   artefact: design/trim_bank2.spice, target: make bias, issue: null}
