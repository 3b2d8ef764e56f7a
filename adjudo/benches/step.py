"""Step-response bench of the 8-input WTA and LTA (issue 3): 1-LSB and full-scale steps per corner.

    python -m adjudo.benches.step [--form short|full] [--corners tt/27 ...] [--blocks wta lta]
                                  [--fault ms4_half|m1_half:K] [--results DIR] [--reports DIR]

Patterns (WTA; the LTA mirrors them: its loser 1 LSB *below* seven equal inputs, output low):
* 1-LSB, the hardest pattern: seven inputs equal at a level L, one 1 LSB (12.5 mV) above. Before
  the step IN1 is the one above; at the step IN1 drops to L and IN2 rises to L + 1 LSB, so both
  outputs must switch. Levels: the winner at the bottom of the range (L = 0.5 V), mid (0.9 V) and at
  the top (L + 1 LSB = 1.3 V); the full form adds 0.7 and 1.1 V and a rotation at 0.9 V that makes
  every cell the new winner once (cell k+1 taking over from cell k).
* runner-up (issue 13): two inputs 1 LSB apart, the leader at L, the six others far away at the other
  end of the range (WTA: 0.5 V); at the step the two swap, IN1 taking the lead. L = 1.3 V; the full
  form adds 0.9 and 0.6 V (LTA mirrored: 0.5 V; full 0.9, 1.2 V, with the others at 1.3 V). Here each competing cell carries a large
  share of the tail: the case the seven-equal pattern never shows.
* incumbent overtaken (issue 13): IN1 leads alone at L - 1 LSB, the others far away; at the step IN2
  jumps from the far end to L, 1 LSB past the incumbent. L = 1.3 V, full form also 0.9 V (LTA: 0.5,
  0.9 V).
* full scale: IN1 at 1.3 V and the others at 0.5 V; at the step IN1 goes to 0.5 V and IN2 to 1.3 V.
Every array is fed by its own instance of the bias block (common.supply, the shipped trim code).

Each pattern is simulated from its DC operating point (old winner established), the inputs step at
100 ns with a 1 ns edge, the run lasts 6 us after the step (3 us full scale). Judged at the end:
correct when the new winner (loser) is the ONLY output past the buffer threshold VM
(the switching threshold of the block's own restoring buffer, restore_w / restore_l, measured in the same deck, see common.py).
Measured (per pattern, from the written waveforms):
* rise time: 10-90 % of the new winner's (loser's) output transition (a fall for the LTA);
* delay: from the step to the new winner's (loser's) output reaching 90 % of its output range
  (the paper's definition; range = its value at the step to its value at the end of the run).
  A pattern judged wrong gets the whole window as its delay. The old winner's fall to 90 % of its
  range is reported as `release` (informative: a loser's slow tail far past VM is no decision).
Records per block and corner: lsb (the step applied), lsb_correct (fraction of 1-LSB patterns -- seven
equal, runner-up, incumbent -- correct), delay_1lsb (worst 1-LSB delay), input_range_low /
input_range_high (lowest / highest input of the extreme seven-equal pattern decided correctly; when
none is, a value beyond the limit so the row FAILs), and informative rise_time, delay_fullscale,
rise_time_fullscale, fullscale_correct, vm, ibias (the current the bias block feeds the array).
Plots: reports/step_<block>_<corner>.png at tt/27 and at the corner with the worst 1-LSB delay.
"""
from __future__ import annotations

import sys


from .. import env
from ..ngspice import run_many
from ..results import record
from . import common as C

BENCH = "step"
TEMPLATE = env.BENCHES / "step.sp"
WIN_1LSB, WIN_FS = 6e-6, 3e-6
# leader levels of the runner-up and incumbent patterns (the other inputs at the far end of the range)
RUNNER_UP = {"wta": (1.3, 0.9, 0.6), "lta": (0.5, 0.9, 1.2)}
INCUMBENT = {"wta": (1.3, 0.9), "lta": (0.5, 0.9)}


def patterns(block: str, form: str) -> list[C.Pattern]:
    s, d = C.polarity(block), C.LSB
    # level L of the seven equal inputs; the odd one is at L + s*d, inside the 0.5..1.3 V range
    levels = [C.VLO, 0.9, C.VHI - d] if s > 0 else [C.VLO + d, 0.9, C.VHI]
    if form == "full":
        levels = sorted(set(levels + [0.7, 1.1]))
    pats = []

    def one(L, old, new, name):
        b, a = [L] * 8, [L] * 8
        b[old] = a[new] = round(L + s * d, 6)
        pats.append(C.Pattern(name, "1lsb", b, a, new=new, old=old,
                              info=dict(family="seven", level=L, lo=min(L, L + s * d), hi=max(L, L + s * d))))

    for L in levels:
        one(L, 0, 1, f"1lsb_{L:.4f}")
    if form == "full":
        for k in range(1, 8):
            one(0.9, k, (k + 1) % 8, f"1lsb_rot{k + 1}to{(k + 1) % 8 + 1}")
    far = C.VLO if s > 0 else C.VHI
    # runner-up: two inputs 1 LSB apart at level L (the leader at L), the other six far away at the other
    # end of the range; at the step the two swap (IN1, the runner-up, takes the lead)
    for L in RUNNER_UP[block] if form == "full" else RUNNER_UP[block][:1]:
        b, a = [far] * 8, [far] * 8
        b[1], b[0] = L, round(L - s * d, 6)
        a[0], a[1] = L, round(L - s * d, 6)
        pats.append(C.Pattern(f"runnerup_{L:.4f}", "1lsb", b, a, new=0, old=1,
                              info=dict(family="runnerup", level=L, lo=min(b[0], L), hi=max(b[0], L))))
    # incumbent overtaken: IN1 leads alone at L - 1 LSB (the six others and IN2 far away); at the step IN2
    # jumps from far to L, 1 LSB past the incumbent
    for L in INCUMBENT[block] if form == "full" else INCUMBENT[block][:1]:
        b = [far] * 8
        b[0] = round(L - s * d, 6)
        a = list(b)
        a[1] = L
        pats.append(C.Pattern(f"incumbent_{L:.4f}", "1lsb", b, a, new=1, old=0,
                              info=dict(family="incumbent", level=L, lo=min(b[0], L), hi=max(b[0], L))))
    hi, lo = (C.VHI, C.VLO) if s > 0 else (C.VLO, C.VHI)
    b, a = [lo] * 8, [lo] * 8
    b[0], a[1] = hi, hi
    pats.append(C.Pattern("fullscale", "fs", b, a, new=1, old=0, info=dict(level=lo)))
    return pats


def measure(block: str, p: C.Pattern, t, o, vm: float) -> dict:
    win = t[-1] - C.T_STEP
    final = o[:, -1]
    past = C.judged(block, final, vm)
    ok = past == [p.new]
    tn = C.transition(t, o[p.new], C.T_STEP)
    to = C.transition(t, o[p.old], C.T_STEP)
    switched = ok and tn["t90"] is not None
    delay = tn["t90"] - C.T_STEP if switched else win
    rise = (tn["t90"] - tn["t10"]) if (switched and tn["t10"] is not None) else win
    release = to["t90"] - C.T_STEP if (ok and to["t90"] is not None) else win
    s = C.polarity(block)
    others = [v for i, v in enumerate(final) if i != p.new]
    margin = min(s * (final[p.new] - vm), min(s * (vm - v) for v in others))
    return dict(pattern=p.name, kind=p.kind, correct=ok, past=past, delay=delay, rise=rise, release=release,
                censored=not switched, margin=float(margin), vm=vm, **p.info)


@C.bench(BENCH)
def run(a) -> list[dict]:
    corners = C.corners_of(a)
    jobs, keys = [], []
    total = sum(len(patterns(b, a.form)) for b in a.blocks) * len(corners)
    for block in a.blocks:
        for corner, temp in corners:
            # the patterns of a block and corner in sequence decks (C.seq_deck, C.seq_chunks)
            for pats in C.seq_chunks(patterns(block, a.form), total):
                tstops = [C.T_STEP + (WIN_1LSB if p.kind == "1lsb" else WIN_FS) for p in pats]
                jobs.append(dict(deck=C.seq_deck(TEMPLATE, block, pats, tstops, a.fault),
                                 name=f"{BENCH}_{block}_{pats[0].name}_n{len(pats)}", corner=corner, temp=temp))
                keys.append((block, corner, temp, pats))
    res = run_many(jobs, label=BENCH)
    meas, waves = {}, {}
    ibias = {}
    for (block, corner, temp, pats), r in zip(keys, res):
        ib = C.check_bias(r, [(block, "p0")], f"{BENCH} {block} {corner}/{temp:g}C")["p0"]
        ibias.setdefault((block, corner, temp), ib)
        for k, p in enumerate(pats):
            t, o, vm = C.read_waves(r.workdir, 1, f"waves_{k}.dat")
            m = measure(block, p, t, o[0], vm)
            meas.setdefault((block, corner, temp), []).append(m)
            waves[(block, corner, temp, p.name)] = (t, o[0], vm, p)
    recs = []
    for (block, corner, temp), ms in meas.items():
        recs += records(block, corner, temp, ms)
        recs.append(record("ibias", ibias[(block, corner, temp)], corner, temp, block=block,
                           note="current into the array's IBIAS pin at the operating point"))
        for m in ms:
            print(f"  {block} {corner}/{temp:g}C {m['pattern']:<16} {'ok ' if m['correct'] else 'BAD'} "
                  f"past={[i + 1 for i in m['past']]} delay={m['delay'] * 1e9:7.1f} ns "
                  f"rise={m['rise'] * 1e9:7.1f} ns margin={m['margin'] * 1e3:6.0f} mV", file=sys.stderr)
    out = C.reports_dir(a)
    if out:
        plots(out, meas, waves, a.blocks)
    C.write_results(BENCH, a, recs, dict(patterns={b: [p.name for p in patterns(b, a.form)] for b in a.blocks},
                                         window_1lsb=WIN_1LSB, window_fs=WIN_FS, t_step=C.T_STEP,
                                         threshold="switching threshold VM of the block's restoring buffer (restore_w / restore_l) per corner",
                                         detail={f"{b}/{c}/{t:g}": ms for (b, c, t), ms in meas.items()}))
    return recs


def records(block: str, corner: str, temp: float, ms: list[dict]) -> list[dict]:
    r = lambda row, v, note="": record(row, v, corner, temp, block=block, note=note)
    l1 = [m for m in ms if m["kind"] == "1lsb"]
    seven = [m for m in l1 if m["family"] == "seven"]
    fs = [m for m in ms if m["kind"] == "fs"]
    good = [m for m in seven if m["correct"]]
    lowest = min(seven, key=lambda m: m["lo"])
    highest = max(seven, key=lambda m: m["hi"])
    if lowest["correct"]:
        lo, nlo = lowest["lo"], "lowest tested level correct"
    else:
        lo = min((m["lo"] for m in good), default=C.VHI + C.LSB)
        nlo = f"FAILED at {lowest['lo']:.4f} V; lowest correct level" if good else "no level correct"
    if highest["correct"]:
        hi, nhi = highest["hi"], "highest tested level correct"
    else:
        hi = max((m["hi"] for m in good), default=C.VLO - C.LSB)
        nhi = f"FAILED at {highest['hi']:.4f} V; highest correct level" if good else "no level correct"
    worst = max(l1, key=lambda m: m["delay"])
    ok = [m for m in l1 if m["correct"]]
    bad = [m["pattern"] for m in l1 if not m["correct"]]
    out = [r("lsb", C.LSB, "step applied between the competing inputs"),
           r("lsb_correct", len(ok) / len(l1), f"{len(ok)}/{len(l1)} 1-LSB patterns correct (seven-equal, "
             "runner-up, incumbent)" + (f"; wrong: {', '.join(bad)}" if bad else "")),
           r("delay_1lsb", worst["delay"], f"worst: {worst['pattern']}" + (" (no decision in window)" if worst["censored"] else "")),
           r("input_range_low", lo, nlo), r("input_range_high", hi, nhi),
           r("rise_time", max(m["rise"] for m in l1), "10-90 % of the new winner/loser output, worst 1-LSB pattern"),
           r("release_1lsb", max(m["release"] for m in l1), "old winner/loser output to 90 % of its range, worst 1-LSB pattern"),
           r("vm", ms[0]["vm"], f"{C.BUFFERS[block]} switching threshold")]
    if fs:
        out += [r("delay_fullscale", fs[0]["delay"]), r("rise_time_fullscale", fs[0]["rise"]),
                r("fullscale_correct", float(fs[0]["correct"]))]
    return out


def plots(outdir, meas, waves, blocks) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    outdir.mkdir(parents=True, exist_ok=True)
    for block in blocks:
        cs = {(c, t): max(m["delay"] for m in ms if m["kind"] == "1lsb")
              for (b, c, t), ms in meas.items() if b == block}
        if not cs:
            continue
        pick = [k for k in cs if k == ("tt", 27.0)]
        others = [k for k in cs if k != ("tt", 27.0)]
        if others:
            pick.append(max(others, key=lambda k: cs[k]))
        for corner, temp in pick:
            names = [m["pattern"] for m in meas[(block, corner, temp)] if not m["pattern"].startswith(("1lsb_rot", "incumbent"))]
            fig, axs = plt.subplots(len(names), 1, figsize=(7, 2.0 * len(names)), sharex=True, squeeze=False)
            for ax, name in zip(axs[:, 0], names):
                t, o, vm, p = waves[(block, corner, temp, name)]
                for i in range(8):
                    style = "-" if i in (p.new, p.old) else ":"
                    ax.plot((t - C.T_STEP) * 1e6, o[i], style, lw=1.2 if i in (p.new, p.old) else 0.8,
                            label=f"OUT{i + 1}" if i in (p.new, p.old) else None)
                ax.axhline(vm, color="k", ls="--", lw=0.7, label=f"VM {vm:.2f} V")
                ax.set_ylabel("V")
                ax.set_title(f"{name}", fontsize=8)
                ax.legend(fontsize=6, loc="center right")
            axs[-1, 0].set_xlabel("time after the step (us)")
            fig.suptitle(f"{block.upper()} step response, {corner} {temp:g} C", fontsize=9)
            fig.tight_layout()
            f = outdir / f"step_{block}_{corner}_{temp:g}C.png"
            fig.savefig(f, dpi=90)
            plt.close(fig)
            print(f"  plot {f}", file=sys.stderr)


def main(argv=None) -> int:
    a = C.arg_parser(__doc__).parse_args(argv)
    run(a)
    return 0


if __name__ == "__main__":
    sys.exit(main())
