# Ties: the multiple-winner criterion (bench `ties`, row `ties_multiple_winners`)

**Criterion.** With two, three or all eight inputs tied at the top (WTA) or bottom (LTA) of the
input set, exactly equal or spread within 0.25 LSB (3.1 mV), at most ONE output may be past the
logic threshold of the restoring buffer that follows the array. Row `ties_multiple_winners` is the
largest number of outputs past threshold over all tie patterns, per block and corner; limit 1 (max).

**Threshold.** VM of the kit's `sky130_fd_sc_hd__inv_1` (nfet_01v8 0.65/0.15 um,
pfet_01v8_hvt 1/0.15 um), measured in every deck at its own corner, temperature and supply by a
self-biased copy of the inverter (input tied to output). WTA: an output above VM is a winner. LTA:
an output below VM is a loser. (About 0.80 V at tt/27 C; it moves with the corner, which is why it
is measured rather than taken as VDD/2.)

**Reason.** The outputs drive logic. Two outputs past the buffer threshold are latched downstream
as two winners (losers): a wrong answer that no later stage can detect or undo. Zero outputs past
threshold on an exact tie is an honest "no decision" that the latch/readout can flag, and a tie has
no correct winner to lose. Inputs closer than 0.25 LSB are below the 6-bit resolution the brief
asks for, so either of them winning is acceptable - but never both. Zero-winner patterns are
counted in the informative row `ties_zero_winners`.

**Patterns** (adjudo/benches/ties.py). k = 2, 3, 8 tied inputs at level T, the others 2 LSB
away; exact and 0.25-LSB spread; T = 0.9 V and the range end (WTA 1.3 V, LTA 0.5 V), the full form
adds the other end. Every input starts at the others' level (nobody ahead, a symmetric start); at
100 ns the tied inputs step together to their tie values; judged 4 us later.

**Planted fault.** `--fault ms4_half` (Ms4 halved in every cell: too little steering) must make
this row FAIL; `tests/test_arrays.py` checks it.
