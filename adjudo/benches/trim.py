"""Trim sweep of the bias block (issue 4 item 5): reference current at all 8 codes, every corner.

    python -m adjudo.benches.trim [--form short|full] [--corners tt/27 ...] [--load array|diode]

One transient per corner: supply up from zero (uic), then codes 0..7 in windows of WIN us; the
reference branch current (MP1 of the core), IBW and IBL are averaged over the last 1 us of each
window. Records (block 'bias'): trim_monotonic (1 when the reference current rises strictly with the
code), trim_span (I(7)/I(0)), iref_nominal (code 4), ibw_nominal / ibl_nominal (code 4) and one
trim_iref record per code. PNG reports/trim.png (reference current against code per corner).
"""
from __future__ import annotations

import sys

from .. import env
from ..ngspice import run_many
from ..results import record
from . import biasdeck as B
from . import common as C

BENCH = "trim"
TEMPLATE = env.BENCHES / "trim.sp"
T_START = 4e-6
WIN = 4e-6


def deck(fault, load) -> str:
    # trim inputs: PWL per bit, one window per code
    srcs = [B.common_sources()]
    for bit in range(3):
        pts = ["0 0"]
        for code in range(8):
            t0 = T_START + code * WIN
            v = B.VDD * ((code >> bit) & 1)
            pts.append(f"{t0 + 1e-9:.6g} {v}")
            pts.append(f"{t0 + WIN:.6g} {v}")
        srcs.append(f"VT{bit} tb{bit} 0 PWL({' '.join(pts)})")
    meas = []
    for code in range(8):
        a, b = T_START + code * WIN + WIN - 1e-6, T_START + (code + 1) * WIN
        for q, v in (("iref", "iref"), ("ibw", "i(vmw_c)"), ("ibl", "i(vml_c)"), ("idd", "i(vdd)")):
            meas.append(f"meas tran {q}{code} avg {v} from={a:.6g} to={b:.6g}")
            meas.append(f'echo "@@ {q}{code} ${q}{code}"'.replace(f"${q}{code}", f"$&{q}{code}"))
    return C.fill(TEMPLATE, NETLIST=B.netlist(fault, load), SOURCES="\n".join(srcs),
                  DUT=B.dut("c", "vdd", "pd", None, load, tnodes=("tb0", "tb1", "tb2")),
                  TSTOP=f"{T_START + 8 * WIN:.6g}", MEAS="\n".join(meas), VDD=B.VDD)


@C.bench(BENCH)
def run(a) -> list[dict]:
    corners = C.corners_of(a)
    text = deck(a.fault, a.load)
    res = run_many([dict(deck=text, name=BENCH, corner=c, temp=t) for c, t in corners], label=BENCH,
                   workers=a.workers)
    recs, curves = [], {}
    for (c, t), r in zip(corners, res):
        iref = [r[f"iref{k}"] for k in range(8)]
        ibw = [r[f"ibw{k}"] for k in range(8)]
        ibl = [r[f"ibl{k}"] for k in range(8)]
        curves[(c, t)] = iref
        mono = all(b > a_ for a_, b in zip(iref, iref[1:])) and all(b > a_ for a_, b in zip(ibw, ibw[1:]))
        span = iref[7] / iref[0]
        n = B.NOMINAL_CODE
        recs += [record("trim_monotonic", 1.0 if mono else 0.0, c, t, block="bias"),
                 record("trim_span", span, c, t, block="bias", note=f"I(7)/I(0); code 0 {iref[0] * 1e6:.3f} uA, code 7 {iref[7] * 1e6:.3f} uA; "
                        f"{(iref[0] / iref[n] - 1) * 100:+.1f} % / {(iref[7] / iref[n] - 1) * 100:+.1f} % around code {n}"),
                 record("iref_nominal", iref[n], c, t, block="bias", note=f"core branch current at code {n}"),
                 record("ibw_nominal", ibw[n], c, t, block="bias", note=f"IBW at code {n}"),
                 record("ibl_nominal", ibl[n], c, t, block="bias", note=f"IBL at code {n}")]
        for k in range(8):
            recs.append(record("trim_iref", iref[k], c, t, block="bias", code=k, ibw=ibw[k], ibl=ibl[k],
                               idd=-r[f"idd{k}"]))
        print(f"  {c}/{t:g}C iref[uA] " + " ".join(f"{x * 1e6:.3f}" for x in iref)
              + f"  monotonic={int(mono)} span={span:.3f}", file=sys.stderr)
    C.write_results(BENCH, a, recs, dict(load=a.load, nominal_code=B.NOMINAL_CODE, window=WIN))
    rd = C.reports_dir(a)
    if rd:
        plot(curves, rd / "trim.png")
    return recs


def plot(curves, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6.4, 4.2))
    for (c, t), y in curves.items():
        ax.plot(range(8), [v * 1e6 for v in y], "o-", label=f"{c} {t:g} C")
    ax.set_xlabel("trim code (T2 T1 T0)")
    ax.set_ylabel("reference branch current (uA)")
    ax.set_title(f"bias trim sweep (nominal code {B.NOMINAL_CODE})")
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out, dpi=110)
    plt.close(fig)


def main(argv=None) -> int:
    a = B.arg_parser(__doc__).parse_args(argv)
    a.blocks = ["bias"]
    recs = run(a)
    ok = all(r["value"] == 1.0 for r in recs if r["row"] == "trim_monotonic")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
