"""Decisions and power at the core (issue 13): the arrays as the chip drives them.

    python -m adjudo.benches.core_decide [--form short|full] [--corners tt/27 ...] [--codes K ...]
                                         [--family F ...] [--case NAME] [--vdd V ...] [--fault bias_mw_x2]
                                         [--results DIR]

DUT: design/adjudo_core.spice as shipped (its own bias block, PD low, STB high: the latches are
transparent), at the trim codes spec/spec.yaml guarantees the rows at (`trim_codes`, per form; `--codes`
overrides, e.g. every code for the power table of reports/core.md). Each case is a transient from all
nodes at 0 V: VDD ramps 0 -> 1.8 V in 1 us with the inputs already applied, the core powers up and
decides; judged at the pins WOUT1..8 / LOUT1..8 at the end of the run, 5 us after the end of the ramp
(the brief's power-up limit). An `incumbent` case first decides (4 us), then a challenger steps 1 LSB
past the incumbent and the run goes on 6 us.

What each array must do, from the inputs alone (`expect`): where the highest input (WTA; the lowest for
the LTA) is alone by at least 1 LSB, that input's pin alone is high (WTA) / low (LTA), the others at the
other rail (90 % / 10 % of VDD): a *decision*. Where two or more inputs share the top (bottom) within
0.25 LSB, it is a *tie*: at most one pin may be past VDD/2 (spec/ties.md). Each case is a decision or a
tie for each array on its own (the WTA's 1-LSB pattern is a seven-way tie for the LTA).

Cases (families; short form / full form adds):
  onelsb     one input 1 LSB above six equal ones and another 1 LSB below them, at the bottom, middle
             and top of the range (both arrays decide); full: the brief's own patterns, one input 1 LSB
             off seven equal ones, for each array at three levels (the other array sees a 7-way tie)
  runnerup   two inputs 1 LSB apart at the end of the range (full: also mid-range and near the other end),
             the six others far away at the other end (WTA; the LTA mirrored)
  incumbent  a decided winner (loser) overtaken by a challenger 1 LSB past it (top; full: and mid-range)
  tie        two inputs tied at the end of the range with the six others at the other end (the far tie,
             WTA and LTA), all eight tied at 0.9 V; full: three tied far, all eight at both ends
  fullscale  IN1 at 1.3 V, IN8 at 0.5 V, the others at 0.9 V (full form only since issue 24: both arrays decide
             with a 400 mV lead, which the short form's 1-LSB cases at both ends of the range pose at 1 LSB)
  random     fixed-seed vectors of eight distinct 6-bit levels (minimum gap 1 LSB), over the whole range
             and clustered at each end (short: the first of the whole range; full: eight of each); vector k of a set is
             drawn from numpy's default_rng(SEED + 1000 * set + k), so any one replays alone (--case).
             Issue 14: in the full form, at the shipped trim code, at RANDOM_CORNERS (ss/125, ff/125, ss/-40)
             RANDOM_FULL = 200 vectors (67 of the whole range, 67 low, 66 high: the first eight of each set are
             the vectors every other corner and code runs); the other corners and codes keep eight of each.

Supply (issue 14): `--vdd V ...` runs the cases with the whole core (bias block, arrays, restoring buffers,
latches, trim logic) on that supply (the ramp, STB and the trim bits go to V; the inputs stay where the
case puts them). Without it a run is at the nominal 1.8 V at its corners, and the supply rows
(spec/spec.yaml rows with `vdd` measured here: lsb_correct_vdd, ties_vdd, at spec `supply_range`) run the
form's cases at their own corners of the form (adjudo.spec.row_corners: short ss/-40 and ff/125, full every
-40 C and 125 C corner) among the corners of the run, at the shipped code.

Run time (measured on this machine, 2 ngspice workers, ADJUDO_JOBS=2): a case is a core transient of 22-27 s
(tt/27 22 s; ss/125 26 s, ff/125 27 s, ss/-40 23 s), about 6 s of it the loading of the netlist and models. The
cases of one corner, code and supply run one after another in sequence decks (coredeck.seq_deck, issue 24: each
from 0 V again, the same waveforms as a deck per case), cut so that every worker gets at least two decks
(common.seq_chunks). (Four cases as four instances in ONE transient took 237 s against 22 s alone: the shared time step
and the four-fold matrix; the sequence shares only the loading.) The issue-14 random vectors add
3 x (200 - 24) = 528 cases to the full form; the supply rows add 2 supplies x 2 corners x 12 cases = 48 to the
short form and 2 x 6 x 51 = 612 to the full form.

Records (block `core_wta` / `core_lta` for each array's decisions, `core` for power), per corner and code, at
the nominal supply:
  lsb_correct            fraction of decision cases decided right (judged, limit 1)
  ties_multiple_winners  most pins past VDD/2 in a tie case (judged, limit 1)
  t_valid_powerup        worst time from the end of the ramp until the decision is right and stays so,
                         over the decision cases that are right at the end (judged, limit 5 us)
  power_per_cell         the core's supply power / 16 cells, averaged over the last microsecond of the
                         run (decided, static), worst case (judged, limit 50 uW; bias block, restoring
                         buffers and latches included: what the chip draws)
  core_delay_1lsb        informative: incumbent cases, step to the new decision valid
and at another supply (records carry `vdd`): lsb_correct_vdd and ties_vdd (judged, the worst of the two
supplies per line), t_valid_powerup_vdd and power_per_cell_vdd (informative).
Exit 1 when a judged figure misses its limit (the table of `make check` names it).
"""
from __future__ import annotations

import sys
from dataclasses import dataclass, field

import numpy as np

from .. import spec as S
from ..ngspice import run_many
from ..results import record
from . import common as C
from . import coredeck as D

BENCH = "core_decide"
T0, TR = 10e-9, 1e-6          # ramp start, ramp time
T_RAMP_END = T0 + TR
T_READ = 5e-6                 # judged this long after the end of the ramp (the brief's power-up limit)
T_POWER = 1e-6                # power averaged over the last microsecond before the read
T_INC = 4e-6                  # incumbent: the challenger steps this long after the ramp end
T_AFTER_INC = 6e-6            # and the run goes on this long
TIE = 0.25 * C.LSB            # inputs within this of the top (bottom) are tied
SEED = 1301
FAMILIES = ("onelsb", "runnerup", "incumbent", "tie", "fullscale", "random")
WINDOW = T_READ               # t_valid of a right decision is at most the read time; a wrong one is not counted
CELLS = 16
# issue 14: the full form's random vectors at the shipped code at these corners (one correct winner and loser
# for 200 fixed-seed random vectors at ss/125, ff/125 and ss/-40); elsewhere eight of each set
RANDOM_CORNERS = (("ss", 125.0), ("ff", 125.0), ("ss", -40.0))
RANDOM_FULL = 200
RANDOM_EACH = 8


@dataclass
class Case:
    name: str
    family: str
    vin: list[float]                          # the inputs from t = 0
    step: list[float] | None = None           # the inputs after the incumbent's step (or None)
    info: dict = field(default_factory=dict)

    def final(self) -> list[float]:
        return self.step or self.vin


def expect(vin: list[float], block: str) -> tuple[str, list[int]]:
    """('decision', [k]) when input k leads alone by at least 1 LSB (the highest for the WTA, the lowest
    for the LTA); ('tie', [tied ...]) when two or more lead within 0.25 LSB; anything between is not a
    case this bench may pose (ValueError)."""
    s = C.polarity(block)
    order = sorted(range(8), key=lambda i: -s * vin[i])
    top = vin[order[0]]
    tied = [i for i in order if abs(vin[i] - top) <= TIE + 1e-9]
    if len(tied) > 1:
        return "tie", sorted(tied)
    gap = abs(top - vin[order[1]])
    if gap < C.LSB - 1e-9:
        raise ValueError(f"inputs {vin}: the {block.upper()}'s lead {gap * 1e3:.2f} mV is neither a tie nor 1 LSB")
    return "decision", [order[0]]


def _lv(k: int) -> float:
    return round(C.VLO + k * C.LSB, 6)


def cases(form: str) -> list[Case]:
    d, lo, hi = C.LSB, C.VLO, C.VHI
    out: list[Case] = []
    # onelsb: IN3 1 LSB above six equal, IN6 1 LSB below them (both arrays decide)
    for L in (lo + d, 0.9, hi - d):
        v = [L] * 8
        v[2], v[5] = round(L + d, 6), round(L - d, 6)
        out.append(Case(f"onelsb_{L:.4f}", "onelsb", v, info=dict(level=L)))
    if form == "full":       # the brief's own: one input 1 LSB off seven equal ones
        for L in (lo, 0.9, hi - d):
            v = [L] * 8
            v[3] = round(L + d, 6)
            out.append(Case(f"seven_w_{L:.4f}", "onelsb", v, info=dict(level=L)))
        for L in (lo + d, 0.9, hi):
            v = [L] * 8
            v[4] = round(L - d, 6)
            out.append(Case(f"seven_l_{L:.4f}", "onelsb", v, info=dict(level=L)))
    # runner-up: leader and runner-up 1 LSB apart, the six others at the far end (short: at the end of the
    # range, where the leading pair shares the whole tail; full: mid-range and near the far end too)
    full = form == "full"
    for L in ((hi, 0.9, 0.6) if full else (hi,)):
        v = [lo] * 8
        v[0], v[1] = L, round(L - d, 6)
        out.append(Case(f"runnerup_w_{L:.4f}", "runnerup", v, info=dict(level=L)))
    for L in ((lo, 0.9, 1.2) if full else (lo,)):
        v = [hi] * 8
        v[6], v[7] = L, round(L + d, 6)
        out.append(Case(f"runnerup_l_{L:.4f}", "runnerup", v, info=dict(level=L)))
    # incumbent: IN1 leads alone 1 LSB short of L; IN2 jumps from the far end to L
    for L in ((hi, 0.9) if form == "full" else (hi,)):
        v = [lo] * 8
        v[0] = round(L - d, 6)
        a = list(v)
        a[1] = L
        out.append(Case(f"incumbent_w_{L:.4f}", "incumbent", v, a, info=dict(level=L)))
    for L in ((lo, 0.9) if form == "full" else (lo,)):
        v = [hi] * 8
        v[0] = round(L + d, 6)
        a = list(v)
        a[1] = L
        out.append(Case(f"incumbent_l_{L:.4f}", "incumbent", v, a, info=dict(level=L)))
    # ties
    for k in ((2, 3) if form == "full" else (2,)):
        v = [lo] * 8
        v[:k] = [hi] * k
        out.append(Case(f"tie{k}_far_w", "tie", v, info=dict(k=k)))
        v = [hi] * 8
        v[:k] = [lo] * k
        out.append(Case(f"tie{k}_far_l", "tie", v, info=dict(k=k)))
    for L in ((0.9, lo, hi) if form == "full" else (0.9,)):
        out.append(Case(f"tie8_{L:.4f}", "tie", [L] * 8, info=dict(k=8, level=L)))
    if form == "full":       # (the short form's 1-LSB cases at both ends of the range pose the same decisions
        v = [0.9] * 8        # with a 1-LSB lead instead of 400 mV; issue 24 keeps full scale to the full form)
        v[0], v[7] = hi, lo
        out.append(Case("fullscale", "fullscale", v))
    out += random_cases(1, sets=(0,)) if form == "short" else random_cases(RANDOM_EACH)
    return out


def cases_at(form: str, corner: str, temp: float, code: int) -> list[Case]:
    """The form's cases at one corner and trim code: in the full form at RANDOM_CORNERS and the shipped code
    the random family grows to RANDOM_FULL vectors (issue 14)."""
    out = cases(form)
    if form == "full" and (corner, float(temp)) in RANDOM_CORNERS and code == C.shipped_code():
        out = [c for c in out if c.family != "random"] + random_cases(random_split(RANDOM_FULL))
    return out


def all_cases() -> list[Case]:
    """Every case any form poses anywhere (what --case replays by name)."""
    return [c for c in cases("full") if c.family != "random"] + random_cases(random_split(RANDOM_FULL))


RANDOM_SETS = {0: ("whole", 0, 64), 1: ("low", 0, 15), 2: ("high", 49, 64)}


def random_split(total: int) -> dict[int, int]:
    """`total` vectors shared over the random sets as evenly as they go (the first sets take the rest)."""
    q, r = divmod(total, len(RANDOM_SETS))
    return {sid: q + (1 if i < r else 0) for i, sid in enumerate(RANDOM_SETS)}


def random_cases(n, sets=tuple(RANDOM_SETS)) -> list[Case]:
    """n vectors per set (or {set: n}): eight distinct 6-bit levels drawn from the set's span (whole range,
    the lowest 16 levels, the highest 16), so every gap is at least 1 LSB. Vector k of a set is the same
    whatever n: a larger set extends a smaller one."""
    counts = n if isinstance(n, dict) else {sid: n for sid in sets}
    out = []
    for sid, n in counts.items():
        name, a, b = RANDOM_SETS[sid]
        for k in range(n):
            rng = np.random.default_rng(SEED + 1000 * sid + k)
            codes = rng.choice(np.arange(a, b + 1), size=8, replace=False)
            out.append(Case(f"random_{name}_{k}", "random", [_lv(int(c)) for c in codes],
                            info=dict(set=name, seed=SEED + 1000 * sid + k, codes=[int(c) for c in codes])))
    return out


TMAX = 20e-9          # the transient's largest step
TMAX_FINE = 5e-9      # the step of a re-run when the guard finds a non-physical solution (see guarded)


def guarded() -> tuple:
    """The bias nodes the guard reads (coredeck.GUARD), with design/'s hierarchy; none on an extracted core
    (--core-netlist: its node names are the extraction's)."""
    return () if D.core_netlist_source() else D.GUARD


def physical(w: dict, vdd: float) -> bool:
    """The guard: every guard node stays within 0.3 V of the rails over the whole run."""
    g = w.get("guard")
    return g is None or g.size == 0 or bool((g.min() > -0.3) and (g.max() < vdd + 0.3))


def deck(c: Case, fault, code: int, vdd: float = D.VDD, tmax: float = TMAX) -> tuple[str, float]:
    """The case's deck with the core on the supply `vdd` (ramped 0 -> vdd; STB and the trim bits follow it)."""
    if not 0.5 * D.VDD < vdd < 1.5 * D.VDD:
        raise ValueError(f"core_decide: supply {vdd:g} V is not a supply of this {D.VDD:g} V core")
    ramp = f"0 0 {T0:.4g} 0 {T_RAMP_END:.6g} {vdd:.6g}"
    if c.step is None:
        srcs, tstop = D.sources(c.vin, code=code), T_RAMP_END + T_READ
    else:
        t_step = T_RAMP_END + T_INC
        srcs, tstop = D.sources(c.vin, c.step, t_step, code=code), t_step + T_AFTER_INC
    text = D.deck(fault, vddpwl=ramp, pdpwl="0 0 1 0", stbpwl=ramp, srcs=srcs, tstop=tstop, tmax=tmax,
                  analog=False, guard=guarded())
    return text, tstop


def run_of(c: Case, vdd: float = D.VDD, tmax: float = TMAX) -> D.Run:
    """The case as one run of a sequence deck (the same sources and transient as deck())."""
    ramp = f"0 0 {T0:.4g} 0 {T_RAMP_END:.6g} {vdd:.6g}"
    if c.step is None:
        return D.Run(ramp, "0 0 1 0", ramp, c.vin, T_RAMP_END + T_READ, tmax)
    t_step = T_RAMP_END + T_INC
    return D.Run(ramp, "0 0 1 0", ramp, c.vin, t_step + T_AFTER_INC, tmax, c.step, t_step)


def seq_deck(cs: list[Case], fault, code: int, vdd: float = D.VDD) -> str:
    """Several cases at one code and supply in one sequence deck (coredeck.seq_deck)."""
    if not 0.5 * D.VDD < vdd < 1.5 * D.VDD:
        raise ValueError(f"core_decide: supply {vdd:g} V is not a supply of this {D.VDD:g} V core")
    return D.seq_deck(fault, [run_of(c, vdd) for c in cs], code=code, analog=False, guard=guarded())


def _valid(w: dict, block: str, k: int, vdd: float = D.VDD) -> np.ndarray:
    """Per time point: pin k of the block right alone (WTA high, LTA low; 90 % / 10 % of VDD), the supply
    up (95 % of the case's supply `vdd`)."""
    pins = w["w"] if block == "wta" else w["l"]
    ok = w["vdd"] > 0.95 * vdd
    vdd = np.maximum(w["vdd"], 1e-3)
    for i in range(8):
        win = (i == k) == (block == "wta")        # this pin must be high
        ok = ok & ((pins[i] > D.HI * vdd) if win else (pins[i] < D.LO * vdd))
    return ok


def judge(c: Case, w: dict, vdd: float = D.VDD) -> dict:
    """Per array: kind, expected pins, right (decision) or count past VDD/2 (tie), t_valid; the power."""
    t = w["t"]
    out = dict(case=c.name, family=c.family, vin=c.vin, step=c.step, vdd=vdd, **c.info)
    for block in C.BLOCKS:
        kind, exp = expect(c.final(), block)
        pins = w["w"] if block == "wta" else w["l"]
        half = 0.5 * w["vdd"][-1]
        past = [i for i in range(8) if ((pins[i][-1] > half) if block == "wta" else (pins[i][-1] < half))]
        r = dict(kind=kind, expect=[i + 1 for i in exp], past=[i + 1 for i in past])
        if kind == "decision":
            ok = _valid(w, block, exp[0], vdd)
            r["right"] = bool(ok[-1])
            t0 = T_RAMP_END if c.step is None else T_RAMP_END + T_INC
            tv = D.settled(ok, t, t0)
            r["t_valid"] = tv
            if c.step is not None:       # the incumbent must have been right before the step
                kind0, exp0 = expect(c.vin, block)
                i0 = int(np.searchsorted(t, t0)) - 1
                r["right_before"] = bool(kind0 == "decision" and _valid(w, block, exp0[0], vdd)[i0])
                r["right"] = r["right"] and r["right_before"]
        else:
            r["n_past"] = len(past)
        out[block] = r
    m = t >= t[-1] - T_POWER
    p = -w["vdd"][m] * w["idd"][m]
    out["power"] = float(np.trapezoid(p, t[m]) / (t[m][-1] - t[m][0]))
    return out


def codes_of(a) -> list[int]:
    """The trim codes to run: --codes, else --code, else every code spec/spec.yaml guarantees a row of
    this bench at in this form."""
    if getattr(a, "codes", None):
        return sorted(set(a.codes))
    return S.bench_codes(S.load_spec(), BENCH, a.form)


def supply_rows(sp: dict) -> list[dict]:
    """The rows of the specification measured here at other supplies than the nominal (their `vdd`)."""
    return [r for r in sp["rows"] if "vdd" in r and BENCH in S.row_benches(r, sp)]


def plan(a) -> list[tuple[str, float, float]]:
    """(corner, temp, supply) of a run: --vdd at the run's corners; else the nominal supply at the run's
    corners and, unless one case is replayed (--case), the supply rows' supplies at their own corners of
    the form among the run's."""
    corners = [(c, float(t)) for c, t in C.corners_of(a)]
    if a.vdd:
        return [(c, t, float(v)) for c, t in corners for v in a.vdd]
    out = [(c, t, D.VDD) for c, t in corners]
    if a.case:
        return out
    sp = S.load_spec()
    for r in supply_rows(sp):
        for c, t in S.row_corners(r, sp, a.form):
            for v in S.row_supplies(r, sp):
                if (c, t) in corners and (c, t, v) not in out:
                    out.append((c, t, v))
    return out


def _tag(vdd: float) -> str:
    return "" if abs(vdd - D.VDD) < 1e-9 else f"_vdd{vdd:g}"


@C.bench(BENCH)
def run(a) -> tuple[list[dict], bool]:
    codes = codes_of(a)
    if a.case:
        one = [c for c in all_cases() if c.name == a.case]
        if not one:
            raise SystemExit(f"core_decide: no case {a.case!r} (names: {[c.name for c in all_cases()]})")
    groups, names = [], {}
    for corner, temp, vdd in plan(a):
        nominal = abs(vdd - D.VDD) < 1e-9
        for code in (codes if nominal or a.vdd else [C.shipped_code()]):   # the supply rows: the shipped code
            todo = one if a.case else [c for c in cases_at(a.form, corner, temp, code)
                                       if not a.family or c.family in a.family]
            groups.append(((corner, temp, code, vdd), todo))
            names.update((c.name, c) for c in todo)
    # the cases of one corner, code and supply run as sequence decks (coredeck.seq_deck: the core loaded once
    # for several cases), in chunks small enough that every worker gets at least two (C.seq_chunks)
    total = sum(len(t) for _, t in groups)
    jobs, meta, where = [], [], []
    for (corner, temp, code, vdd), todo in groups:
        for part in C.seq_chunks(todo, total, getattr(a, "workers", None)):
            jobs.append(dict(deck=seq_deck(part, a.fault, code, vdd), corner=corner, temp=temp,
                             name=f"{BENCH}_{part[0].name}_n{len(part)}_code{code}{_tag(vdd)}"))
            for k, c in enumerate(part):
                meta.append((corner, temp, code, vdd, c))
                where.append((len(jobs) - 1, k))
    res = run_many(jobs, label=BENCH, workers=getattr(a, "workers", None))
    ng = len(guarded())
    waves = [D.read(res[j].workdir, analog=False, nguard=ng, name=f"waves_{k}.dat") for j, k in where]
    jobs = [dict(jobs[j], name=f"{BENCH}_{c.name}_code{code}{_tag(vdd)}", deck=None)
            for (j, _), (corner, temp, code, vdd, c) in zip(where, meta)]      # per case: the fine-step re-run
    # The guard: a run whose bias nodes leave the rails found a non-physical solution (coredeck.GUARD); it is
    # re-run with a finer step, and a second non-physical solution is an error, never a figure.
    redo = [i for i, (m, w) in enumerate(zip(meta, waves)) if not physical(w, m[3])]
    fine = []
    if redo:
        for i in redo:
            corner, temp, code, vdd, c = meta[i]
            print(f"core_decide: {c.name} at {corner}/{temp:g} C, code {code}, {vdd:g} V: a bias node left the rails "
                  f"with a {TMAX * 1e9:g} ns step (non-physical solution): re-run with {TMAX_FINE * 1e9:g} ns", file=sys.stderr)
        again = run_many([dict(jobs[i], deck=deck(meta[i][4], a.fault, meta[i][2], meta[i][3], TMAX_FINE)[0],
                               name=jobs[i]["name"] + "_fine") for i in redo], label=BENCH + " (fine step)",
                         workers=getattr(a, "workers", None))
        for i, r in zip(redo, again):
            w = D.read(r.workdir, analog=False, nguard=ng)
            corner, temp, code, vdd, c = meta[i]
            if not physical(w, vdd):
                raise SystemExit(f"core_decide: ERROR: {c.name} at {corner}/{temp:g} C, code {code}, {vdd:g} V: a bias "
                                 f"node leaves the rails with a {TMAX_FINE * 1e9:g} ns step too (non-physical "
                                 f"solution; deck {r.workdir / 'deck.sp'}): no figure")
            waves[i] = w
            fine.append(f"{c.name} {corner}/{temp:g} code {code} {vdd:g} V")
    per: dict = {}
    for (corner, temp, code, vdd, c), w in zip(meta, waves):
        m = judge(c, w, vdd)
        per.setdefault((corner, temp, code, vdd), []).append(m)
        marks = []
        for b in C.BLOCKS:
            x = m[b]
            if x["kind"] == "decision":
                marks.append(f"{b} {'ok ' if x['right'] else 'BAD'} {x['expect']}->{x['past']}"
                             + (f" {x['t_valid'] * 1e6:.2f} us" if x["t_valid"] is not None else ""))
            else:
                marks.append(f"{b} tie{'   ' if x['n_past'] <= 1 else ' BAD'} {x['past']}")
        print(f"  {corner}/{temp:g}C code {code} {vdd:g} V {c.name:20s} {m['power'] / CELLS * 1e6:6.2f} uW/cell  "
              + "; ".join(marks), file=sys.stderr)
    recs, all_ok = [], True
    for (corner, temp, code, vdd), ms in per.items():
        got, ok = records(corner, temp, code, ms, vdd)
        recs += got
        all_ok &= ok
    nom = {k: v for k, v in per.items() if abs(k[3] - D.VDD) < 1e-9}
    other = {k: v for k, v in per.items() if abs(k[3] - D.VDD) >= 1e-9}
    C.write_results(BENCH, a, recs, dict(
        fine_step=fine, tmax=TMAX, tmax_fine=TMAX_FINE, guard=list(guarded()),
        codes=codes, t_ramp=TR, t_read=T_READ, t_power=T_POWER, t_incumbent=T_INC, tie=TIE, seed=SEED,
        random_corners=[list(x) for x in RANDOM_CORNERS], random_full=RANDOM_FULL,
        supplies=sorted({k[3] for k in per}),
        cases={n: dict(family=c.family, vin=c.vin, step=c.step) for n, c in names.items()},
        detail={f"{c}/{t:g}/code{k}": ms for (c, t, k, _), ms in nom.items()},
        detail_vdd={f"{c}/{t:g}/code{k}/vdd{v:g}": ms for (c, t, k, v), ms in other.items()}))
    return recs, all_ok


def records(corner: str, temp: float, code: int, ms: list[dict], vdd: float = D.VDD) -> tuple[list[dict], bool]:
    """The records of one corner, code and supply, and whether every judged one meets its spec/spec.yaml
    limit. At another supply than the nominal the rows are the supply rows (`<row>_vdd`), each record
    carrying its `vdd`."""
    other = abs(vdd - D.VDD) >= 1e-9

    def r(row, v, block, note=""):
        if other:
            return record(SUPPLY_ROWS[row], v, corner, temp, block=block, code=code, vdd=vdd,
                          note=f"{vdd:g} V supply; {note}")
        return record(row, v, corner, temp, block=block, code=code, vdd=vdd, note=note)
    out = []
    for b in C.BLOCKS:
        blk = f"core_{b}"
        dec = [m for m in ms if m[b]["kind"] == "decision"]
        tie = [m for m in ms if m[b]["kind"] == "tie"]
        if dec:
            right = [m for m in dec if m[b]["right"]]
            wrong = [f"{m['case']} {m[b]['expect']}->{m[b]['past']}" for m in dec if not m[b]["right"]]
            frac = len(right) / len(dec)
            out.append(r("lsb_correct", frac, blk, f"{len(right)}/{len(dec)} decision cases right at the pins"
                         + (f"; wrong: {', '.join(wrong)}" if wrong else "")))
            tv = [(m[b]["t_valid"], m["case"]) for m in right if m["step"] is None and m[b]["t_valid"] is not None]
            if tv:
                worst = max(tv)
                out.append(r("t_valid_powerup", worst[0], blk, f"worst of {len(tv)} right power-up cases: {worst[1]}"))
            else:
                out.append(r("t_valid_powerup", WINDOW + T_POWER, blk, "no power-up case decided right: the read time past the limit"))
            inc = [(m[b]["t_valid"] if m[b]["right"] else T_AFTER_INC, m["case"]) for m in dec if m["step"] is not None]
            if inc:
                worst = max(inc)
                out.append(r("core_delay_1lsb", worst[0], blk, f"incumbent overtaken by 1 LSB: {worst[1]} (informative)"))
        if tie:
            worst = max(tie, key=lambda m: m[b]["n_past"])
            out.append(r("ties_multiple_winners", worst[b]["n_past"], blk,
                         f"most pins past VDD/2 over {len(tie)} tie cases: {worst['case']} {worst[b]['past']}"))
    pw = max(ms, key=lambda m: m["power"])
    out.append(r("power_per_cell", pw["power"] / CELLS, "core",
                 f"core supply power / {CELLS} cells, worst of {len(ms)} cases: {pw['case']} (bias block, "
                 "buffers and latches included)"))
    out.append(r("power_per_cell_typ", float(np.median([m["power"] for m in ms])) / CELLS, "core",
                 "median over the cases (informative)"))
    rows = {x["id"]: x for x in S.load_spec()["rows"]}
    ok = all(S.meets(rows[x["row"]], x["value"]) for x in out if x["row"] in rows)
    return out, ok


# the rows at another supply than the nominal (spec rows lsb_correct_vdd, ties_vdd; the rest informative)
SUPPLY_ROWS = {"lsb_correct": "lsb_correct_vdd", "ties_multiple_winners": "ties_vdd",
               "t_valid_powerup": "t_valid_powerup_vdd", "power_per_cell": "power_per_cell_vdd",
               "power_per_cell_typ": "power_per_cell_typ_vdd", "core_delay_1lsb": "core_delay_1lsb_vdd"}


def arg_parser(doc: str):
    ap = C.arg_parser(doc, ideal=False)
    ap.add_argument("--codes", type=int, nargs="+", choices=range(8), default=None, metavar="K",
                    help="run these trim codes (default: the codes spec/spec.yaml guarantees this bench's rows at)")
    ap.add_argument("--family", nargs="+", choices=FAMILIES, default=None, help="run only these case families")
    ap.add_argument("--case", default=None, help="replay one case by name (any form's, the 200 random vectors too)")
    ap.add_argument("--vdd", type=float, nargs="+", default=None, metavar="V",
                    help=f"run at these supplies (the whole core on V; default: {D.VDD:g} V, and the supply rows' "
                         "supplies at their corners)")
    ap.add_argument("--workers", type=int, default=None, help="parallel ngspice processes (default nproc)")
    return ap


def main(argv=None) -> int:
    a = arg_parser(__doc__).parse_args(argv)
    a.blocks = ["core"]
    if a.code is not None and not a.codes:
        a.codes = [a.code]
    _, ok = run(a)
    if not ok:
        print("core_decide: a judged figure misses its limit (see the lines above and make check)", file=sys.stderr)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
