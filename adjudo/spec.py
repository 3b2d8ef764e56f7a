"""The specification checker: holds every build/results/*.json figure against spec/spec.yaml.

    python -m adjudo.spec [--form short|full] [--results DIR] [--spec FILE] [--strict]
                          [--benches B ...] [--title TEXT]

Prints one table (row, block, corner, measured, limit, target, brief figure, margin, status). Exit 0
when every line PASSes; 1 on any FAIL, THIN, MISSING or STALE line; 2 when the specification or a result
file is malformed (the message names the file and the record). A row whose bench is not written yet shows
`MISSING (no bench yet)`; with --strict that fails too. MISSING is never a pass, nor is STALE: a
result whose inputs changed since its run, or whose bench's last run failed or was killed
(adjudo/results.py), or that was computed on the other stage's netlists.
--benches holds only the rows those benches measure (the post-layout table of `make check`: the step,
ties and start-up benches run on the extracted netlists into build/results_post/); --stage says which
netlists the results must come from (pre: design/, post: extracted). A result computed with
`--ideal-bias` (the arrays fed by an ideal IBIAS source instead of the bias block) is a diagnostic:
its lines show STALE, never PASS.

A row names the bench that measures it, or a mapping bench -> blocks (several benches, e.g. the array
bench and the core bench), each optionally with the trim codes the row is guaranteed at
(`{blocks: [...], codes: [...]}`; default the shipped `trim_code`): a line is the worst over those
codes and MISSING when one of them has no record.

Kinds of row: `max` (PASS when measured <= limit), `min` (PASS when measured >= limit); a row with
`count: true` counts things (outputs past threshold): its limit and every measured value must be
whole numbers.

Design targets (issue 14): a row may carry `target` (same unit and kind as its limit, at least as strict:
<= the limit for max, >= for min; whole for a count row) with its `target_reason`, beside the frozen
limit. A line whose worst value meets the limit but not the target is `THIN`: it fails like FAIL (exit 1)
and goes on the list of unmet figures like one. The margin column stays the margin against the limit.
Targets are pre-layout design targets (issue 14: "all PASS pre-layout with the margins above"; the delay
target leaves layout its ~30 %): a line computed on extracted netlists (post-layout) is held to the limit
alone, and shows no target.

Corners: a row's `corners` is a list of [corner, temp] pairs for every form, or a mapping form -> list
naming every form (e.g. the supply rows: the coldest and hottest corners of each form); without it, the
form's corners. Supplies: a row's `vdd` lists the supplies its lines must cover (records carry `vdd`);
a line is the worst over them, MISSING when one has no record. Without it the row holds at the spec's
`supply` (a record without `vdd` is at the supply). Rows an issue added after the frozen table carry
`issue: N` (reports/hand-analysis.md's frozen table has no line for them).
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
        _check_corners(r, forms, where)
        _check_target(r, where)
        _check_vdd(r, where)
        if "issue" in r and (not isinstance(r["issue"], int) or isinstance(r["issue"], bool)):
            raise SpecError(f"{where}: issue must be the number of the issue that added the row, not {r['issue']!r}")
        ent = row_benches(r, doc, where)
        union = [b for e in ent.values() for b in e["blocks"]]
        if sorted(union) != sorted(r["blocks"]) or len(set(union)) != len(union):
            raise SpecError(f"{where}: blocks {r['blocks']} must be the blocks of its benches {union}, each once")
        if r.get("count") and float(r["limit"]) != int(r["limit"]):
            raise SpecError(f"{where}: a count row needs a whole-number limit, not {r['limit']!r}")
    return doc


def _num(v) -> bool:
    return isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v)


def _pairs(c) -> bool:
    return isinstance(c, list) and all(isinstance(x, list) and len(x) == 2 and isinstance(x[0], str) and _num(x[1])
                                       for x in c)


def _check_corners(r: dict, forms: dict, where: str) -> None:
    c = r.get("corners")
    if c is None:
        return
    if isinstance(c, dict):
        if set(c) != set(forms):
            raise SpecError(f"{where}: corners by form must name every form {sorted(forms)}, not {sorted(c)}")
        lists = list(c.values())
    else:
        lists = [c]
    for x in lists:
        if not _pairs(x) or not x:
            raise SpecError(f"{where}: corners must be a non-empty list of [corner, temp] pairs (or one per form), "
                            f"not {x!r}")


def _check_target(r: dict, where: str) -> None:
    """A design target: a finite number at least as strict as the limit, with its reason."""
    if "target" not in r:
        if "target_reason" in r:
            raise SpecError(f"{where}: target_reason without a target")
        return
    t = r["target"]
    if not _num(t):
        raise SpecError(f"{where}: target must be a finite number, not {t!r}")
    if not isinstance(r.get("target_reason"), str) or not r["target_reason"].strip():
        raise SpecError(f"{where}: target {t!r} needs a target_reason (why the margin)")
    if r.get("count") and float(t) != int(t):
        raise SpecError(f"{where}: a count row needs a whole-number target, not {t!r}")
    if _num(r.get("limit")) and r.get("kind") in KINDS and not meets(r, t):
        raise SpecError(f"{where}: target {t:g} is looser than its limit {r['limit']:g} (kind {r['kind']}: a "
                        f"target must be {'<=' if r['kind'] == 'max' else '>='} the limit)")


def _check_vdd(r: dict, where: str) -> None:
    v = r.get("vdd")
    if v is None:
        return
    if not isinstance(v, list) or not v or not all(_num(x) and x > 0 for x in v) or len(set(v)) != len(v):
        raise SpecError(f"{where}: vdd must be a list of distinct supplies in V, not {v!r}")


def row_corners(r: dict, spec: dict, form: str) -> list[tuple[str, float]]:
    """The (corner, temp) pairs a row's lines cover in `form`: its `corners` (a list, or one per form),
    else the form's corners."""
    c = r.get("corners")
    if c is None:
        c = spec["forms"][form]
    elif isinstance(c, dict):
        c = c[form]
    return [(str(x), float(t)) for x, t in c]


def row_supplies(r: dict, spec: dict) -> list[float]:
    """The supplies a row's lines must cover: its `vdd`, else the spec's supply."""
    return [float(v) for v in (r.get("vdd") or [spec.get("supply", 1.8)])]


def has_target(r: dict) -> bool:
    return "target" in r


def meets_target(row: dict, value: float) -> bool:
    """The row's design target judged (True when the row has none)."""
    if "target" not in row:
        return True
    t = row["target"]
    return value <= t if row["kind"] == "max" else value >= t


def judge_value(row: dict, value: float) -> str:
    """PASS, THIN (meets the limit, not the target) or FAIL."""
    if not meets(row, value):
        return "FAIL"
    return "PASS" if meets_target(row, value) else "THIN"


STAGES = ("pre", "post")


def shipped_code(spec: dict) -> int:
    code = spec.get("trim_code")
    if not isinstance(code, int) or isinstance(code, bool) or not 0 <= code <= 7:
        raise SpecError(f"spec: trim_code must be a 3-bit code 0..7, not {code!r}")
    return code


def _codes(codes, ship: list[int], spec: dict, form: str | None, where: str) -> list[int]:
    """A bench entry's trim codes: a list, or a mapping form -> list (e.g. the short form at the shipped
    code, the full form at the extremes too); None -> the shipped code."""
    if codes is None:
        return ship
    if isinstance(codes, dict):
        if set(codes) != set(spec["forms"]):
            raise SpecError(f"{where}: codes by form must name every form {sorted(spec['forms'])}, not {sorted(codes)}")
        lists = [codes[f] for f in ([form] if form else spec["forms"])]
    else:
        lists = [codes]
    for c in lists:
        if (not isinstance(c, list) or not c
                or any(not isinstance(x, int) or isinstance(x, bool) or not 0 <= x <= 7 for x in c)):
            raise SpecError(f"{where}: codes must be a list of trim codes 0..7, not {c!r}")
    return sorted(set(lists[0])) if form or len(lists) == 1 else sorted({x for c in lists for x in c})


def bench_codes(spec: dict, bench: str, form: str) -> list[int]:
    """Every trim code some row of the specification is guaranteed at on `bench` in `form`: the codes
    the bench must run."""
    out = {c for r in spec["rows"] for b, e in row_benches(r, spec, form=form).items() if b == bench
           for c in e["codes"]}
    return sorted(out) or [shipped_code(spec)]


def row_benches(r: dict, spec: dict, where: str = "", form: str | None = None) -> dict[str, dict]:
    """The benches that measure a row: {bench: {"blocks": [...], "codes": [...]}}.

    `bench: NAME` -> that bench measures every block of the row at the shipped trim code. The mapping
    form names each bench's blocks, as a list or as {blocks: [...], codes: [...]}: the trim codes the
    row is guaranteed at on that bench (spec `trim_codes`), a list or one per form; without codes, the
    shipped `trim_code`. `form` resolves per-form codes (without it: their union over the forms)."""
    where = where or f"row {r.get('id', '?')}"
    b = r["bench"]
    try:
        ship = [shipped_code(spec)]
    except SpecError:          # a malformed trim_code is reported where it is used (check, the benches)
        ship = []
    if isinstance(b, str):
        return {b: {"blocks": list(r["blocks"]), "codes": ship}}
    if not isinstance(b, dict) or not b:
        raise SpecError(f"{where}: bench must be a name or a mapping bench -> blocks")
    out = {}
    for name, v in b.items():
        if isinstance(v, list):
            v = {"blocks": v}
        if not isinstance(v, dict) or not isinstance(v.get("blocks"), list) or not v["blocks"]:
            raise SpecError(f"{where}: bench {name}: needs a non-empty list of blocks")
        out[name] = {"blocks": list(v["blocks"]),
                     "codes": _codes(v.get("codes"), ship, spec, form, f"{where}: bench {name}")}
    return out


def benches_of(spec: dict) -> set[str]:
    return {b for r in spec["rows"] for b in row_benches(r, spec)}


def post_benches(spec: dict) -> list[str]:
    """The benches with rows that `make post` runs on extracted netlists (spec post_layout.make)."""
    paired = set((spec.get("post_layout") or {}).get("make") or {})
    return sorted(benches_of(spec) & paired)


def stage_of(doc: dict) -> str:
    """Which netlists a result file was computed on: post when any netlist source is not design/."""
    info = doc.get("info", {})
    srcs = [info.get(k, "design") or "design" for k in ("array_netlist", "bias_netlist", "core_netlist")]
    return "pre" if all(x == "design" for x in srcs) else "post"


# The make target that runs each bench's short form (the Makefile's ARRAY_BENCHES and BIAS_BENCHES; a test
# holds the two against each other); the post-layout benches run under `make post`.
MAKE_TARGETS = {"arrays": ("step", "ties", "power", "offset", "mc", "loopgain", "window"),
                "bias": ("startup", "trim", "offstate", "refcurve", "biasmargin", "core_startup", "core_step",
                         "sequence", "core_decide")}


def rerun_hint(bench: str, stage: str | None = None, form: str = "short") -> str:
    """How to write a bench's result file again: the module and the make target that runs it."""
    if stage == "post":
        return f"`make post` (python -m adjudo.benches.{bench} on the extracted netlists)"
    tgt = next((t for t, bs in MAKE_TARGETS.items() if bench in bs), None)
    if tgt and form == "full":
        tgt += "-full"
    return f"`python -m adjudo.benches.{bench} --form {form}`" + (f" (make {tgt})" if tgt else "")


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
    note: str = ""
    target: float | None = None


def meets(row: dict, value: float) -> bool:
    """The row's limit judged: max -> value <= limit, min -> value >= limit."""
    return value <= row["limit"] if row["kind"] == "max" else value >= row["limit"]


def _margin(kind: str, value: float, limit: float) -> float:
    if limit == 0:
        return (limit - value) if kind == "max" else (value - limit)
    return ((limit - value) if kind == "max" else (value - limit)) / abs(limit)


def check(spec: dict, res: dict[str, dict], form: str = "short", strict: bool = False,
          benches: list[str] | None = None, stale: dict[str, str] | None = None,
          stage: str | None = None) -> list[Line]:
    """One Line per (row, block, corner) of the form. `stale`: {bench: why} for result files that
    cannot be trusted (results.stale); `stage`: the netlists the results must come from."""
    stale = dict(stale or {})
    if stage:
        if stage not in STAGES:
            raise SpecError(f"stage {stage!r} (one of {STAGES})")
        for b, doc in res.items():
            if stage_of(doc) != stage and b not in stale:
                stale[b] = f"{b}.json was computed on {stage_of(doc)}-layout netlists, not {stage}-layout"
    for b, doc in res.items():
        if (doc.get("options") or {}).get("ideal_bias") and b not in stale:
            stale[b] = f"{b}.json was computed with --ideal-bias (the bench's ideal IBIAS source): a diagnostic, never the judge"
    if form not in spec["forms"]:
        raise SpecError(f"no form {form!r} in the specification (have {list(spec['forms'])})")
    for b, doc in res.items():
        results.check_records(f"{b}.json", doc)
    if benches:
        unknown = sorted(set(benches) - benches_of(spec))
        if unknown:
            raise SpecError(f"no row of the specification is measured by bench(es) {unknown}")
    ship = shipped_code(spec)
    supply = float(spec.get("supply", 1.8))
    lines: list[Line] = []
    for r in spec["rows"]:
        corners = row_corners(r, spec, form)
        vdds = row_supplies(r, spec)
        for bench, ent in row_benches(r, spec, form=form).items():
            if benches and bench not in benches:
                continue
            doc = res.get(bench)
            recs = [x for x in (doc["records"] if doc else []) if x.get("row") == r["id"]]
            for block in ent["blocks"]:
                for corner, temp in corners:
                    ln = _line(r, bench, ent["codes"], ship, vdds, supply, block, corner, temp, recs, doc,
                               strict, stale)
                    if doc is None and ln.status == "MISSING":
                        ln.note = f"no {bench}.json: written by {rerun_hint(bench, stage, form)}"
                    lines.append(ln)
    return lines


def _same_v(a, b) -> bool:
    return abs(float(a) - float(b)) <= 1e-9


def _line(r, bench, codes, ship, vdds, supply, block, corner, temp, recs, doc, strict, stale) -> Line:
    """One table line: the worst record of (row, block, corner) over the trim codes the row is guaranteed
    at on this bench (a record without a `code` ran at the shipped code) and over the supplies it holds at
    (a record without `vdd` ran at the spec's supply); a code or supply without a record is MISSING, never
    a pass."""
    tag = f"{corner}/{temp:g}C"
    target = r.get("target") if (doc is None or stage_of(doc) == "pre") else None   # targets hold pre-layout
    mine = [x for x in recs if x.get("block", "") == block and x.get("corner") == corner
            and float(x.get("temp")) == float(temp)]
    by = {(c, v): [x for x in mine if int(x.get("code", ship)) == c and _same_v(x.get("vdd", supply), v)]
          for c in codes for v in vdds}
    absent = [k for k, xs in by.items() if not xs]
    if absent:
        st = "MISSING" if (doc or bench_exists(bench) or strict) else "MISSING (no bench yet)"
        note = ""
        if len(absent) != len(by):
            miss_c = sorted({c for c, _ in absent})
            miss_v = sorted({v for _, v in absent})
            note = "; ".join(([f"trim code(s) {miss_c} not measured"] if len(codes) > 1 else [])
                             + ([f"supply {', '.join(f'{v:g} V' for v in miss_v)} not measured"] if len(vdds) > 1 else []))
        return Line(r["id"], block, tag, None, r["limit"], r["brief"], r["unit"], st, note=note, target=target)
    vals = [(float(x["value"]), c, v) for (c, v), xs in by.items() for x in xs]
    if r.get("count") and any(x != int(x) for x, _, _ in vals):
        raise SpecError(f"{bench}.json: row {r['id']} ({block}, {tag}) counts, but a "
                        f"value is not a whole number: {[x for x, _, _ in vals]}")
    worst, wcode, wvdd = max(vals) if r["kind"] == "max" else min(vals)
    st = judge_value(r, worst) if target is not None else ("PASS" if meets(r, worst) else "FAIL")
    why = []
    if len(codes) > 1:
        why.append(f"worst of trim codes {codes}: code {wcode}")
    if len(vdds) > 1:
        why.append(f"worst of supplies {', '.join(f'{v:g}' for v in vdds)} V: {wvdd:g} V")
    why = "; ".join(why)
    if bench in stale:
        st, why = "STALE", stale[bench]
    return Line(r["id"], block, tag, worst, r["limit"], r["brief"], r["unit"],
                st, _margin(r["kind"], worst, r["limit"]), why, target)


SI_UNITS = ("", "V", "W", "s", "A", "F", "Hz")     # units that take an SI prefix in the table (not deg)


def _fmt(v: float | None, unit: str) -> str:
    if v is None:
        return "-"
    if unit not in SI_UNITS:
        return f"{v:.4g} {unit}"
    if unit in ("", "V") and abs(v) >= 0.1 or v == 0:
        return f"{v:.4g} {unit}".strip()
    for f, p in ((1e-3, "m"), (1e-6, "u"), (1e-9, "n"), (1e-12, "p")):
        if abs(v) >= f:
            return f"{v / f:.4g} {p}{unit}"
    return f"{v:.3g} {unit}".strip()


def table(lines: list[Line]) -> str:
    hdr = ("row", "block", "corner", "measured", "limit", "target", "brief figure", "margin", "status")
    rows = [hdr]
    for ln in lines:
        rows.append((ln.row, ln.block, ln.corner, _fmt(ln.measured, ln.unit), _fmt(ln.limit, ln.unit),
                     "-" if ln.target is None else _fmt(ln.target, ln.unit),
                     ln.brief, "-" if ln.margin is None else f"{100 * ln.margin:+.0f} %", ln.status))
    w = [max(len(str(r[i])) for r in rows) for i in range(len(hdr))]
    out = []
    for j, r in enumerate(rows):
        out.append("  ".join(str(c).ljust(w[i]) for i, c in enumerate(r)).rstrip())
        if j == 0:
            out.append("  ".join("-" * x for x in w))
    return "\n".join(out)


def verdict(lines: list[Line], strict: bool = False) -> int:
    bad = [ln for ln in lines if ln.status in ("FAIL", "THIN", "MISSING", "STALE")
           or (strict and ln.status.startswith("MISSING"))]
    return 1 if bad else 0


def load_results(directory: Path | None = None) -> tuple[dict[str, dict], dict[str, str]]:
    """The result files of a folder and, per bench, why it is stale (results.stale)."""
    d = Path(directory or env.RESULTS)
    res = results.load_all(d)
    why = {b: w for b, doc in res.items() if (w := results.stale(doc, d))}
    return res, why


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--form", default="short")
    ap.add_argument("--results", type=Path, default=None)
    ap.add_argument("--spec", type=Path, default=None)
    ap.add_argument("--strict", action="store_true", help="a row whose bench is not written yet fails too")
    ap.add_argument("--benches", nargs="+", default=None, help="hold only the rows these benches measure")
    ap.add_argument("--title", default=None, help="a line printed above the table")
    ap.add_argument("--stage", choices=STAGES, default=None,
                    help="the netlists the results must come from (pre: design/, post: extracted)")
    a = ap.parse_args(argv)
    try:
        spec = load_spec(a.spec)
        res, why = load_results(a.results)
        benches = a.benches or (post_benches(spec) if a.stage == "post" else None)
        lines = check(spec, res, a.form, a.strict, benches, why, a.stage)
    except (SpecError, ValueError) as e:
        print(f"check: ERROR: {e}", file=sys.stderr)
        return 2
    if a.title:
        print(f"== {a.title}")
    print(table(lines))
    notes = sorted({ln.note for ln in lines if ln.status == "STALE"})
    for w in notes:
        print(f"STALE: {w}")
    where = Path(a.results or env.RESULTS)
    for w in sorted({ln.note for ln in lines if ln.status == "MISSING" and ln.note.startswith("no ")}):
        print(f"MISSING: {w.replace('no ', f'no {where}/', 1)}")
    for b, w in results.markers(a.results).items():
        print(f"no result: {w}")
    n = {s: sum(1 for ln in lines if ln.status == s) for s in ("PASS", "THIN", "FAIL", "MISSING", "STALE")}
    pend = sum(1 for ln in lines if ln.status == "MISSING (no bench yet)")
    print(f"\n{n['PASS']} PASS, {n['THIN']} THIN (inside the limit, not the target), {n['FAIL']} FAIL, "
          f"{n['MISSING']} MISSING, {n['STALE']} STALE, {pend} awaiting a bench "
          f"(form {a.form}; results from {', '.join(sorted({d.get('commit', '?') for d in res.values()})) or 'none'})")
    return verdict(lines, a.strict)


if __name__ == "__main__":
    sys.exit(main())
