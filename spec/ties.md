# Ties: the multiple-winner criterion (bench `ties`, row `ties_multiple_winners`)

**Criterion.** With two, three or all eight inputs tied at the top (WTA) or bottom (LTA) of the
input set, exactly equal or spread within 0.25 LSB (3.1 mV), at most ONE output may be past the
logic threshold of the restoring buffer that follows the array. Row `ties_multiple_winners` is the
largest number of outputs past threshold over all tie patterns, per block and corner; limit 1 (max).

**Threshold.** VM of the restoring buffer that follows each array in the core (design/restore.spice):
`restore_w` after the WTA (VM ~1.35 V), `restore_l` after the LTA (VM ~0.62 V). Every deck measures it at
its own corner, temperature and supply with a self-biased copy of the buffer's first stage (input tied to
its output: the node settles exactly at VM; adjudo/benches/common.py generates the copy from
design/restore.spice). WTA: an output above VM is a winner. LTA: an output below VM is a loser. The
thresholds sit between the arrays' two decided levels: a winner (loser) that saturates its steering goes
to the rail, a tied or runner-up output stays at its steering clamp (reports/steering.md, section 3).
(Until this revision the judge was the kit's sky130_fd_sc_hd__inv_1, whose ~0.8 V threshold sat inside
the WTA's clamp range; no kit cell follows the arrays in the core.)

**Reason.** The outputs drive logic. Two outputs past the buffer threshold are latched downstream
as two winners (losers): a wrong answer that no later stage can detect or undo. Zero outputs past
threshold on an exact tie is an honest "no decision" that the latch/readout can flag, and a tie has
no correct winner to lose. Inputs closer than 0.25 LSB are below the 6-bit resolution the brief
asks for, so either of them winning is acceptable - but never both. Zero-winner patterns are
counted in the informative row `ties_zero_winners`.

**Patterns** (adjudo/benches/ties.py). k = 2 and 8 (the full form adds 3) tied inputs at level T, the others 2 LSB
away; exact and 0.25-LSB spread; T = 0.9 V and the range end (WTA 1.3 V, LTA 0.5 V), the full form
adds the other end. Far ties: k = 2, 3 tied at the range end with the others at the other end (the
tied cells then share the whole tail: the hardest case for the steering, added after the pareto search
found the previous cell giving two winners there). Every input starts at the others' level (nobody ahead, a symmetric start); at
100 ns the tied inputs step together to their tie values; judged 4 us later.

**Planted fault.** `--fault ms4_half` (Ms4 halved in every cell: too little steering) must make
this row FAIL; `tests/test_arrays.py` checks it.

**At the core** (issue 13; bench `core_decide`, blocks `core_wta` / `core_lta`). The same criterion is
held at the core's logic pins, fed by the core's own bias block, after power-up: in every case whose
top (WTA) or bottom (LTA) inputs are tied within 0.25 LSB, at most one WOUT may be past VDD/2 (at most
one LOUT below it). The core's tie cases: two and three inputs tied at one end of the range with the
others at the other end (the far tie), all eight tied at mid-range and at both ends, and every case
whose other array sees a tie (the WTA's one-LSB pattern is a seven-way tie for the LTA, and the
runner-up patterns leave six inputs tied at the far end). The pins are rail-to-rail, so VDD/2 is the
threshold any logic reading them applies.
