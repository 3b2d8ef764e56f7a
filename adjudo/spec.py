"""The specification checker: holds every build/results/*.json figure against spec/spec.yaml.

    python -m adjudo.spec [--form short|full] [--results DIR] [--spec FILE] [--strict]
                          [--benches B ...] [--title TEXT]

Prints one table (row, block, corner, measured, limit, brief figure, margin, status) and exits
non-zero on any FAIL, and on any MISSING measurement of a bench that exists. A row whose bench is
not written yet shows `MISSING (no bench yet)`; with --strict that fails too. MISSING is never a pass.
--benches holds only the rows those benches measure (the post-layout table of `make check`: the step,
ties and start-up benches run on the extracted netlists into build/results_post/).
"""
from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import yaml

from . import env, results

KINDS = ("max", "min")
ROW_KEYS = ("id", "what", "brief", "limit", "unit", "kind", "condition", "bench", "blocks", "reason")


class SpecError(ValueError):
    """The specification file is malformed."""


def load_spec(path: Path | None = None) -> dict:
    path = Path(path or env.SPEC / "spec.yaml")
    try:
        doc = yaml.safe_load(path.read_text())
    except (OSError, yaml.YAMLError) as e:
        raise SpecError(f"cannot read specification {path}: {e}") from e
    if not isinstance(doc, dict) or not isinstance(doc.get("rows"), list) or not doc["rows"]:
        raise SpecError(f"{path}: needs a non-empty 'rows' list")
    forms = doc.get("forms")
    if not isinstance(forms, dict) or "short" not in forms:
        raise SpecError(f"{path}: needs 'forms' with at least 'short'")
    seen = set()
    for i, r in enumerate(doc["rows"]):
        where = f"{path}: row {i + 1} ({r.get('id', '?') if isinstance(r, dict) else r!r})"
        if not isinstance(r, dict):
            raise SpecError(f"{where}: not a mapping")
        missing = [k for k in ROW_KEYS if k not in r]
        if missing:
            raise SpecError(f"{where}: missing keys {missing}")
        if r["id"] in seen:
            raise SpecError(f"{where}: duplicate id")
        seen.add(r["id"])
        if r["kind"] not in KINDS:
            raise SpecError(f"{where}: kind must be one of {KINDS}, not {r['kind']!r}")
        if not isinstance(r["limit"], (int, float)) or isinstance(r["limit"], bool) or not math.isfinite(r["limit"]):
            raise SpecError(f"{where}: limit must be a finite number, not {r['limit']!r}")
        if not isinstance(r["blocks"], list) or not r["blocks"]:
            raise SpecError(f"{where}: blocks must be a non-empty list")
        for c in r.get("corners", []):
            if not (isinstance(c, list) and len(c) == 2):
                raise SpecError(f"{where}: corners must be [corner, temp] pairs")
    return doc


def bench_exists(bench: str) -> bool:
    return any(env.BENCHES.glob(f"{bench}.*")) or (env.ROOT / "adjudo" / "benches" / f"{bench}.py").is_file()


@dataclass
class Line:
    row: str
    block: str
    corner: str
    measured: float | None
    limit: float
    brief: str
    unit: str
    status: str
    margin: float | None = None


def _margin(kind: str, value: float, limit: float) -> float:
    if limit == 0:
        return (limit - value) if kind == "max" else (value - limit)
    return ((limit - value) if kind == "max" else (value - limit)) / abs(limit)


def check(spec: dict, res: dict[str, dict], form: str = "short", strict: bool = False,
          benches: list[str] | None = None) -> list[Line]:
    if form not in spec["forms"]:
        raise SpecError(f"no form {form!r} in the specification (have {list(spec['forms'])})")
    if benches:
        unknown = sorted(set(benches) - {r["bench"] for r in spec["rows"]})
        if unknown:
            raise SpecError(f"no row of the specification is measured by bench(es) {unknown}")
    lines: list[Line] = []
    for r in spec["rows"]:
        if benches and r["bench"] not in benches:
            continue
        corners = [tuple(c) for c in r.get("corners", spec["forms"][form])]
        doc = res.get(r["bench"])
        recs = [x for x in (doc["records"] if doc else []) if x.get("row") == r["id"]]
        for block in r["blocks"]:
            for corner, temp in corners:
                tag = f"{corner}/{temp:g}C"
                mine = [x for x in recs if x.get("block", "") == block and x.get("corner") == corner
                        and float(x.get("temp")) == float(temp)]
                if not mine:
                    st = "MISSING" if (doc or bench_exists(r["bench"]) or strict) else "MISSING (no bench yet)"
                    lines.append(Line(r["id"], block, tag, None, r["limit"], r["brief"], r["unit"], st))
                    continue
                vals = [float(x["value"]) for x in mine]
                if any(not math.isfinite(v) for v in vals):
                    lines.append(Line(r["id"], block, tag, None, r["limit"], r["brief"], r["unit"], "FAIL"))
                    continue
                worst = max(vals) if r["kind"] == "max" else min(vals)
                ok = worst <= r["limit"] if r["kind"] == "max" else worst >= r["limit"]
                lines.append(Line(r["id"], block, tag, worst, r["limit"], r["brief"], r["unit"],
                                  "PASS" if ok else "FAIL", _margin(r["kind"], worst, r["limit"])))
    return lines


def _fmt(v: float | None, unit: str) -> str:
    if v is None:
        return "-"
    if unit in ("", "V") and abs(v) >= 0.1 or v == 0:
        return f"{v:.4g} {unit}".strip()
    for f, p in ((1e-3, "m"), (1e-6, "u"), (1e-9, "n"), (1e-12, "p")):
        if abs(v) >= f:
            return f"{v / f:.4g} {p}{unit}"
    return f"{v:.3g} {unit}".strip()


def table(lines: list[Line]) -> str:
    hdr = ("row", "block", "corner", "measured", "limit", "brief figure", "margin", "status")
    rows = [hdr]
    for ln in lines:
        rows.append((ln.row, ln.block, ln.corner, _fmt(ln.measured, ln.unit), _fmt(ln.limit, ln.unit),
                     ln.brief, "-" if ln.margin is None else f"{100 * ln.margin:+.0f} %", ln.status))
    w = [max(len(str(r[i])) for r in rows) for i in range(len(hdr))]
    out = []
    for j, r in enumerate(rows):
        out.append("  ".join(str(c).ljust(w[i]) for i, c in enumerate(r)).rstrip())
        if j == 0:
            out.append("  ".join("-" * x for x in w))
    return "\n".join(out)


def verdict(lines: list[Line], strict: bool = False) -> int:
    bad = [ln for ln in lines if ln.status == "FAIL" or ln.status == "MISSING"
           or (strict and ln.status.startswith("MISSING"))]
    return 1 if bad else 0


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--form", default="short")
    ap.add_argument("--results", type=Path, default=None)
    ap.add_argument("--spec", type=Path, default=None)
    ap.add_argument("--strict", action="store_true", help="a row whose bench is not written yet fails too")
    ap.add_argument("--benches", nargs="+", default=None, help="hold only the rows these benches measure")
    ap.add_argument("--title", default=None, help="a line printed above the table")
    a = ap.parse_args(argv)
    try:
        spec = load_spec(a.spec)
        res = results.load_all(a.results)
        lines = check(spec, res, a.form, a.strict, a.benches)
    except (SpecError, ValueError) as e:
        print(f"check: ERROR: {e}", file=sys.stderr)
        return 2
    if a.title:
        print(f"== {a.title}")
    print(table(lines))
    n = {s: sum(1 for ln in lines if ln.status == s) for s in ("PASS", "FAIL", "MISSING")}
    pend = sum(1 for ln in lines if ln.status == "MISSING (no bench yet)")
    print(f"\n{n['PASS']} PASS, {n['FAIL']} FAIL, {n['MISSING']} MISSING, {pend} awaiting a bench "
          f"(form {a.form}; results from {', '.join(sorted({d.get('commit', '?') for d in res.values()})) or 'none'})")
    return verdict(lines, a.strict)


if __name__ == "__main__":
    sys.exit(main())
