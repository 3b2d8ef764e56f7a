"""Start-up bench of the bias block (issue 4 item 5): supply ramps and PD release, every corner.

    python -m adjudo.benches.startup [--form short|full] [--corners tt/27 ...] [--fault startup_open]
                                     [--load array|diode] [--results DIR]

Cases (each a transient from all nodes at 0 V, `uic`):
  ramp1n / ramp1u / ramp100u: VDD 0 -> 1.8 V in 1 ns / 1 us / 100 us with PD low (the short form runs
  ramp100u at its coldest corner only, FULL_ONLY);
  pdrel: VDD up in 1 us with PD high (following VDD), PD released at 10 us.
Figures per case: the time from the end of the ramp (or the PD release) until IBW and IBL both stay
within 2 % of their final values (mean over the last 2 us), and whether the reference started
(both final currents above 50 % of their nominal wta_ibias / lta_ibias).

Records (build/results/startup.json), block 'bias':
  t_bias_settle   worst case over the four cases (informative until the core exists; the lead
                  adds t_valid_powerup with the decision), also one record per case;
  bias_started    1 when every case started, else 0 (a dead reference is a failed start-up);
  i_startup_residual  current of the start-up pull-up with the loop running (ramp1u case).
The process exits 1 when any corner did not start (tests and `--fault startup_open` rely on it).
"""
from __future__ import annotations

import sys

from .. import env
from ..ngspice import run_many
from ..results import record
from . import biasdeck as B
from . import common as C

BENCH = "startup"
TEMPLATE = env.BENCHES / "startup.sp"
T0 = 10e-9
T_PD = 10e-6
T_AFTER = 30e-6     # simulated after the ramp end / PD release

CASES = {
    # name: (ramp time, PD released at)
    "ramp1n": (1e-9, None),
    "ramp1u": (1e-6, None),
    "ramp100u": (100e-6, None),
    "pdrel": (1e-6, T_PD),
}
# The 100 us ramp is 130 us of transient, four times another case's: the short form (CI, make) runs it at its
# coldest corner only, where the reference starts slowest (as core_startup does, issue 24); the full form at
# every corner. (Full form, commit b299853 and since: the bias settles during the slow ramp at every corner,
# reports/bias.md; the fast ramps and the PD release are the cases that take time after it.)
FULL_ONLY = ("ramp100u",)


def case_deck(name: str, fault, load: str) -> tuple[str, float]:
    tr, tpd = CASES[name]
    tend = T0 + tr
    vdd = f"0 0 {T0:.4g} 0 {tend:.6g} {B.VDD}"
    if tpd is None:
        pd, tref = "0 0 1 0", tend
    else:
        pd, tref = f"0 0 {T0:.4g} 0 {tend:.6g} {B.VDD} {tpd:.6g} {B.VDD} {tpd + 1e-9:.6g} 0", tpd
    tstop = tref + T_AFTER
    tmax = 20e-9 if tr < 50e-6 else 50e-9
    internal = B.bias_netlist_source() is None
    probes = ("v(xbc.k) v(xbc.pg) v(xbc.e1) @m.xbc.xsu2.msky130_fd_pr__pfet_01v8[id]" if internal else "")
    isu = ("let isu = @m.xbc.xsu2.msky130_fd_pr__pfet_01v8[id]\n"
           f"meas tran isu_end avg isu from={tstop - 2e-6:.6g} to={tstop:.6g}\n"
           'echo "@@ isu $&isu_end"') if internal else ""
    text = C.fill(TEMPLATE, NETLIST=B.netlist(fault, load), VDDPWL=vdd, PDPWL=pd, PROBES=probes,
                  KNODE="v(xbc.k)" if internal else "v(vdd)", ISU=isu,
                  SOURCES=B.common_sources(), DUT=B.dut("c", "vdd", "pd", B.NOMINAL_CODE, load),
                  TSTEP="5n", TSTOP=f"{tstop:.6g}", TMAX=f"{tmax:.3g}", TAVG0=f"{tstop - 2e-6:.6g}")
    return text, tref


@C.bench(BENCH)
def run(a) -> tuple[list[dict], bool]:
    corners = C.corners_of(a)
    sp = B.sizes_params()
    nom = {"ibw": sp["wta_ibias"], "ibl": sp["lta_ibias"]}
    jobs, meta = [], []
    cold = min(corners, key=lambda x: x[1])
    cases = list(getattr(a, "cases", None) or CASES)
    for c, t in corners:
        for name in cases:
            if name in FULL_ONLY and a.form == "short" and (c, t) != cold and not getattr(a, "cases", None):
                continue
            text, tref = case_deck(name, a.fault, a.load)
            jobs.append(dict(deck=text, name=f"{BENCH}_{name}", corner=c, temp=t))
            meta.append((c, t, name, tref))
    res = run_many(jobs, label=BENCH, workers=a.workers)
    recs, per = [], {}
    all_ok = True
    for (c, t, name, tref), r in zip(meta, res):
        d = B.read_table(r.workdir / "waves.dat", 4)
        tt, ibw, ibl = d[:, 0], d[:, 1], d[:, 2]
        fw, sw = B.settle_time(tt, ibw, tref)
        fl, sl = B.settle_time(tt, ibl, tref)
        started = fw > 0.5 * nom["ibw"] and fl > 0.5 * nom["ibl"]
        ts = max(sw, sl) if started else 1.0
        per.setdefault((c, t), []).append((name, started, ts, fw, fl, r.figures.get("isu"), -r["idd"]))
        recs.append(record("t_bias_settle_case", ts, c, t, block="bias", case=name,
                           note=f"{name}: IBW {fw * 1e6:.3f} uA settles in {sw * 1e6:.3f} us, IBL {fl * 1e6:.3f} uA in {sl * 1e6:.3f} us"
                                + ("" if started else "; DEAD (never started), recorded as 1 s")))
        print(f"  {c}/{t:g}C {name:9s} started={int(started)} IBW={fw * 1e6:6.3f} uA IBL={fl * 1e6:6.3f} uA "
              f"t_settle={ts * 1e6:8.3f} us", file=sys.stderr)
    for (c, t), rows in per.items():
        ok = all(r[1] for r in rows)
        all_ok &= ok
        worst = max(rows, key=lambda r: r[2])
        recs.append(record("t_bias_settle", worst[2], c, t, block="bias",
                           note=f"worst case {worst[0]}; informative (bias settling only, no decision); "
                                + ", ".join(f"{r[0]} {r[2] * 1e6:.2f} us" for r in rows)))
        recs.append(record("bias_started", 1.0 if ok else 0.0, c, t, block="bias",
                           note="; ".join(f"{r[0]} {'ok' if r[1] else 'DEAD'}" for r in rows)))
        r1u = next((r for r in rows if r[0] == "ramp1u"), None)     # (absent when --cases leaves it out)
        if r1u is not None and r1u[5] is not None:
            recs.append(record("i_startup_residual", r1u[5], c, t, block="bias",
                               note="start-up pull-up current with the loop running (ramp1u, last 2 us)"))
        if r1u is not None:
            recs.append(record("i_bias_on", r1u[6], c, t, block="bias",
                               note=f"bias block supply current running, code {B.NOMINAL_CODE}, outputs into the arrays' pins (not counting the arrays)"))
    C.write_results(BENCH, a, recs, dict(cases={k: list(v) for k, v in CASES.items()}, load=a.load,
                                         nominal_code=B.NOMINAL_CODE, tol=0.02, nominal=nom))
    return recs, all_ok


def arg_parser(doc: str):
    ap = B.arg_parser(doc)
    ap.add_argument("--cases", nargs="+", choices=list(CASES), default=None,
                    help="run only these cases (default all; the CI's post-layout form runs ramp1n pdrel)")
    return ap


def main(argv=None) -> int:
    a = arg_parser(__doc__).parse_args(argv)
    a.blocks = ["bias"]
    _, ok = run(a)
    if not ok:
        print("startup: the reference did NOT start at every corner/case: FAIL", file=sys.stderr)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
