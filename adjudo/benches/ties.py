"""Ties bench of the 8-input WTA and LTA (issue 3): multiple-winner failure.

    python -m adjudo.benches.ties [--form short|full] [--corners ...] [--blocks ...] [--fault ...]
                                  [--results DIR]

Patterns (WTA; the LTA mirrors them, its tied inputs at the bottom): k = 2 and all 8 inputs tied (the
full form adds k = 3) at the top level T, the others 2 LSB below; each exactly equal and spread within 0.25 LSB (the tied
inputs at T, T - 0.25 LSB/(k-1), ..., T - 0.25 LSB). Before the step every input sits at the lower
level (T - 2 LSB; nobody is ahead); at 100 ns the tied inputs rise together to their tie values, so
the array must resolve the tie from a symmetric start. Run 4 us, judged at the end. T: mid-range
0.9 V and the top of the range (WTA 1.3 V, LTA 0.5 V); the full form adds the other end of the range.
Far ties (every form): k = 2, 3 tied at the end of the range (WTA 1.3 V, LTA 0.5 V), exact and 0.25 LSB,
the other inputs at the other end: the tied cells share the whole tail, the hardest case.

Criterion (also in spec/ties.md): no more than ONE output past the restoring buffer's threshold VM
(restore_w after the WTA, restore_l after the LTA; measured in the deck). Reason: the outputs feed logic; two outputs past
the threshold are read downstream as two winners (losers), a wrong answer that no later stage can
undo, whereas no output past threshold on an exact tie is a detectable "no decision" (a tie has no
correct winner, and a real input pair is never exactly equal). Within 0.25 LSB, below the resolution
the brief asks for, either input winning is acceptable, but never two.
Records row `ties_multiple_winners` = the largest number of outputs past threshold over all
patterns, per block and corner (limit 1), plus `ties_zero_winners` (informative: patterns with no
decision).
"""
from __future__ import annotations

import sys

from .. import env
from ..ngspice import run_many
from ..results import record
from . import common as C

BENCH = "ties"
TEMPLATE = env.BENCHES / "ties.sp"
WIN = 4e-6
SPREAD = 0.25 * C.LSB
BELOW = 2 * C.LSB


def patterns(block: str, form: str) -> list[C.Pattern]:
    s = C.polarity(block)
    tops = [0.9, C.VHI if s > 0 else C.VLO]
    if form == "full":
        tops.append(C.VLO + BELOW if s > 0 else C.VHI - BELOW)
    pats = []
    for T in tops:
        low = T - s * BELOW
        for k in ((2, 3, 8) if form == "full" else (2, 8)):
            for spread in (0.0, SPREAD):
                a = [low] * 8
                for j in range(k):
                    a[j] = round(T - s * spread * (j / (k - 1)), 7)
                pats.append(C.Pattern(f"tie{k}_{'exact' if spread == 0 else 'q'}_{T:.3f}", "tie",
                                      [low] * 8, a, info=dict(k=k, spread=spread, top=T)))
    # far ties: the tied inputs at the end of the range, the others at the other end. The tied cells then
    # share the whole tail between them (the largest share a tie can have): the hardest case for the
    # steering window (reports/steering.md); with the others 2 LSB away the share is 2-3x smaller.
    top, far = (C.VHI, C.VLO) if s > 0 else (C.VLO, C.VHI)
    for k in (2, 3):
        for spread in (0.0, SPREAD):
            a = [far] * 8
            for j in range(k):
                a[j] = round(top - s * spread * (j / (k - 1)), 7)
            pats.append(C.Pattern(f"tie{k}_{'exact' if spread == 0 else 'q'}_far", "tie", [far] * 8, a,
                                  info=dict(k=k, spread=spread, top=top, others=far)))
    return pats


@C.bench(BENCH)
def run(a) -> list[dict]:
    jobs, keys = [], []
    total = sum(len(patterns(b, a.form)) for b in a.blocks) * len(C.corners_of(a))
    for block in a.blocks:
        for corner, temp in C.corners_of(a):
            # the patterns of a block and corner in sequence decks (C.seq_deck, C.seq_chunks)
            for pats in C.seq_chunks(patterns(block, a.form), total):
                jobs.append(dict(deck=C.seq_deck(TEMPLATE, block, pats, [C.T_STEP + WIN] * len(pats), a.fault),
                                 name=f"{BENCH}_{block}_{pats[0].name}_n{len(pats)}", corner=corner, temp=temp))
                keys.append((block, corner, temp, pats))
    res = run_many(jobs, label=BENCH)
    meas = {}
    ibias = {}
    for (block, corner, temp, pats), r in zip(keys, res):
        ibias.setdefault((block, corner, temp), C.check_bias(r, [(block, "p0")], f"{BENCH} {block} {corner}/{temp:g}C")["p0"])
        for k, p in enumerate(pats):
            t, o, vm = C.read_waves(r.workdir, 1, f"waves_{k}.dat")
            past = C.judged(block, o[0][:, -1], vm)
            meas.setdefault((block, corner, temp), []).append(
                dict(pattern=p.name, past=[i + 1 for i in past], n=len(past), vm=vm,
                     final=[round(float(v), 4) for v in o[0][:, -1]], **p.info))
    recs = []
    for (block, corner, temp), ms in meas.items():
        worst = max(ms, key=lambda m: m["n"])
        zero = sum(1 for m in ms if m["n"] == 0)
        recs.append(record("ties_multiple_winners", worst["n"], corner, temp, block=block,
                           note=f"most outputs past VM: {worst['pattern']} {worst['past']}"))
        recs.append(record("ties_zero_winners", zero, corner, temp, block=block,
                           note=f"of {len(ms)} patterns, no output past VM (informative)"))
        recs.append(record("ibias", ibias[(block, corner, temp)], corner, temp, block=block,
                           note="current into the array's IBIAS pin at the operating point"))
        for m in ms:
            print(f"  {block} {corner}/{temp:g}C {m['pattern']:<18} past VM: {m['past']}", file=sys.stderr)
    C.write_results(BENCH, a, recs, dict(window=WIN, spread=SPREAD, below=BELOW,
                                         criterion="at most one output past the buffer threshold VM",
                                         detail={f"{b}/{c}/{t:g}": ms for (b, c, t), ms in meas.items()}))
    return recs


def main(argv=None) -> int:
    a = C.arg_parser(__doc__).parse_args(argv)
    run(a)
    return 0


if __name__ == "__main__":
    sys.exit(main())
