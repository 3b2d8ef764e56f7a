# The one list of unmet figures (adjudo/unmet.py). `make test` and `.ci/run` end by printing it;
# `make check` prints these rows as FAIL. No release is cut while it holds an entry.
#
# An entry: row (spec/spec.yaml), block, corner, stage (pre: design/ netlists; post: extracted),
# measured (the figure when it was listed, SI units) and source (bench, form, commit), the open issue that
# owns it, and `form: full` when only the full form's cases show it (more levels, trim codes and random
# vectors than the short form poses at the same corner: the short form passes it there). A FAIL that is
# not listed fails CI; a listed entry that PASSes in a run of its form fails CI too (the list only shrinks
# by fixing). Entries at corners CI does not run (full form) are printed with the figure recorded here.
#
# Pre-layout (issue 13: the arrays judged as the chip drives them, fed by the bias block at every corner,
# the core judged at its pins): the full form of commit 9cbb5cb (make arrays-full; core_decide --form full,
# trim codes 0, 4 and 7 for the decisions), and where the short form differs its own run. The PTAT bias
# gives ~1.4x its 27 C current at 125 C: the core draws 66-70 uW per cell there, and the WTA keeps two
# (three) winners with a runner-up 1 LSB behind the leader, in the far tie, and in random vectors whose top
# two inputs are 1-4 LSB apart -- hot, at ss/27, and at trim code 7 from 27 C (code 0 at 125 C too).
# Each tied cell's steering saturates below the current its Ms4 should steer (reports/steering.md
# section 7; reports/core.md). A wrong decision has no delay: its delay_1lsb is the whole window, and a
# wrong seven-equal pattern moves the input range. All owned by the margin re-design.
- {row: lsb_correct, block: core_wta, corner: ff/125C, stage: pre, measured: 0.25, issue: 14,
   source: "core_decide, full form (trim codes 0, 4, 7), commit 9cbb5cb; worst of trim codes [0, 4, 7]: code 7"}
- {row: lsb_correct, block: core_wta, corner: fs/27C, stage: pre, measured: 0.8889, issue: 14,
   source: "core_decide, full form (trim codes 0, 4, 7), commit 9cbb5cb; worst of trim codes [0, 4, 7]: code 7"}
- {row: lsb_correct, block: core_wta, corner: sf/27C, stage: pre, measured: 0.8889, issue: 14,
   source: "core_decide, full form (trim codes 0, 4, 7), commit 9cbb5cb; worst of trim codes [0, 4, 7]: code 7"}
- {row: lsb_correct, block: core_wta, corner: ss/125C, stage: pre, measured: 0.25, issue: 14,
   source: "core_decide, full form (trim codes 0, 4, 7), commit 9cbb5cb; worst of trim codes [0, 4, 7]: code 4"}
- {row: lsb_correct, block: core_wta, corner: ss/27C, stage: pre, measured: 0.6111, issue: 14,
   source: "core_decide, full form (trim codes 0, 4, 7), commit 9cbb5cb; worst of trim codes [0, 4, 7]: code 7"}
- {row: lsb_correct, block: core_wta, corner: tt/125C, stage: pre, measured: 0.25, issue: 14,
   source: "core_decide, full form (trim codes 0, 4, 7), commit 9cbb5cb; worst of trim codes [0, 4, 7]: code 7"}
- {row: lsb_correct, block: core_wta, corner: tt/27C, stage: pre, measured: 0.8889, issue: 14, form: full,
   source: "core_decide, full form (trim codes 0, 4, 7), commit 9cbb5cb; worst of trim codes [0, 4, 7]: code 7"}
- {row: lsb_correct, block: wta, corner: ff/125C, stage: pre, measured: 0.7647, issue: 14,
   source: "step, full form, commit 9cbb5cb"}
- {row: lsb_correct, block: wta, corner: ss/125C, stage: pre, measured: 0.7059, issue: 14,
   source: "step, full form, commit 9cbb5cb"}
- {row: lsb_correct, block: wta, corner: tt/125C, stage: pre, measured: 0.7059, issue: 14,
   source: "step, full form, commit 9cbb5cb"}
- {row: power_per_cell, block: core, corner: ff/125C, stage: pre, measured: 6.953e-05, issue: 14,
   source: "core_decide, full form, commit 9cbb5cb"}
- {row: power_per_cell, block: core, corner: ss/125C, stage: pre, measured: 6.615e-05, issue: 14,
   source: "core_decide, full form, commit 9cbb5cb"}
- {row: power_per_cell, block: core, corner: tt/125C, stage: pre, measured: 6.783e-05, issue: 14,
   source: "core_decide, full form, commit 9cbb5cb"}
- {row: delay_1lsb, block: wta, corner: ff/125C, stage: pre, measured: 6.0e-06, issue: 14,
   source: "step, full form, commit 9cbb5cb"}
- {row: delay_1lsb, block: wta, corner: ss/125C, stage: pre, measured: 6.0e-06, issue: 14,
   source: "step, full form, commit 9cbb5cb"}
- {row: delay_1lsb, block: wta, corner: tt/125C, stage: pre, measured: 6.0e-06, issue: 14,
   source: "step, full form, commit 9cbb5cb"}
- {row: ties_multiple_winners, block: core_wta, corner: ff/125C, stage: pre, measured: 3, issue: 14,
   source: "core_decide, full form (trim codes 0, 4, 7), commit 9cbb5cb; worst of trim codes [0, 4, 7]: code 7"}
- {row: ties_multiple_winners, block: core_wta, corner: fs/27C, stage: pre, measured: 2, issue: 14,
   source: "core_decide, full form (trim codes 0, 4, 7), commit 9cbb5cb; worst of trim codes [0, 4, 7]: code 7"}
- {row: ties_multiple_winners, block: core_wta, corner: sf/27C, stage: pre, measured: 2, issue: 14,
   source: "core_decide, full form (trim codes 0, 4, 7), commit 9cbb5cb; worst of trim codes [0, 4, 7]: code 7"}
- {row: ties_multiple_winners, block: core_wta, corner: ss/125C, stage: pre, measured: 3, issue: 14,
   source: "core_decide, full form (trim codes 0, 4, 7), commit 9cbb5cb; worst of trim codes [0, 4, 7]: code 7"}
- {row: ties_multiple_winners, block: core_wta, corner: ss/27C, stage: pre, measured: 2, issue: 14,
   source: "core_decide, full form (trim codes 0, 4, 7), commit 9cbb5cb; worst of trim codes [0, 4, 7]: code 7"}
- {row: ties_multiple_winners, block: core_wta, corner: tt/125C, stage: pre, measured: 3, issue: 14,
   source: "core_decide, full form (trim codes 0, 4, 7), commit 9cbb5cb; worst of trim codes [0, 4, 7]: code 7"}
- {row: ties_multiple_winners, block: core_wta, corner: tt/27C, stage: pre, measured: 2, issue: 14, form: full,
   source: "core_decide, full form (trim codes 0, 4, 7), commit 9cbb5cb; worst of trim codes [0, 4, 7]: code 7"}
- {row: ties_multiple_winners, block: wta, corner: ff/125C, stage: pre, measured: 2, issue: 14,
   source: "ties, full form, commit 9cbb5cb"}
- {row: ties_multiple_winners, block: wta, corner: ss/125C, stage: pre, measured: 3, issue: 14,
   source: "ties, full form, commit 9cbb5cb"}
- {row: ties_multiple_winners, block: wta, corner: ss/27C, stage: pre, measured: 2, issue: 14,
   source: "ties, full form, commit 9cbb5cb"}
- {row: ties_multiple_winners, block: wta, corner: tt/125C, stage: pre, measured: 2, issue: 14,
   source: "ties, full form, commit 9cbb5cb"}
# Post-layout: the LTA's 1-LSB decision at ff/125 C on the extracted (R+C) array; the wiring adds
# ~45 fF to every output and ~0.4 pF to CN (reports/signoff.md). Measured with the ideal IBIAS source
# before issue 13; `make post` now feeds the extracted arrays from the extracted bias block, and has not
# been re-run at this corner (CI runs the post-layout step at tt/27). Owned by the post-layout sign-off.
- {row: delay_1lsb, block: lta, corner: ff/125C, stage: post, measured: 1.344e-6, issue: 15,
   source: "make post (step, pex_rc, short form, worst pattern 1lsb_0.5125, ideal nominal IBIAS), commit 2a5f5dc"}
