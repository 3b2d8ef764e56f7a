"""Core-level 1-LSB step with the real bias (issue 4): winner and loser change together.

    python -m adjudo.benches.core_step [--form short|full] [--corners tt/27 ...] [--results DIR]

DUT: design/adjudo_core.spice, STB high (transparent latches), code 4. A transient from 0 V (`uic`):
VDD ramps in 1 us (PD low), the bias and the decision settle until T_STEP = 12 us with IN1 one LSB
above 0.9 V (winner) and IN8 one LSB below (loser); at T_STEP IN2 steps to 2 LSB above (the new winner,
1 LSB above the old) and IN7 to 2 LSB below (the new loser, 1 LSB below the old) in 1 ns.
Delay: from the step until WOUT2 alone is high and LOUT7 alone low at the pins (90 % / 10 % of VDD)
and stay so; no valid decision at the end = the whole window (10 us) and incorrect.

Records (block 'core', informative): `core_delay_1lsb` (s), `core_lsb_correct` (1/0; the state before
the step must be right too).
"""
from __future__ import annotations

import sys

import numpy as np

from ..ngspice import run_many
from ..results import record
from . import common as C
from . import coredeck as D
from .core_startup import arg_parser

BENCH = "core_step"
T0, TR = 10e-9, 1e-6
T_STEP = 12e-6
WINDOW = 10e-6
OLD, NEW = (0, 7), (1, 6)     # (winner, loser), 0-based


def deck(fault) -> str:
    before = D.pattern(*OLD)
    after = list(before)
    after[NEW[0]] = D.VIN + 2 * D.LSB
    after[NEW[1]] = D.VIN - 2 * D.LSB
    ramp = f"0 0 {T0:.4g} 0 {T0 + TR:.6g} {D.VDD}"
    return D.deck(fault, vddpwl=ramp, pdpwl="0 0 1 0", stbpwl=ramp, srcs=D.sources(before, after, T_STEP),
                  tstop=T_STEP + WINDOW, tmax=10e-9)


@C.bench(BENCH)
def run(a) -> list[dict]:
    corners = C.corners_of(a)
    text = deck(a.fault)
    res = run_many([dict(deck=text, name=BENCH, corner=c, temp=t) for c, t in corners], label=BENCH,
                   workers=getattr(a, "workers", None))
    recs = []
    for (c, t), r in zip(corners, res):
        w = D.read(r.workdir)
        i0 = int(np.searchsorted(w["t"], T_STEP)) - 1
        pre_ok = bool(D.valid_mask(w, *OLD)[i0])
        tv = D.t_valid(w, *NEW, T_STEP)
        ok = pre_ok and tv is not None
        delay = tv if tv is not None else WINDOW
        hi, lo = D.decided(w)
        note = (f"IN1/IN8 -> IN2/IN7 (1 LSB); before the step {'right' if pre_ok else 'WRONG'}; "
                f"after: WOUT high {[i + 1 for i in hi]}, LOUT low {[i + 1 for i in lo]}")
        recs.append(record("core_delay_1lsb", delay, c, t, block="core", note=note))
        recs.append(record("core_lsb_correct", 1.0 if ok else 0.0, c, t, block="core", note=note))
        print(f"  {c}/{t:g}C {'ok ' if ok else 'BAD'} delay={delay * 1e9:8.1f} ns ({note})", file=sys.stderr)
    C.write_results(BENCH, a, recs, dict(t_step=T_STEP, old=[x + 1 for x in OLD], new=[x + 1 for x in NEW],
                                         lsb=D.LSB))
    return recs


def main(argv=None) -> int:
    a = arg_parser(__doc__).parse_args(argv)
    a.blocks = ["core"]
    run(a)
    return 0


if __name__ == "__main__":
    sys.exit(main())
