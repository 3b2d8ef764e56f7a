# The one list of unmet figures (adjudo/unmet.py). `make test` and `.ci/run` end by printing it;
# `make check` prints these rows as FAIL. No release is cut while it holds an entry.
#
# An entry: row (spec/spec.yaml), block, corner, stage (pre: design/ netlists; post: extracted),
# measured (the figure when it was listed, SI units) and source (bench, form, commit), and the open
# issue that owns it. A FAIL that is not listed fails CI; a listed entry that PASSes in a run fails CI
# too (the list only shrinks by fixing). Entries at corners CI does not run (full form) are printed
# with the figure recorded here.
#
# Pre-layout, full form (make arrays-full on the shipped sizing, commit 2a5f5dc; the WTA's first full run
# 2026-12-16): two tied WTA outputs stay past restore_w's threshold in the far tie (two inputs at the
# top, the others at 0.5 V) when hot or slow. Each tied cell's degeneration MR saturates below the
# current its Ms4 should steer (reports/steering.md section 7). Owned by the margin re-design.
- {row: ties_multiple_winners, block: wta, corner: tt/125C, stage: pre, measured: 2, issue: 14,
   source: "ties, full form, ideal nominal IBIAS, commit 2a5f5dc"}
- {row: ties_multiple_winners, block: wta, corner: ss/27C, stage: pre, measured: 2, issue: 14,
   source: "ties, full form, ideal nominal IBIAS, commit 2a5f5dc"}
- {row: ties_multiple_winners, block: wta, corner: ss/125C, stage: pre, measured: 2, issue: 14,
   source: "ties, full form, ideal nominal IBIAS, commit 2a5f5dc"}
# Post-layout: the LTA's 1-LSB decision at ff/125 C on the extracted (R+C) array; the wiring adds
# ~45 fF to every output and ~0.4 pF to CN (reports/signoff.md). Owned by the post-layout sign-off.
- {row: delay_1lsb, block: lta, corner: ff/125C, stage: post, measured: 1.344e-6, issue: 15,
   source: "make post (step, pex_rc, short form, worst pattern 1lsb_0.5125), commit 2a5f5dc"}
