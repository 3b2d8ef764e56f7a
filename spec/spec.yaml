# Adjudo specification table, as data. Read by adjudo/spec.py (`make check`).
#
# Every row of the brief's table stays, with the brief's figure word for word beside our limit.
# Limits were set at the first milestone from hand analysis (reports/hand-analysis.md) and are now
# FROZEN: tests/test_spec.py fails if a row is removed, a brief figure altered or a limit changed.
#
# kind: max -> PASS when measured <= limit; min -> PASS when measured >= limit.
# count: true -> the row counts things (outputs past threshold): whole numbers only.
# corners: the (corner, temperature C) pairs a form must cover (one list for every form, or a mapping
#          form -> list naming every form); every one must have a measurement, a missing one is MISSING,
#          never a pass. Without it, the form's corners.
# vdd:     the supplies a row's lines must cover (the line is the worst over them; a missing one is
#          MISSING); without it the row holds at `supply`, and a record without `vdd` ran there.
# target:  a design target (issue 14) beside the frozen limit: same unit and kind, at least as strict,
#          with its target_reason. A line inside the limit but past the target is THIN, which fails
#          `make check` like FAIL and goes on the list of unmet figures like one. Targets are pre-layout
#          design targets: post-layout lines are held to the limit alone.
# issue:   the issue that added a row after the first milestone's frozen table (reports/hand-analysis.md).
# blocks:  the blocks each corner must be measured on.
# bench:   the bench that measures it (benches/<bench>*, results in build/results/<bench>.json).
supply: 1.8
# The supplies the chip must decide at besides the nominal (issue 14: +-10 %, "decisions correct ... at 1.62
# and 1.98 V supply at the hottest and coldest corners (reported rows; the brief's table is at 1.8 V)"): the
# `vdd` of the rows lsb_correct_vdd and ties_vdd, which adjudo/benches/core_decide.py reads.
supply_range: &supply_range [1.62, 1.98]
# The shipped default bias trim code (T2 T1 T0 as a 3-bit number, 0..7); read by adjudo/benches/biasdeck.py
# and by every bench that feeds the arrays from the bias block (adjudo/benches/common.py, --code).
trim_code: 4
trim_code_reason: "the middle of the trim span (0.82x..1.2x, design/bias.spice), where the arrays were sized (spec/sizing.yaml) and the bias mirrors are calibrated; the arrays' decision window holds over the whole span (reports/steering.md section 8)"
# Which trim codes each row is guaranteed at (issue 13). A row's bench entry may carry `codes` (a list, or
# one list per form); without it the row holds at the shipped trim_code only. adjudo/spec.py judges a line
# as the worst over its codes (a code without a record is MISSING); a bench runs the codes its rows name
# (adjudo.spec.bench_codes). Records at other codes are reported, not judged.
trim_codes:
  # Decisions (lsb_correct, ties_multiple_winners and t_valid_powerup at the core) are guaranteed at EVERY
  # code: a user may trim, and a trimmed chip must still decide right. The full form checks the two end
  # codes and the shipped one: the bias current is monotonic in the code (R(code) falls strictly with it,
  # reports/bias.md trim table, column `monotonic`), and each way a decision fails moves one way with the
  # bias current (more current: a wider steering window, two winners hot (reports/steering.md section 7);
  # less current: slower, later decisions), so the end codes bound the codes between them. The short form
  # (CI, make check) runs the shipped code. Power and delay are guaranteed at the shipped code only: a
  # higher code buys speed with power by design (reports/core.md tabulates power at every code).
  decisions: &decision_codes {short: [4], full: [0, 4, 7]}
# The post-layout pairing: which extraction each post-layout bench runs on (pex_rc = R+C, pex_c = C only;
# dut: arrays = wta8 + lta8, bias, core = adjudo_core) and at which corners (a form or a corner list).
# make: `make post` -> build/results_post/ (held by `make check`); ci: tests/test_post.py.
# Read by adjudo/benches/postplan.py (`python -m adjudo.benches.postplan BENCH [--ci]` prints the options).
post_layout:
  make:
    step:         {dut: arrays, extraction: pex_rc, form: short, reason: "the full extraction for the timing rows (delay_1lsb); an R+C array deck takes 3-6 min, affordable at three corners"}
    ties:         {dut: arrays, extraction: pex_c, form: short, reason: "16 decks per array and corner: ~20 s each C-only against 3-6 min R+C"}
    startup:      {dut: bias, extraction: pex_rc, form: short, reason: "the full extraction of the reference and its start-up branch; the bias netlist is small"}
    core_startup: {dut: core, extraction: pex_c, form: short, reason: "the R+C core takes more than 15 min a start-up case"}
  ci:
    step:         {dut: arrays, extraction: pex_c, corners: [[tt, 27]], reason: "an R+C deck takes 3-6 min: CI runs the C-only arrays at the typical corner (make post runs R+C)"}
    startup:      {dut: bias, extraction: pex_rc, corners: [[ss, -40]], reason: "the cold slow corner is where a dead start-up shows (the planted layout fault startup_open)"}
    core_startup: {dut: core, extraction: pex_c, corners: [[tt, 27]], reason: "the R+C core is too slow for CI (more than 15 min a case)"}
# short: the CI form. tt/27, the cold slow corner (start-up, slowest bias) and the fast hot one (leakage,
# fastest, the worst core power and 1-LSB delay of every full-form corner: reports/full-form.md). Issue 13 had
# added ss/125 and tt/125, where the PTAT bias of that time gave two WTA winners and too much power; the
# temperature-flat bias of issue 14 decides right and draws less there (full form, reports/steering.md 8.7),
# and their remaining misses are also misses at ff/125 or ss/-40 (the THIN 1-LSB delay, the all-eight-tie
# phase margin), so issue 24 took them back to the full form to bring CI inside 40 minutes on 2 cores: the
# brief asks for typical and at least two extreme corners.
forms:
  short: [[tt, 27], [ss, -40], [ff, 125]]
  full:  [[tt, 27], [tt, -40], [tt, 125], [ss, 27], [ss, -40], [ss, 125], [ff, 27], [ff, -40], [ff, 125],
          [sf, 27], [fs, 27]]
rows:
  - id: input_range_low
    blocks: [wta, lta]
    what: lowest common input level at which the 1-LSB decision is correct (WTA and LTA)
    brief: "Input range 0.5 to 1.3 V"
    limit: 0.5
    unit: V
    kind: max
    condition: 1.8 V, every form corner; seven inputs equal at the level, one 1 LSB above (WTA) / below (LTA)
    bench: step
    reason: confirmed by hand analysis (LVT input devices, the pfet inputs' n-well on VDD)
  - id: input_range_high
    blocks: [wta, lta]
    what: highest common input level at which the 1-LSB decision is correct (WTA and LTA)
    brief: "Input range 0.5 to 1.3 V"
    limit: 1.3
    unit: V
    kind: min
    condition: as input_range_low
    bench: step
    reason: confirmed by hand analysis
  - id: lsb
    blocks: [wta, lta]
    what: LSB of the 6-bit input range (range / 64)
    brief: "6-bit precision gives an LSB of 12.5 mV"
    limit: 0.0125
    unit: V
    kind: max
    condition: definition; the step benches apply exactly this step
    bench: step
    reason: confirmed; (1.3 - 0.5) V / 64 = 12.5 mV
  - id: lsb_correct
    blocks: [wta, lta, core_wta, core_lta]
    what: fraction of 1-LSB step patterns with the correct single winner (loser) and no other output past the logic threshold
    brief: "The correct single winner or loser must appear for a 1-LSB step"
    limit: 1.0
    unit: ""
    kind: min
    condition: every form corner, WTA and LTA fed by the bias block at the shipped code; the arrays (step) at levels near 0.5 V, mid-range and near 1.3 V, one input 1 LSB off seven equal, a runner-up 1 LSB behind the leader with the others far away, an incumbent overtaken by 1 LSB; the core (core_decide) at its pins after power-up, the same families plus ties and random vectors, at every guaranteed trim code
    bench:
      step: [wta, lta]
      core_decide: {blocks: [core_wta, core_lta], codes: *decision_codes}
    reason: confirmed; judged at the core too (issue 13), as the chip drives the arrays
  - id: power_per_cell
    blocks: [core]
    what: supply power of the core (adjudo_core, bias block, both arrays, restoring buffers and latches) divided by its 16 cells
    brief: "Power at most 50 uW per cell"
    limit: 50.0e-6
    unit: W
    kind: max
    condition: every form corner, 1.8 V, PD low, shipped trim code, worst over the core_decide cases (1-LSB, runner-up, incumbent, tied, full-scale, random); the arrays alone are reported (bench power, power_per_cell_array)
    bench: core_decide
    reason: confirmed; the sized cell needs far less (hand analysis), the brief's figure stays the bound. Judged on the core since issue 13 (was each array with an ideal 27 C bias current, which hid the PTAT bias's 1.9x rise to 125 C)
    target: 42.5e-6
    target_reason: "issue 14: at least 15 % under the brief's 50 uW at every full-form corner, driven by the real bias"
  - id: delay_1lsb
    blocks: [wta, lta]
    what: time from a 1-LSB input step to the new winner (loser) output reaching 90 % of its range
    brief: "Delay at a 1-LSB step at most 1 us"
    limit: 1.0e-6
    unit: s
    kind: max
    condition: every form corner, WTA and LTA, worst pattern (one input 1 LSB above seven equal)
    bench: step
    reason: confirmed by hand analysis (slew of the 1-LSB current difference into 0.1 pF)
    target: 0.70e-6
    target_reason: "issue 14: layout adds 30-50 % to every delay (reports/signoff.md); a pre-layout 0.70 us leaves ~30 % for it"
  - id: t_valid_powerup
    blocks: [core, core_wta, core_lta]
    what: time from supply/PD release to a valid decision at the core outputs
    brief: "From power-up, the decision is valid within 5 us"
    limit: 5.0e-6
    unit: s
    kind: max
    condition: every form corner including ss/-40 C, supply ramps 1 ns .. 100 us measured from the end of the ramp (core_startup); every core_decide case decided right, 1 us ramp, at every guaranteed trim code (core_wta, core_lta)
    bench:
      core_startup: [core]
      core_decide: {blocks: [core_wta, core_lta], codes: *decision_codes}
    reason: confirmed by hand analysis (start-up kick plus bias settling plus one decision)
    target: 2.5e-6
    target_reason: "issue 14: power-up to a valid decision within half the brief's 5 us"
  - id: i_off
    blocks: [core]
    what: supply current with PD high (everything off)
    brief: "Off-state current at most 50 nA at tt, 27 C"
    limit: 50.0e-9
    unit: A
    kind: max
    condition: tt, 27 C, 1.8 V (other corners reported, not judged)
    corners: [[tt, 27]]
    bench: offstate
    reason: confirmed; leakage of the off core estimated well below (hand analysis)
  - id: offset_sigma
    blocks: [wta, lta]
    what: Monte Carlo input-referred offset sigma of the decision (WTA and LTA)
    brief: "Monte Carlo input-referred offset sigma at most 4 mV"
    limit: 4.0e-3
    unit: V
    kind: max
    condition: tt_mm, 27 C, fixed seeds; 40 runs in the short form
    corners: [[tt, 27]]
    bench: offset
    reason: confirmed by Pelgrom hand analysis on the sized M1 and mirror areas
  # Rows the issues add (no brief figure of their own; they refine the brief's acceptance list).
  - id: ties_multiple_winners
    blocks: [wta, lta, core_wta, core_lta]
    what: largest number of outputs judged winners (WTA high / LTA low) with 2, 3 or 8 inputs tied at the top (or within 0.25 LSB)
    brief: "A ties bench checks for multiple-winner failure (acceptance list)"
    limit: 1
    unit: ""
    kind: max
    count: true
    condition: every form corner; the arrays (ties) against their restoring buffer's threshold VM, the core (core_decide) at its pins against VDD/2 after power-up, at every guaranteed trim code; criterion in spec/ties.md
    bench:
      ties: [wta, lta]
      core_decide: {blocks: [core_wta, core_lta], codes: *decision_codes}
    reason: an exact tie cannot be decided by a symmetric circuit; the failure the brief names is several winners
  - id: mc_correct_2lsb
    blocks: [wta, lta]
    what: fraction of Monte Carlo runs with the correct single winner (loser) at a 2-LSB step, the worse of two patterns (seven equal inputs and one 2 LSB off; a runner-up 2 LSB behind the leader with the six others far away, issue 14)
    brief: "A 40-run fixed-seed Monte Carlo gives winner correctness at 2 LSB (acceptance list)"
    limit: 1.0
    unit: ""
    kind: min
    condition: tt_mm, 27 C, fixed seeds, 40 in the short form, 200 in the full form (make mc500 runs 500); both patterns near 0.9 V
    corners: [[tt, 27]]
    bench: mc
    reason: 2 LSB = 25 mV is more than 6 sigma of the 4 mV offset limit
  # Rows issue 14 adds (margins the benches did not measure before; no line in the frozen table).
  - id: tie8_phase_margin
    issue: 14
    blocks: [wta, lta]
    what: phase margin of the steering loop with all eight inputs tied at 0.9 V (the loop broken at the eight Ms1 gates together, loopgain bench k = 8)
    brief: "A ties bench checks for multiple-winner failure (acceptance list)"
    limit: 30
    unit: deg
    kind: min
    condition: the short form's corners; in the full form the five corners the short form had until issue 24 (tt/27, ss/-40, ff/125, ss/125, tt/125); 1.8 V, arrays fed by the bias block at the shipped code; the informative loop_phase_margin (worst of k = 2, 3, 8) stays beside it
    corners:
      short: [[tt, 27], [ss, -40], [ff, 125]]
      full: [[tt, 27], [ss, -40], [ff, 125], [ss, 125], [tt, 125]]
    bench: loopgain
    reason: "issue 14: the all-eight tie had 15-21 degrees (ideal bias); >= 30 degrees at every short corner keeps a tied array from ringing while it resolves"
  - id: offset_sigma_ucb95
    issue: 14
    blocks: [wta, lta]
    what: one-sided 95 % upper confidence bound of the offset sigma, sigma * sqrt((n - 1) / chi2_0.05(n - 1)) over the n Monte Carlo samples of the offset bench
    brief: "Monte Carlo input-referred offset sigma at most 4 mV"
    limit: 4.0e-3
    unit: V
    kind: max
    condition: tt_mm, 27 C, fixed seeds; 40 samples in the short form, 200 in the full form (the two-sided 95 % interval in the record's note)
    corners: [[tt, 27]]
    bench: offset
    reason: "issue 14: a 40-run sigma scatters by about +-20 % between seed batches (2.21-2.92 mV for the WTA over five batches); the bound, not the sample sigma, is held to the brief's 4 mV"
    target: 3.4e-3
    target_reason: "issue 14: offset sigma <= 3.4 mV (15 % under 4 mV) on its 95 % upper confidence bound"
  - id: lsb_correct_vdd
    issue: 14
    blocks: [core_wta, core_lta]
    what: fraction of core_decide's decision cases decided right at the pins with the whole core (bias block, arrays, restoring buffers, latches) on a 1.62 V and on a 1.98 V supply; the line is the worst of the two
    brief: "The correct single winner or loser must appear for a 1-LSB step"
    limit: 1.0
    unit: ""
    kind: min
    condition: the form's coldest and hottest corners (short ss/-40, ff/125; full every -40 C and 125 C corner), shipped trim code, the form's core_decide cases, supply ramped to 1.62 / 1.98 V
    vdd: *supply_range
    corners:
      short: [[ss, -40], [ff, 125]]
      full: [[tt, -40], [ss, -40], [ff, -40], [tt, 125], [ss, 125], [ff, 125]]
    bench: core_decide
    reason: "issue 14: decisions correct at 1.62 and 1.98 V supply at the hottest and coldest corners (reported rows; the brief's table is at 1.8 V)"
  - id: ties_vdd
    issue: 14
    blocks: [core_wta, core_lta]
    what: most pins past VDD/2 in a tie case of core_decide with the core on a 1.62 V and on a 1.98 V supply; the line is the worst of the two
    brief: "A ties bench checks for multiple-winner failure (acceptance list)"
    limit: 1
    unit: ""
    kind: max
    count: true
    condition: as lsb_correct_vdd; criterion in spec/ties.md (at the pins against VDD/2)
    vdd: *supply_range
    corners:
      short: [[ss, -40], [ff, 125]]
      full: [[tt, -40], [ss, -40], [ff, -40], [tt, 125], [ss, 125], [ff, 125]]
    bench: core_decide
    reason: "issue 14: at most one output past threshold in every tie pattern, at the supply's +-10 % too"
