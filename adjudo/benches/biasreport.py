"""Markdown tables of the bias benches from build/results (for reports/bias.md).

    python -m adjudo.benches.biasreport [--results DIR]
"""
from __future__ import annotations

import argparse
import json
from pathlib import Path

from .. import env
from . import biasdeck as B


def _load(d: Path, bench: str):
    f = d / f"{bench}.json"
    return json.loads(f.read_text()) if f.is_file() else None


def tables(d: Path) -> str:
    out = []
    s = _load(d, "startup")
    if s:
        out.append(f"### Start-up ({s['form']} form, load {s['info'].get('load')}, commit {s['commit']})\n")
        out.append("| corner | T (C) | ramp 1 ns | ramp 1 us | ramp 100 us | PD release | started | residual (nA) | I_bias on (uA) |")
        out.append("|---|---|---|---|---|---|---|---|---|")
        cases = {}
        for r in s["records"]:
            k = (r["corner"], r["temp"])
            cases.setdefault(k, {})
            if r["row"] == "t_bias_settle_case":
                cases[k][r["case"]] = r["value"]
            elif r["row"] in ("bias_started", "i_startup_residual", "i_bias_on"):
                cases[k][r["row"]] = r["value"]
        f = lambda v: "DEAD" if v >= 1.0 else f"{v * 1e6:.2f} us"
        for (c, t), v in cases.items():
            out.append(f"| {c} | {t:g} | {f(v['ramp1n'])} | {f(v['ramp1u'])} | {f(v['ramp100u'])} | {f(v['pdrel'])} | "
                       f"{int(v['bias_started'])} | {v['i_startup_residual'] * 1e9:.2f} | {v['i_bias_on'] * 1e6:.2f} |")
        out.append("")
    t = _load(d, "trim")
    if t:
        out.append(f"### Trim: reference branch current (uA) per code ({t['form']} form)\n")
        out.append("| corner | T (C) | " + " | ".join(str(k) for k in range(8)) + f" | span | monotonic | IBW@{B.NOMINAL_CODE} (uA) | IBL@{B.NOMINAL_CODE} (uA) |")
        out.append("|---|---|" + "---|" * 12)
        rows = {}
        for r in t["records"]:
            k = (r["corner"], r["temp"])
            rows.setdefault(k, {"codes": {}})
            if r["row"] == "trim_iref":
                rows[k]["codes"][r["code"]] = r["value"]
            else:
                rows[k][r["row"]] = r["value"]
        for (c, tt), v in rows.items():
            out.append(f"| {c} | {tt:g} | " + " | ".join(f"{v['codes'][k] * 1e6:.3f}" for k in range(8))
                       + f" | {v['trim_span']:.3f} | {int(v['trim_monotonic'])} | {v['ibw_nominal'] * 1e6:.3f} | {v['ibl_nominal'] * 1e6:.3f} |")
        out.append("")
    o = _load(d, "offstate")
    if o:
        out.append(f"### Off-state supply current, PD high, bias block alone ({o['form']} form)\n")
        out.append("| corner | T (C) | I_off (nA) |")
        out.append("|---|---|---|")
        for r in o["records"]:
            if r["row"] == "i_off_bias":
                out.append(f"| {r['corner']} | {r['temp']:g} | {r['value'] * 1e9:.3f} |")
        out.append("")
    rc = _load(d, "refcurve")
    if rc:
        out.append(f"### Reference against temperature and supply ({rc['form']} form, code {B.NOMINAL_CODE})\n")
        out.append(f"| corner | T (C) | Iref @{B.VDD:g} V (uA) | line reg Iref (%/V) | IBW (%/V) | IBL (%/V) |")
        out.append("|---|---|---|---|---|---|")
        v = {}
        for r in rc["records"]:
            k = (r["corner"], r["temp"])
            v.setdefault(k, {})
            if r["row"] == "iref_vs" and abs(r["vdd"] - B.VDD) < 1e-9:
                v[k]["i"] = r["value"]
            elif r["row"] in ("line_reg", "line_reg_ibw", "line_reg_ibl"):
                v[k][r["row"]] = r["value"]
        for (c, tt), x in v.items():
            if "i" in x:
                out.append(f"| {c} | {tt:g} | {x['i'] * 1e6:.3f} | {x['line_reg']:.1f} | {x['line_reg_ibw']:.1f} | {x['line_reg_ibl']:.1f} |")
        tcs = [r for r in rc["records"] if r["row"] == "iref_tc"]
        out.append("")
        out += [f"- {r['corner']}: tempco {r['value']:.0f} ppm/K ({r['note']})" for r in tcs]
        out.append("")
    return "\n".join(out)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--results", type=Path, default=env.RESULTS)
    a = ap.parse_args(argv)
    print(tables(a.results))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
