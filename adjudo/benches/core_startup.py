"""Core start-up bench (issue 4 item 5): time from power-up to a valid decision at the core's pins.

    python -m adjudo.benches.core_startup [--form short|full] [--corners tt/27 ...]
                                          [--fault startup_open] [--results DIR]

DUT: design/adjudo_core.spice with STB high (latches transparent), trim code 4, inputs at 0.9 V except
IN3 one LSB (12.5 mV) above (the winner) and IN6 one LSB below (the loser). Cases, each a transient from
all nodes at 0 V (`uic`, method=gear; coredeck.py):
  ramp1n / ramp1u / ramp100u: VDD 0 -> 1.8 V in 1 ns / 1 us / 100 us with PD low (the short form runs
  ramp100u at its coldest corner only, FULL_ONLY, and ramp1u not at all: it is core_decide's onelsb_0.9000,
  which the short form runs at every corner, SHORT_ELSEWHERE);
  pdrel: VDD up in 1 us with PD high (following VDD), PD released at 10 us.
t_valid per case: from the end of the ramp (or the PD release) until WOUT3 is high alone and LOUT6
low alone (pins beyond 90 % / 10 % of VDD) and stay so to the end of the run (15 us later). A case
whose decision is not valid at the end (e.g. a dead reference) is recorded as 1 s.

The cases of a corner run one after another in one sequence deck (coredeck.seq_deck, issue 24).

Records (build/results/core_startup.json), block 'core': `t_valid_powerup` per corner = the worst case
(judged against spec/spec.yaml, 5 us), and `t_valid_powerup_case` per case (informative).
Exits 1 when any corner has a case without a valid decision.
"""
from __future__ import annotations

import sys

from ..ngspice import run_many
from ..results import record
from . import biasdeck as B
from . import common as C
from . import coredeck as D

BENCH = "core_startup"
T0 = 10e-9
T_PD = 10e-6
T_AFTER = 15e-6
WIN, LOSE = 2, 5        # 0-based: IN3 highest, IN6 lowest
DEAD = 1.0

CASES = {"ramp1n": (1e-9, None), "ramp1u": (1e-6, None), "ramp100u": (100e-6, None), "pdrel": (1e-6, T_PD)}
# the 100 us ramp is 115 us of core transient: the short form (CI) runs it at its coldest corner only, where
# the bias starts slowest; the full form at every corner. (Measured from the end of the ramp it decides at
# 0.000 us at every full-form corner, reports/bias.md, commit b299853: the core starts during the ramp.)
FULL_ONLY = ("ramp100u",)
# the 1 us ramp with PD low and this bench's inputs is core_decide's case onelsb_0.9000 (the same ramp, PD, STB
# and inputs, judged from the end of the ramp the same way, at every short corner): the short form runs it there
# only (issue 24), the full form here too
SHORT_ELSEWHERE = ("ramp1u",)


def case_run(name: str, dv: float = D.LSB) -> tuple[D.Run, float]:
    """The case as a run of a core deck, and the time its t_valid counts from (ramp end or PD release)."""
    tr, tpd = CASES[name]
    tend = T0 + tr
    ramp = f"0 0 {T0:.4g} 0 {tend:.6g} {D.VDD}"
    if tpd is None:
        pd, tref = "0 0 1 0", tend
    else:
        pd, tref = f"{ramp} {tpd:.6g} {D.VDD} {tpd + 1e-9:.6g} 0", tpd
    return D.Run(ramp, pd, ramp, D.pattern(WIN, LOSE, dv), tref + T_AFTER, 20e-9 if tr < 50e-6 else 50e-9), tref


def case_deck(name: str, fault, dv: float = D.LSB) -> tuple[str, float]:
    """One case in a deck of its own."""
    r, tref = case_run(name, dv)
    text = D.deck(fault, vddpwl=r.vddpwl, pdpwl=r.pdpwl, stbpwl=r.stbpwl, srcs=D.sources(r.before),
                  tstop=r.tstop, tmax=r.tmax, analog=False)
    return text, tref


@C.bench(BENCH)
def run(a) -> tuple[list[dict], bool]:
    corners = C.corners_of(a)
    jobs, meta = [], []
    cases = list(getattr(a, "cases", None) or CASES)
    cold = min(corners, key=lambda x: x[1])
    chosen = bool(getattr(a, "cases", None))
    todo = {(c, t): [n for n in cases
                     if chosen or a.form != "short"
                     or not (n in SHORT_ELSEWHERE or (n in FULL_ONLY and (c, t) != cold))]
            for c, t in corners}
    total = sum(len(v) for v in todo.values())
    for (c, t), names in todo.items():
        # the cases of a corner in sequence decks (coredeck.seq_deck: each from 0 V, the core loaded once;
        # C.seq_chunks), the 100 us ramp (seven times the others' transient) in a deck of its own
        parts = C.seq_chunks([n for n in names if n not in FULL_ONLY], total, getattr(a, "workers", None))
        for part in parts + [[n] for n in names if n in FULL_ONLY]:
            runs = [case_run(n) for n in part]
            jobs.append(dict(deck=D.seq_deck(a.fault, [r for r, _ in runs], analog=False),
                             name=f"{BENCH}_{'_'.join(part)}", corner=c, temp=t))
            meta += [(c, t, n, tref, len(jobs) - 1, k) for k, (n, (_, tref)) in enumerate(zip(part, runs))]
    res = run_many(jobs, label=BENCH, workers=getattr(a, "workers", None))
    recs, per, all_ok = [], {}, True
    for c, t, name, tref, j, k in meta:
        r = res[j]
        w = D.read(r.workdir, analog=False, name=f"waves_{k}.dat")
        tv = D.t_valid(w, WIN, LOSE, tref)
        hi, lo = D.decided(w)
        ok = tv is not None
        val = tv if ok else DEAD
        per.setdefault((c, t), []).append((name, ok, val))
        note = (f"{name}: valid {tv * 1e6:.3f} us after {'PD release' if CASES[name][1] else 'ramp end'}" if ok else
                f"{name}: NO valid decision at the end (WOUT high {[i + 1 for i in hi]}, LOUT low {[i + 1 for i in lo]}); recorded as 1 s")
        recs.append(record("t_valid_powerup_case", val, c, t, block="core", case=name, note=note))
        print(f"  {c}/{t:g}C {name:9s} {'ok ' if ok else 'BAD'} t_valid={val * 1e6:10.3f} us  "
              f"(sim {r.seconds:.0f} s)", file=sys.stderr)
    for (c, t), rows in per.items():
        ok = all(r[1] for r in rows)
        all_ok &= ok
        worst = max(rows, key=lambda r: r[2])
        recs.append(record("t_valid_powerup", worst[2], c, t, block="core",
                           note=f"worst case {worst[0]}; 1-LSB pattern (IN3 +1 LSB, IN6 -1 LSB), code {C.bias_code()}; "
                                + ", ".join(f"{r[0]} {r[2] * 1e6:.2f} us" if r[1] else f"{r[0]} DEAD" for r in rows)))
    C.write_results(BENCH, a, recs, dict(cases={k: list(v) for k, v in CASES.items()}, win=WIN + 1,
                                         lose=LOSE + 1, dv=D.LSB, levels=[D.LO, D.HI]))
    return recs, all_ok


def arg_parser(doc: str):
    ap = C.arg_parser(doc, ideal=False)
    ap.add_argument("--workers", type=int, default=None, help="parallel ngspice processes (default nproc)")
    ap.add_argument("--cases", nargs="+", choices=list(CASES), default=None,
                    help="run only these cases (default all; the CI's post-layout form runs ramp1n pdrel)")
    return ap


def main(argv=None) -> int:
    a = arg_parser(__doc__).parse_args(argv)
    a.blocks = ["core"]
    _, ok = run(a)
    if not ok:
        print("core_startup: no valid decision at some corner/case: FAIL", file=sys.stderr)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
