"""Pareto front of cell power against 1-LSB decision delay (issue 6): NSGA-II over the sizing knobs.

    python -m adjudo.pareto [--block wta|lta] [--pop N --gen G --seed S] [--corners tt/27 ff/125]
                            [--levels 0.5 1.2875] [--tiny] [--root DIR] [--reports DIR]

Why pymoo NSGA-II rather than Optuna: two objectives (power, delay) and two constraints, four
real-valued knobs with box bounds, and an evaluation that is a batch of ngspice decks. NSGA-II is
population based: a whole generation is asked for at once and simulated in one parallel `run_many`
batch (ask/tell), its constraint handling (feasibility first, then crowding) is built in, and with
few objectives its crowding distance spreads the front well. Optuna's multi-objective samplers
(its own NSGA-II or TPE/MOTPE) are trial-at-a-time by design and add a study database we do not need.

Design variables (bounds around the shipped point of spec/sizing.yaml; one array per search, --block):
    design.gbw_<block>            100 .. 480 MHz   (sets I_D1 = 2 pi GBW C_L / (gm/ID)_1, the per-cell current)
    gmid.m1                        18 .. 28 /V (WTA nfet_01v8_lvt), 14 .. 24 /V (LTA pfet_01v8_lvt)
    ratios.<block>.steer          2.8 .. 5.5       (fractions of the tracked tail, reports/steering.md)
    ratios.<block>.alpha         0.20 .. 0.80
    steering.<block>.cc             5 .. 12 um     (side of the compensation cap on every output)
    steering.<block>.b           0.02 .. 0.30      (mirror bias M9, tail units)
    steering.<block>.mr         rdeg 0.5 .. 3 (WTA), 0.5 .. 6 (LTA): the Ms1 degeneration's resistance scale
Each candidate: a copy of spec/sizing.yaml with the knobs set is written to build/pareto/<hash>/,
sized there (adjudo/sizing.run -> sizes.spice, sizing.md), and simulated with the step bench's
1-LSB pattern (seven inputs equal at a level, one 1 LSB above for the WTA / below for the LTA; old
winner IN1, new winner IN2; adjudo/benches/step.py) at each level and each corner (default tt/27,
ss/-40 -- where the tail starves at 0.5 V input -- and ff/125), plus the loop gain with all eight inputs
tied (ss/-40) and two exact ties (near and far, ss/-40) for the constraints below; the decks include
the candidate's sizes.spice through benches/common.netlist(sizes=...).
After the search (unless --no-trim): the shipped sizing at the eight bias trim codes (IBIAS scaled by
each code's measured output ratio), the default code picked by a written rule, and that code confirmed
with the full step and ties benches (short form), side by side with the search's figures.
Objectives (minimised):
    power  per-cell supply power measured in the step decks (average supply current over the window,
           IBIAS included, worst corner) / 8 x VDD;
    delay  the worst 1-LSB delay over the evaluated levels and corners (the step bench's definition;
           a wrong decision counts the whole 6 us window).
Constraints (feasible when <= 0):
    every evaluated pattern decided correctly (exactly the new winner past the buffer threshold);
    offset sigma between two cells from device areas and the measured A_VT (adjudo/hand.offset) <= 4 mV;
    worst 1-LSB delay <= 3 us (half the window: a crossing near the window's end is no settled decision);
    the steering loop stable with margin: phase margin >= 10 deg with all eight inputs tied at 0.9 V at
    ss/-40 C (the loopgain bench's deck; the worst state and corner of the shipped cells, steering.md).
A candidate whose sizing fails, or whose offset estimate is already over the limit, is infeasible
without simulation; a candidate whose simulation fails is infeasible with the error recorded.
Evaluations are cached by their parameter hash in <root>/cache.json (the hash covers the knobs, the
corners, the levels, spec/sizing.yaml and the cell netlists): a re-run resumes, simulating only what
is new. Outputs: reports/pareto.md and reports/pareto.png.
"""
from __future__ import annotations

import argparse
import hashlib
import json
import math
import re
import os
import sys
import time
from pathlib import Path

import numpy as np
import yaml

from . import env, hand, sizing
from .benches import common as C
from .benches import step
from .ngspice import SimError, run_many
from .spec import load_spec

VERSION = 8
BLOCK = "wta"           # the array under search (set by search()/main(); --block)
M1_MODEL = {"wta": "nfet_01v8_lvt", "lta": "pfet_01v8_lvt"}
KNOB_SETS = {  # name, lower, upper, rounding step (the cache grid)
    "wta": [("gbw", 100e6, 480e6, 1e6), ("gmid_m1", 18.0, 28.0, 0.1), ("steer", 2.8, 5.5, 0.01),
            ("alpha", 0.20, 0.80, 0.005), ("cc", 5.0, 12.0, 0.5), ("b", 0.02, 0.30, 0.01),
            ("rdeg", 0.5, 3.0, 0.05)],
    "lta": [("gbw", 100e6, 480e6, 1e6), ("gmid_m1", 14.0, 24.0, 0.1), ("steer", 2.8, 5.5, 0.01),
            ("alpha", 0.20, 0.80, 0.005), ("cc", 5.0, 12.0, 0.5), ("b", 0.01, 0.30, 0.01),
            ("rdeg", 0.5, 6.0, 0.05)],
}
# Ms1 degeneration MR (a MOS in triode) as a resistance scale rdeg: WTA nfet W 0.42 um, L = 1.3 um x rdeg;
# LTA pfet L 0.5 um, W = 4 um / rdeg (minimum 0.42)
def mr_of(rdeg: float) -> list[float]:
    if BLOCK == "wta":
        return [0.42, round(1.3 * rdeg, 3)]
    return [max(0.42, round(4.0 / rdeg, 3)), 0.5]


def rdeg_of(mr) -> float:
    w, l = (float(v) for v in mr)
    return l / 1.3 if BLOCK == "wta" else 4.0 / w
KNOBS = KNOB_SETS["wta"]
PM_MIN = 10.0           # deg, all eight tied at 0.9 V, ss/-40 C
PM_CORNER = ("ss", -40.0)
TIE_CORNER = ("ss", -40.0)   # the largest share of a tied pair when the others are 2 LSB away (cold)
TIE_MARGIN = 0.05       # V: tied outputs at least this far from the buffer threshold VM


def set_block(block: str) -> None:
    global BLOCK, KNOBS
    if block not in KNOB_SETS:
        raise ValueError(f"block {block!r} (wta | lta)")
    BLOCK, KNOBS = block, KNOB_SETS[block]
LIMITS = {r["id"]: float(r["limit"]) for r in load_spec()["rows"]}   # spec/spec.yaml: row id -> limit
OFFSET_LIMIT = LIMITS["offset_sigma"]
# A decision must settle well inside the 6 us window: a 90 % crossing just before the window's end is a
# marginal, possibly unfinished decision. The spec's 1 us limit is drawn on the plot, not imposed, so the
# front shows the whole trade-off.
DELAY_MAX = 3e-6
CORNERS = C.form_corners("short")   # spec/spec.yaml forms.short (the hot corners since issue 13)
LEVELS = [C.VLO, round(C.VHI - C.LSB, 6)]   # the 1-LSB pattern at both ends of the input range
ROOT = env.BUILD / "pareto"


def rounded(x, clamp: bool = False) -> list[float]:
    """Knobs on the cache grid; `clamp` also holds them in the search bounds (extra candidates such
    as a deliberately failing one may lie outside)."""
    out = []
    for (name, lo, hi, q), v in zip(KNOBS, x):
        v = min(max(float(v), lo), hi) if clamp else float(v)
        out.append(round(round(v / q) * q, 10))
    return out


def _fingerprint() -> str:
    """What a candidate's result depends on besides its knobs: the sizing inputs with this block's
    knobs blanked (a new shipped point does not invalidate the cache) and the block's netlists."""
    d = candidate_dict([lo for _, lo, _, _ in KNOBS])
    h = hashlib.sha1(json.dumps(d, sort_keys=True).encode())
    for b in (f"{BLOCK}_cell.spice", f"{BLOCK}8.spice", "restore.spice"):
        h.update((env.DESIGN / b).read_bytes())
    return h.hexdigest()[:12]


def key_of(x, corners, levels) -> str:
    blob = json.dumps(dict(v=VERSION, block=BLOCK, x=rounded(x), corners=[[c, float(t)] for c, t in corners],
                           levels=[float(l) for l in levels], base=_fingerprint()), sort_keys=True)
    return hashlib.sha1(blob.encode()).hexdigest()[:16]


def candidate_dict(x) -> dict:
    """spec/sizing.yaml's data with the knobs set (the shipped file is never touched)."""
    d = yaml.safe_load((env.SPEC / "sizing.yaml").read_text())
    gbw, g1, steer, alpha, cc, b, rdeg = rounded(x)
    d["design"][f"gbw_{BLOCK}"] = gbw
    d["gmid"]["m1"][M1_MODEL[BLOCK]] = g1
    d["ratios"][BLOCK]["steer"] = steer
    d["ratios"][BLOCK]["alpha"] = alpha
    d["steering"][BLOCK]["cc"] = cc
    d["steering"][BLOCK]["b"] = b
    d["steering"][BLOCK]["mr"] = mr_of(rdeg)
    return d


def candidate_yaml(x, path: Path) -> None:
    path.write_text("# candidate of adjudo/pareto.py (copy of spec/sizing.yaml with the knobs set)\n"
                    + yaml.safe_dump(candidate_dict(x), sort_keys=False))


def patterns(levels) -> list[C.Pattern]:
    """The step bench's hardest 1-LSB pattern at each level: seven inputs equal at L, the odd one 1 LSB
    above (WTA) / below (LTA) moving from IN1 to IN2; L is the level of the seven (kept in the range)."""
    s = C.polarity(BLOCK) * C.LSB
    pats = []
    for L in levels:
        L = round(min(max(L, C.VLO - min(s, 0)), C.VHI - max(s, 0)), 6)
        b, a = [L] * 8, [L] * 8
        b[0] = a[1] = round(L + s, 6)
        pats.append(C.Pattern(f"1lsb_{L:.4f}", "1lsb", b, a, new=1, old=0,
                              info=dict(level=L, lo=min(L, L + s), hi=max(L, L + s))))
    return pats


def step_deck(pats, sizes: Path) -> str:
    """The step bench's deck for the candidate's sizes, plus the average supply current of every array
    instance over the window (power)."""
    deck = C.tran_deck(step.TEMPLATE, BLOCK, pats, C.T_STEP + step.WIN_1LSB, None, sizes=sizes)
    meas = "\n".join(f"meas tran ivdd{j} avg i(VDD_p{j}) from={C.T_STEP:.4g} to={C.T_STEP + step.WIN_1LSB:.4g}\n"
                      f'echo "@@ ivdd $&ivdd{j}"' for j in range(len(pats)))
    return deck.replace('echo "@@ done 1"', meas + '\necho "@@ done 1"')


def tie_patterns() -> list[C.Pattern]:
    """Two exact ties that a candidate must resolve without two outputs past VM: two inputs at 0.9 V with
    the others 2 LSB away (the ties bench's), and two at the end of the range with the other six at the
    other end (a tied pair's largest share of the tail: the hardest case for the steering window)."""
    s = C.polarity(BLOCK)
    top, far = (C.VHI, C.VLO) if s > 0 else (C.VLO, C.VHI)
    near = [0.9, 0.9] + [round(0.9 - s * 2 * C.LSB, 6)] * 6
    wide = [top, top] + [far] * 6
    start = [round(0.9 - s * 2 * C.LSB, 6)] * 8
    return [C.Pattern("tie2_near", "tie", start, near), C.Pattern("tie2_far", "tie", [far] * 8, wide)]


def tie_deck(sizes: Path) -> str:
    from .benches import ties
    return C.tran_deck(ties.TEMPLATE, BLOCK, tie_patterns(), C.T_STEP + ties.WIN, None, sizes=sizes)


def loop_deck(sizes: Path) -> str:
    from .benches import loopgain
    old = os.environ.get("ADJUDO_SIZES")
    os.environ["ADJUDO_SIZES"] = str(sizes)
    try:
        return loopgain.deck(BLOCK, 8)
    finally:
        if old is None:
            os.environ.pop("ADJUDO_SIZES", None)
        else:
            os.environ["ADJUDO_SIZES"] = old


def prepare(x, corners, levels, root: Path) -> tuple[dict, list[dict]]:
    """Size one candidate; return its partial record and the decks it still needs (none if it failed)."""
    k = key_of(x, corners, levels)
    d = root / k
    d.mkdir(parents=True, exist_ok=True)
    xr = rounded(x)
    rec = dict(key=k, x=dict(zip([n for n, *_ in KNOBS], xr)), dir=str(d))
    try:
        candidate_yaml(xr, d / "sizing.yaml")
        r = sizing.run(inputs=d / "sizing.yaml", out_params=d / "sizes.spice", out_report=d / "sizing.md")
    except (sizing.SizingError, ValueError, RuntimeError) as e:
        rec.update(status="sizing failed", error=str(e)[:300])
        return rec, []
    p = next(q for q in hand.power(r) if q["array"] == BLOCK)
    o = next(q for q in hand.offset(r, r["inputs"]["avt_mv_um"]) if q["array"] == BLOCK)
    rec.update(power_est=p["p_cell"], i_cell=p["i_cell"], id1=r["notes"]["id1_" + BLOCK],
               offset_sigma=o["sigma"], block=BLOCK)
    if o["sigma"] > OFFSET_LIMIT:
        rec.update(status="offset over limit (not simulated)")
        return rec, []
    return rec, sim_jobs(k, d, corners, levels)


def sim_jobs(k: str, d: Path, corners, levels) -> list[dict]:
    """The decks of one candidate whose sizes are d/sizes.spice: the 1-LSB step at every corner (both
    levels in one deck), the loop gain with all eight tied, the two exact ties."""
    pats = patterns(levels)
    jobs = [dict(deck=step_deck(pats, d / "sizes.spice"),
                 name=f"pareto_{k}", corner=c, temp=float(t), workdir=d / f"run_{c}_{t:g}", keep=True)
            for c, t in corners]
    jobs.append(dict(deck=loop_deck(d / "sizes.spice"), name=f"pareto_loop_{k}", corner=PM_CORNER[0],
                     temp=PM_CORNER[1], workdir=d / "run_loop", keep=True))
    jobs.append(dict(deck=tie_deck(d / "sizes.spice"), name=f"pareto_ties_{k}", corner=TIE_CORNER[0],
                     temp=TIE_CORNER[1], workdir=d / "run_ties", keep=True))
    return jobs


def finish(rec: dict, jobs: list[dict], res: list, levels) -> dict:
    from .benches import loopgain
    pats = patterns(levels)
    per = {}
    for j, r in zip(jobs, res):
        if j["name"].startswith("pareto_ties_"):
            if isinstance(r, Exception):
                rec.update(tie_past=8, tie_margin=-1.0, tie_error=str(r)[:300])
                continue
            tp = tie_patterns()
            t, o, vm = C.read_waves(r.workdir, len(tp))
            sgn = C.polarity(BLOCK)
            past = [len(C.judged(BLOCK, o[i][:, -1], vm)) for i in range(len(tp))]
            rec["tie_past"] = max(past)
            # the second output in decision order (2nd highest for the WTA, 2nd lowest for the LTA) must
            # stay on the "no decision" side of VM by TIE_MARGIN, decided or not
            seconds = [sorted(o[i][:, -1], key=lambda v: -sgn * v)[1] for i in range(len(tp))]
            rec["tie_margin"] = float(min(sgn * (vm - v) for v in seconds))
            continue
        if j["name"].startswith("pareto_loop_"):
            if isinstance(r, Exception):
                rec.update(pm=-180.0, pm_error=str(r)[:300])
            else:
                try:
                    m = loopgain.margin(r.workdir)
                    if m is None:
                        rec.update(pm=-180.0, pm_error="loop not closed: the tied outputs left their clamp")
                    else:
                        rec["pm"] = m["pm"]
                except SimError as e:
                    rec.update(pm=-180.0, pm_error=str(e)[:300])
            continue
        tag = f"{j['corner']}/{j['temp']:g}"
        if isinstance(r, Exception):
            rec.update(status="simulation failed", error=str(r)[:300])
            per[tag] = dict(correct=0.0, delay=step.WIN_1LSB, patterns=[])
            continue
        t, o, vm = C.read_waves(r.workdir, len(pats))
        ms = [step.measure(BLOCK, p, t, o[i], vm) for i, p in enumerate(pats)]
        ivdd = np.atleast_1d(r["ivdd"])
        per[tag] = dict(correct=sum(m["correct"] for m in ms) / len(ms), delay=max(m["delay"] for m in ms),
                        vm=vm, seconds=r.seconds, power=float(np.max(np.abs(ivdd))) * C.VDD / 8,
                        patterns=[dict(pattern=m["pattern"], correct=bool(m["correct"]), past=m["past"],
                                       delay=m["delay"], margin=m["margin"]) for m in ms])
    rec["corners"] = per
    rec["lsb_correct"] = min(v["correct"] for v in per.values())
    rec["delay"] = max(v["delay"] for v in per.values())
    rec["power"] = max(v.get("power", rec["power_est"]) for v in per.values())
    rec.setdefault("status", "wrong decision" if rec["lsb_correct"] < 1 else
                   ("too slow (> 3 us)" if rec["delay"] > DELAY_MAX else
                    (f"loop phase margin {rec.get('pm', -180):.0f} deg < {PM_MIN:g}" if rec.get("pm", -180) < PM_MIN
                     else (f"tie: {rec.get('tie_past')} outputs past VM" if rec.get("tie_past", 8) > 1 else
                           (f"tie margin {rec.get('tie_margin', -1) * 1e3:.0f} mV < {TIE_MARGIN * 1e3:g}"
                            if rec.get("tie_margin", -1) < TIE_MARGIN else "ok")))))
    return rec


def objectives(rec: dict) -> tuple[list[float], list[float]]:
    """F (power W, delay s) and G (<= 0 feasible) of a cached record."""
    power = rec.get("power", 1e-3)
    delay = rec.get("delay", step.WIN_1LSB)
    g1 = 1.0 - rec.get("lsb_correct", 0.0)
    g2 = (rec.get("offset_sigma", 1.0) - OFFSET_LIMIT) / OFFSET_LIMIT
    g3 = (delay - DELAY_MAX) / DELAY_MAX
    g4 = (PM_MIN - rec.get("pm", -180.0)) / 90.0
    g5 = (max(rec.get("tie_past", 8) - 1, 0) + max(TIE_MARGIN - rec.get("tie_margin", -1.0), 0.0) / 0.5)
    return [power, delay], [g1, g2, g3, g4, g5]


def feasible(rec: dict) -> bool:
    return all(g <= 0 for g in objectives(rec)[1])


def load_cache(root: Path) -> dict:
    f = root / "cache.json"
    return json.loads(f.read_text()) if f.is_file() else {}


def save_cache(root: Path, cache: dict) -> None:
    f = root / "cache.json"
    tmp = f.with_suffix(".tmp")
    tmp.write_text(json.dumps(cache, indent=1, sort_keys=True))
    tmp.replace(f)


class Evaluator:
    """Evaluates batches of candidates through the cache; counts the simulations it really ran."""

    def __init__(self, corners, levels, root: Path, workers: int | None = None):
        self.corners, self.levels, self.root, self.workers = corners, levels, Path(root), workers
        self.root.mkdir(parents=True, exist_ok=True)
        self.cache = load_cache(self.root)
        self.new_evals = self.cached_hits = self.sims = 0
        self.sim_seconds = 0.0

    def evaluate(self, X) -> list[dict]:
        out: list = [None] * len(X)
        todo, jobs, owner = {}, [], []
        t0 = time.time()
        for i, x in enumerate(X):
            k = key_of(x, self.corners, self.levels)
            if k in self.cache:
                out[i] = self.cache[k]
                self.cached_hits += 1
                continue
            if k in todo:                      # duplicate inside one batch
                todo[k][1].append(i)
                continue
            rec, js = prepare(x, self.corners, self.levels, self.root)
            todo[k] = (rec, [i], js)
            for j in js:
                jobs.append(j)
                owner.append(k)
        res = run_many(jobs, label="pareto", workers=self.workers, return_errors=True) if jobs else []
        self.sims += len(jobs)
        for k, (rec, idx, js) in todo.items():
            mine = [r for r, o in zip(res, owner) if o == k]
            if js:
                rec = finish(rec, js, mine, self.levels)
            rec["eval_seconds"] = time.time() - t0
            self.cache[k] = rec
            for i in idx:
                out[i] = rec
            self.new_evals += 1
        self.sim_seconds += time.time() - t0
        save_cache(self.root, self.cache)
        return out


def front(recs: list[dict], corner: str | None = None) -> list[dict]:
    """Non-dominated feasible records (power, delay); `corner` 'tt/27' uses that corner's delay."""
    def pt(r):
        return (r["power"], r["corners"][corner]["delay"] if corner else r["delay"])
    ok = {r["key"]: r for r in recs if feasible(r) and (corner is None or corner in r.get("corners", {}))}
    rs = list(ok.values())
    nd = [r for r in rs if not any(pt(q)[0] <= pt(r)[0] and pt(q)[1] <= pt(r)[1] and pt(q) != pt(r) for q in rs)]
    return sorted(nd, key=pt)


def knee(fr: list[dict], corner: str | None = None) -> dict | None:
    """The front point closest to the ideal point after normalising both objectives to [0, 1]."""
    if not fr:
        return None
    P = np.array([(r["power"], r["corners"][corner]["delay"] if corner else r["delay"]) for r in fr])
    span = np.where(np.ptp(P, axis=0) > 0, np.ptp(P, axis=0), 1.0)
    Z = (P - P.min(axis=0)) / span
    return fr[int(np.argmin(np.hypot(Z[:, 0], Z[:, 1])))]


def search(pop: int, gen: int, seed: int, corners, levels, root: Path, workers: int | None = None,
           extra: list | None = None, block: str | None = None) -> dict:
    if block:
        set_block(block)
    from pymoo.algorithms.moo.nsga2 import NSGA2
    from pymoo.core.evaluator import Evaluator as PEval
    from pymoo.core.problem import Problem
    from pymoo.problems.static import StaticProblem

    xl = np.array([k[1] for k in KNOBS])
    xu = np.array([k[2] for k in KNOBS])
    problem = Problem(n_var=len(KNOBS), n_obj=2, n_ieq_constr=5, xl=xl, xu=xu)
    algo = NSGA2(pop_size=pop, eliminate_duplicates=True)
    algo.setup(problem, termination=("n_gen", gen), seed=seed, verbose=False)
    ev = Evaluator(corners, levels, root, workers)
    total = pop * gen
    t0 = time.time()
    seen: dict = {}
    while algo.has_next():
        P = algo.ask()
        X = np.array([rounded(x, clamp=True) for x in P.get("X")])
        P.set("X", X)
        recs = ev.evaluate(X)
        for r in recs:
            seen[r["key"]] = r
        FG = [objectives(r) for r in recs]
        PEval().eval(StaticProblem(problem, F=np.array([f for f, _ in FG]), G=np.array([g for _, g in FG])), P)
        algo.tell(infills=P)
        done = min(len(seen), total)
        mins = (time.time() - t0) / 60
        print(f"pareto: generation {algo.n_gen - 1}/{gen}: evaluations {done}/{total} "
              f"({ev.new_evals} new, {ev.cached_hits} from cache, {ev.sims} simulations), "
              f"front {len(front(list(seen.values())))} points, " +
              (f"{ev.new_evals / mins:.1f} new evaluations/min" if mins > 0 and ev.new_evals else "all from cache"),
              file=sys.stderr, flush=True)
    if extra:
        for r in ev.evaluate(np.array([rounded(x) for x in extra])):
            seen[r["key"]] = r
    mins = (time.time() - t0) / 60
    return dict(records=list(seen.values()), new_evals=ev.new_evals, cached=ev.cached_hits, sims=ev.sims,
                minutes=mins, evals_per_min=(ev.new_evals / mins if ev.new_evals and mins > 0 else None),
                pop=pop, gen=gen, seed=seed, corners=corners, levels=levels)


def trim_ratios(block: str, corner: str = "tt", temp: float = 27.0) -> dict[int, float]:
    """Output current of the bias block at each trim code relative to the nominal code 4, for the array's
    own output (IBW for the WTA, IBL for the LTA), from the trim bench's results (build/results/trim.json)."""
    from . import results
    doc = results.load_all().get("trim")
    if not doc:
        raise SimError("no trim bench results in build/results/trim.json (run `python -m adjudo.benches.trim`)")
    key = "ibw" if block == "wta" else "ibl"
    cur = {int(r["code"]): float(r[key]) for r in doc["records"]
           if r["row"] == "trim_iref" and r["corner"] == corner and float(r["temp"]) == temp}
    if sorted(cur) != list(range(8)):
        raise SimError(f"trim.json: codes {sorted(cur)} at {corner}/{temp:g} C (need 0..7)")
    return {c: cur[c] / cur[4] for c in range(8)}


def trim_points(corners, levels, root: Path, workers: int | None = None) -> list[dict]:
    """The shipped sizing at the eight bias trim codes: the array's IBIAS scaled by the code's measured
    output ratio (sizes unchanged), evaluated like a candidate (cached)."""
    shipped = env.DESIGN / "sizes.spice"
    base = shipped.read_text()
    r = sizing.run(out_params=root / "shipped_sizes.spice", out_report=root / "shipped_sizing.md")
    o = next(q for q in hand.offset(r, r["inputs"]["avt_mv_um"]) if q["array"] == BLOCK)
    cache = load_cache(root)
    out, jobs, owner = [], [], []
    for code, ratio in trim_ratios(BLOCK).items():
        m = re.search(rf"\b{BLOCK}_ibias = ([0-9.e+-]+)", base)
        if not m:
            raise SimError(f"{shipped}: no {BLOCK}_ibias")
        text = base.replace(m.group(0), f"{BLOCK}_ibias = {float(m.group(1)) * ratio:.6e}")
        k = hashlib.sha1(json.dumps(dict(v=VERSION, block=BLOCK, trim=code, sizes=text, base=_fingerprint(),
                                         corners=[[c, float(t)] for c, t in corners], levels=list(levels)),
                                    sort_keys=True).encode()).hexdigest()[:16]
        rec = dict(key=k, trim_code=code, ibias_ratio=ratio, x=dict(zip([n for n, *_ in KNOBS], shipped_x())),
                   id1=r["notes"]["id1_" + BLOCK] * ratio, offset_sigma=o["sigma"], block=BLOCK,
                   power_est=next(q for q in hand.power(r) if q["array"] == BLOCK)["p_cell"] * ratio)
        if k in cache:
            out.append(cache[k])
            continue
        d = root / "trim" / f"code_{code}_{k}"
        d.mkdir(parents=True, exist_ok=True)
        (d / "sizes.spice").write_text(f"* shipped sizes, {BLOCK}_ibias x {ratio:.4f} (trim code {code})\n" + text)
        js = sim_jobs(k, d, corners, levels)
        jobs += js
        owner += [len(out)] * len(js)
        out.append((rec, js))
    res = run_many(jobs, label="pareto trim", workers=workers, return_errors=True) if jobs else []
    for i, item in enumerate(out):
        if isinstance(item, tuple):
            rec, js = item
            rec = finish(rec, js, [q for q, w in zip(res, owner) if w == i], levels)
            cache[rec["key"]] = rec
            out[i] = rec
    save_cache(root, cache)
    return sorted(out, key=lambda q: q["trim_code"])


def pick_code(trims: list[dict], delay_target: float) -> dict | None:
    """The shipped default code: the lowest-power feasible code whose worst 1-LSB delay is within the
    target (the spec's 1 us less the margin the post-layout slow-down needs); when no code reaches it,
    the fastest feasible code inside the power limit (marked with pick_reason)."""
    ok = [q for q in trims if feasible(q) and q["delay"] <= delay_target]
    if ok:
        q = min(ok, key=lambda q: q["power"])
        q["pick_reason"] = "target"
        return q
    ok = [q for q in trims if feasible(q) and q["power"] <= POWER_LIMIT]
    if not ok:
        return None
    q = min(ok, key=lambda q: q["delay"])
    q["pick_reason"] = "fastest"
    return q


def confirm(trim: dict, root: Path) -> dict:
    """Re-measure a picked trim point with the full step and ties benches (short form: tt/27, ss/-40,
    ff/125, every level) on its sizes file, into <root>/confirm_code<k>/; returns the worst figures."""
    from . import results
    from .benches import ties
    d = Path(root) / f"confirm_code{trim['trim_code']}"
    cands = sorted(Path(root).glob(f"trim/code_{trim['trim_code']}_{trim['key']}/sizes.spice"))
    if not cands:
        raise SimError(f"no sizes file for trim code {trim['trim_code']} under {root}/trim")
    old = os.environ.get("ADJUDO_SIZES")
    os.environ["ADJUDO_SIZES"] = str(cands[0])
    try:
        step.main(["--form", "short", "--blocks", BLOCK, "--results", str(d), "--no-plots"])
        ties.main(["--form", "short", "--blocks", BLOCK, "--results", str(d)])
    finally:
        if old is None:
            os.environ.pop("ADJUDO_SIZES", None)
        else:
            os.environ["ADJUDO_SIZES"] = old
    res = results.load_all(d)
    out = {}
    for doc in res.values():
        for r in doc["records"]:
            if r.get("block") == BLOCK and r["row"] in ("delay_1lsb", "lsb_correct", "ties_multiple_winners"):
                out.setdefault(r["row"], {})[f"{r['corner']}/{float(r['temp']):g}"] = r["value"]
    return out


def shipped_x() -> list[float]:
    d = yaml.safe_load((env.SPEC / "sizing.yaml").read_text())
    return [sizing.design_gbw(d, BLOCK), float(d["gmid"]["m1"][M1_MODEL[BLOCK]]),
            float(d["ratios"][BLOCK]["steer"]), float(d["ratios"][BLOCK]["alpha"]),
            float(d["steering"][BLOCK]["cc"]), float(d["steering"][BLOCK]["b"]),
            rdeg_of(d["steering"][BLOCK]["mr"])]


FIG6 = ("The paper's Fig. 6 (3 um SOI, for comparison only, not a target): the consumption of the "
        "classifier falls as its response time grows -- a monotone trade-off in which a slower decision "
        "is bought with less bias current. Our front should show the same trend: less I_D1 (lower GBW, "
        "higher gm/ID) gives less power per cell and a longer 1-LSB delay.")


# measured post-layout (R+C) / design worst 1-LSB delay per corner (make post against make arrays,
# reports/signoff.md): WTA (Pareto point) 1.47 tt/27, 1.81 ss/-40 (0.5 V), 1.27 ff/125; LTA 1.43, 1.45, 1.96
POST_SLOWDOWN_BY_BLOCK = {"wta": 1.81, "lta": 1.96}
POWER_LIMIT = LIMITS["power_per_cell"]     # W per cell, the frozen spec row
DELAY_LIMIT = LIMITS["delay_1lsb"]


def delay_target() -> float:
    """The design-level delay that leaves room for the block's measured post-layout slow-down."""
    return DELAY_LIMIT / POST_SLOWDOWN_BY_BLOCK[BLOCK]


def plot(out: dict, png: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    recs = out["records"]
    tags = [f"{c}/{t:g}" for c, t in out["corners"]]
    fig, axs = plt.subplots(1, len(tags), figsize=(5.2 * len(tags), 4.2), squeeze=False)
    for ax, tag in zip(axs[0], tags):
        ok = [r for r in recs if feasible(r) and tag in r.get("corners", {})]
        bad = [r for r in recs if not feasible(r) and "power" in r]
        ax.scatter([r["power"] * 1e6 for r in ok], [r["corners"][tag]["delay"] * 1e9 for r in ok],
                   s=14, c="0.6", label="feasible")
        ax.scatter([r["power"] * 1e6 for r in bad],
                   [r.get("corners", {}).get(tag, {}).get("delay", step.WIN_1LSB) * 1e9 for r in bad],
                   s=14, marker="x", c="tab:red", label="infeasible")
        fr = front(recs, tag)
        ax.plot([r["power"] * 1e6 for r in fr], [r["corners"][tag]["delay"] * 1e9 for r in fr], "o-",
                c="tab:blue", label="front")
        kn = knee(fr, tag)
        if kn:
            ax.scatter([kn["power"] * 1e6], [kn["corners"][tag]["delay"] * 1e9], s=120, marker="*",
                       c="tab:orange", zorder=5, label="knee")
        sh = [r for r in recs if r.get("shipped") and tag in r.get("corners", {})]
        if sh:
            ax.scatter([sh[0]["power"] * 1e6], [sh[0]["corners"][tag]["delay"] * 1e9], s=60, marker="D",
                       facecolors="none", edgecolors="k", label="shipped sizing")
        tr = [q for q in out.get("trims", []) if tag in q.get("corners", {})]
        if tr:
            ax.plot([q["power"] * 1e6 for q in tr], [q["corners"][tag]["delay"] * 1e9 for q in tr], "s:",
                    c="tab:green", ms=4, label="shipped sizing, trim codes 0..7")
            for q in tr:
                ax.annotate(str(q["trim_code"]), (q["power"] * 1e6, q["corners"][tag]["delay"] * 1e9),
                            fontsize=7, xytext=(3, 3), textcoords="offset points")
        ax.axhline(DELAY_LIMIT * 1e9, ls="--", c="k", lw=0.7)
        ax.axvline(POWER_LIMIT * 1e6, ls="--", c="k", lw=0.7)
        ax.set_xlabel("power per cell (uW, measured)")
        ax.set_ylabel("worst 1-LSB delay (ns)")
        ax.set_title(f"{BLOCK.upper()}, {tag} C", fontsize=9)
        ax.legend(fontsize=7)
    fig.suptitle(f"Adjudo {BLOCK.upper()}: power against 1-LSB delay (NSGA-II); Fig. 6 trend: power falls as delay grows",
                 fontsize=9)
    fig.tight_layout()
    png.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(png, dpi=90)
    plt.close(fig)


def report(out: dict, md: Path, png: Path | None) -> None:
    recs = out["records"]
    tags = [f"{c}/{t:g}" for c, t in out["corners"]]
    fr = front(recs)
    kn = knee(fr)
    epm = out["evals_per_min"]
    L = [f"# Pareto front: {BLOCK.upper()} cell power against 1-LSB delay (generated by `python -m adjudo.pareto --block {BLOCK}`)", "",
         f"Commit {env.git_commit()}. NSGA-II (pymoo), population {out['pop']}, generations {out['gen']}, "
         f"seed {out['seed']}; corners {', '.join(tags)}; 1-LSB levels "
         f"{', '.join(f'{l:g} V' for l in out['levels'])}. "
         f"{len(recs)} candidates ({out['new_evals']} evaluated now with {out['sims']} simulations, "
         f"{out['cached']} from the cache) in {out['minutes']:.1f} min"
         + (f", **{epm:.1f} evaluations/min**." if epm else "."), "",
         f"Knobs: design.gbw, gmid.m1 ({M1_MODEL[BLOCK]}), ratios.{BLOCK}.steer, ratios.{BLOCK}.alpha, "
         f"steering.{BLOCK}.cc (bounds in adjudo/pareto.py). Objectives: per-cell power (measured supply "
         "current in the step decks, worst corner) and the worst 1-LSB delay over levels and corners. "
         f"Constraints: every pattern decided correctly; offset sigma (adjudo/hand.offset) <= {OFFSET_LIMIT * 1e3:g} mV; "
         f"worst delay <= {DELAY_MAX * 1e6:g} us (settled well inside the 6 us window); steering-loop phase margin "
         f">= {PM_MIN:g} deg with all eight inputs tied (ss/-40 C). Dashed lines: the spec's "
         f"{DELAY_LIMIT * 1e6:g} us delay and {POWER_LIMIT * 1e6:g} uW per cell.", ""]
    if png:
        L += [f"![front]({png.name})", ""]
    L += ["## Comparison with the paper (for comparison only)", "", FIG6, "",
          "## Front (worst over the evaluated corners)", "",
          "| | GBW (MHz) | gm/ID M1 | steer | alpha | cc (um) | I_D1 (uA) | power/cell (uW) | offset sigma (mV) | PM (deg) | "
          + " | ".join(f"delay {t} (ns)" for t in tags) + " | key |",
          "|" + "---|" * (11 + len(tags))]
    for r in fr:
        x = r["x"]
        L.append(f"| {'knee' if r is kn else ''}{' shipped' if r.get('shipped') else ''} | {x['gbw'] / 1e6:.0f} | "
                 f"{x['gmid_m1']:.1f} | {x['steer']:.2f} | {x['alpha']:.3f} | {x['cc']:g} | {r['id1'] * 1e6:.2f} | "
                 f"{r['power'] * 1e6:.1f} | {r['offset_sigma'] * 1e3:.2f} | {r.get('pm', float('nan')):.0f} | "
                 + " | ".join(f"{r['corners'][t]['delay'] * 1e9:.0f}" for t in tags) + f" | {r['key']} |")
    if not fr:
        L.append("| (no feasible candidate) |" + " |" * (10 + len(tags)))
    L += ["", "## Every candidate", "",
          "| GBW (MHz) | gm/ID M1 | steer | alpha | cc (um) | power/cell (uW) | offset (mV) | PM (deg) | correct | worst delay (ns) | status |",
          "|" + "---|" * 11]
    for r in sorted(recs, key=lambda r: r.get("power", 1)):
        x = r["x"]
        L.append(f"| {x['gbw'] / 1e6:.0f} | {x['gmid_m1']:.1f} | {x['steer']:.2f} | {x['alpha']:.3f} | {x['cc']:g} | "
                 f"{r.get('power', float('nan')) * 1e6:.1f} | {r.get('offset_sigma', float('nan')) * 1e3:.2f} | "
                 f"{r.get('pm', float('nan')):.0f} | "
                 f"{r.get('lsb_correct', float('nan')):.2f} | {r.get('delay', float('nan')) * 1e9:.0f} | "
                 f"{r.get('status', '?')}{' (shipped sizing)' if r.get('shipped') else ''} |")
    trims = out.get("trims") or []
    if trims:
        pick = pick_code(trims, delay_target())
        L += ["", "## The shipped sizing at the eight trim codes", "",
              "The bias trim scales the array's IBIAS (sizes unchanged) by the ratio its output current "
              "measured at tt/27 C (trim bench, build/results/trim.json); each code is evaluated like a "
              "candidate (green squares on the plot).", "",
              "| code | IBIAS ratio | I_D1 (uA) | power/cell (uW) | PM (deg) | tie margin (mV) | "
              + " | ".join(f"delay {t} (ns)" for t in tags) + " | status |", "|" + "---|" * (7 + len(tags))]
        for q in trims:
            L.append(f"| {q['trim_code']}{' **default**' if pick and q is pick else ''} | {q['ibias_ratio']:.3f} | "
                     f"{q['id1'] * 1e6:.2f} | {q.get('power', float('nan')) * 1e6:.1f} | {q.get('pm', float('nan')):.0f} | "
                     f"{q.get('tie_margin', float('nan')) * 1e3:.0f} | "
                     + " | ".join(f"{q['corners'][t]['delay'] * 1e9:.0f}" if t in q.get("corners", {}) else "-" for t in tags)
                     + f" | {q.get('status', '?')} |")
        rule = (f"Default code rule: the lowest-power feasible code whose worst 1-LSB delay on design/ is at most "
                f"{delay_target() * 1e9:.0f} ns (the spec's {DELAY_LIMIT * 1e6:g} us divided by the measured post-layout "
                f"slow-down "
                f"{POST_SLOWDOWN_BY_BLOCK[BLOCK]:g} of this block); when no code reaches it, the fastest feasible "
                f"code inside the {POWER_LIMIT * 1e6:.0f} uW/cell limit. ")
        if pick and pick.get("pick_reason") == "target":
            rule += f"**Code {pick['trim_code']}** ({pick['power'] * 1e6:.1f} uW/cell, {pick['delay'] * 1e9:.0f} ns)."
        elif pick:
            rule += (f"No code reaches the target with this sizing: **code {pick['trim_code']}** "
                     f"({pick['power'] * 1e6:.1f} uW/cell, {pick['delay'] * 1e9:.0f} ns), the fastest inside the "
                     f"power limit; its post-layout delay is expected above {DELAY_LIMIT * 1e6:g} us.")
        else:
            rule += "**No code is feasible** inside the power limit with this sizing."
        L += ["", rule]
    conf = out.get("confirm")
    if conf:
        q = next(t for t in trims if t["trim_code"] == conf["code"])
        b = conf["bench"]
        L += ["", f"### Code {conf['code']} confirmed with the benches (short form, every level), beside the search's figures", "",
              "| corner | search: worst 1-LSB delay (2 levels) | step bench: delay_1lsb (3 levels) | step bench: lsb_correct | ties bench: most outputs past VM |",
              "|---|---|---|---|---|"]
        for tag in sorted(set(b.get("delay_1lsb", {})) | set(q.get("corners", {}))):
            sd = q.get("corners", {}).get(tag, {}).get("delay")
            bd = b.get("delay_1lsb", {}).get(tag)
            s_sd = "-" if sd is None else f"{sd * 1e9:.0f} ns"
            s_bd = "-" if bd is None else f"{bd * 1e9:.0f} ns"
            L.append(f"| {tag} | {s_sd} | {s_bd} | {b.get('lsb_correct', {}).get(tag, '-')} | "
                     f"{b.get('ties_multiple_winners', {}).get(tag, '-')} |")
    L += ["", "Power is the measured supply current of the array in the step deck (IBIAS included, ideal "
          "source), worst evaluated corner; the delay is the step bench's (6 us window when undecided).", ""]
    md.parent.mkdir(parents=True, exist_ok=True)
    env.write_report(md, "\n".join(L))


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--block", choices=sorted(KNOB_SETS), default="wta")
    ap.add_argument("--pop", type=int, default=16)
    ap.add_argument("--gen", type=int, default=8)
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("--corners", nargs="+", type=C.parse_corner, default=None)
    ap.add_argument("--levels", nargs="+", type=float, default=None)
    ap.add_argument("--tiny", action="store_true", help="pop 4, gen 1, tt/27 only, one level (CI)")
    ap.add_argument("--root", type=Path, default=None, help="candidate dirs and cache.json (default build/pareto)")
    ap.add_argument("--reports", type=Path, default=None, help="where pareto.md/png go (default reports/)")
    ap.add_argument("--no-shipped", action="store_true", help="do not add the shipped sizing as a candidate")
    ap.add_argument("--no-trim", action="store_true", help="do not evaluate the shipped sizing at the 8 trim codes")
    ap.add_argument("--no-confirm", action="store_true", help="do not re-measure the picked code with the benches")
    a = ap.parse_args(argv)
    set_block(a.block)
    if a.tiny:
        a.pop, a.gen = 4, 1
        a.corners = a.corners or [("tt", 27.0)]
        a.levels = a.levels or [C.VLO]
    corners = a.corners or CORNERS
    levels = a.levels or LEVELS
    root = a.root or (ROOT / "tiny" if a.tiny else ROOT / a.block)
    extra = None if a.no_shipped else [shipped_x()]
    try:
        out = search(a.pop, a.gen, a.seed, corners, levels, root, extra=extra)
    except (SimError, sizing.SizingError) as e:
        print(f"pareto: ERROR: {e}", file=sys.stderr)
        return 1
    if extra:
        k = key_of(extra[0], corners, levels)
        for r in out["records"]:
            r["shipped"] = r["key"] == k
    if not (a.tiny or a.no_trim):
        try:
            out["trims"] = trim_points(corners, levels, root)
            pick = pick_code(out["trims"], delay_target())
            if pick and not a.no_confirm:
                out["confirm"] = dict(code=pick["trim_code"], bench=confirm(pick, root))
        except SimError as e:
            print(f"pareto: trim codes not evaluated: {e}", file=sys.stderr)
    rep = a.reports or env.REPORTS
    png = rep / f"pareto_{a.block}.png"
    plot(out, png)
    report(out, rep / f"pareto_{a.block}.md", png)
    fr = front(out["records"])
    print(f"pareto: {len(out['records'])} candidates, front {len(fr)} points, "
          f"{out['evals_per_min'] or 0:.1f} evaluations/min -> {rep / f'pareto_{a.block}.md'}, {png}", file=sys.stderr)
    for r in fr:
        print(f"  front: gbw {r['x']['gbw'] / 1e6:.0f} MHz gm/ID {r['x']['gmid_m1']:.1f} steer {r['x']['steer']:.2f} "
              f"alpha {r['x']['alpha']:.3f} cc {r['x']['cc']:g}: {r['power'] * 1e6:.1f} uW, {r['delay'] * 1e9:.0f} ns, "
              f"PM {r.get('pm', float('nan')):.0f} deg", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
