"""The one list of unmet figures: tests/cases/known_failures.yaml, judged and printed.

    python -m adjudo.unmet [--lines DIR] [--results DIR --post DIR] [--known FILE]

Every entry names a row of spec/spec.yaml, a block, a corner (`ff/125C`), a stage (pre: design/
netlists, post: extracted), optionally the form whose cases alone show it (`form: full` or `form: short`; without it, every form's), the figure measured when it was listed (`measured`, with `source`: the
bench, form and commit it came from) and the open issue that owns it. No release is cut while the
list holds an entry; it only shrinks by fixing.

An entry holds a FAIL (the figure misses the row's limit) unless it says `status: THIN` (the figure meets
the limit but not the row's design target, issue 14; only a pre-layout entry of a row with a `target` can
hold one: targets hold pre-layout).

Judged against the specification lines of a run, either those the tests of `make test` recorded
(--lines, default build/test-lines: tests/conftest.py record_lines) or those of the result folders
(--results, --post: what `make check` holds):
  * a line that FAILs or is THIN and is not listed is an error (a new failure);
  * a listed entry whose line PASSes in this run is an error (fixed: take it off the list);
  * a listed entry whose line is worse than the entry holds (listed THIN, FAILs now) is an error (a new
    failure: re-list it as FAIL), and so is one that is better but still unmet (listed FAIL, THIN now:
    re-list it with `status: THIN`): the list says what it holds;
  * a listed entry the run did not measure (another form's corner, a stage CI does not run) is
    printed with the figure recorded in the list;
  * an entry with `form: full` fails only with the full form's cases (more levels, codes and vectors
    than CI poses at the same corner): a short-form run that PASSes its line prints it with the
    recorded figure; a full-form run that PASSes it is an error like any other. An entry with an
    explicit `form: short` is the converse, for a figure only the short form's smaller sample shows (the
    offset bound over 40 seeds, where the full form's 200 meet it): a full-form run that PASSes it prints
    the recorded figure; a short-form run that PASSes it is an error. Without `form`, every form holds it.
The list also holds every item of the brief not built yet (`status: NOT BUILT`: the item, the artefact, a
path in the repository, that will show it built, the make target that will build it and the owning issue,
or `issue: null` where none is filed yet). Such an entry is judged against the tree, not a run: its
artefact existing while the entry stands is an error (built: take it off the list).

Prints the list (row, block, corner, stage, status, measured, limit, target, owning issue), then the items
not built, and its length (both kinds: no release while either holds an entry); exit 1 on an error, 2 on a
malformed list.
"""
from __future__ import annotations

import argparse
import json
import re
import sys
from pathlib import Path

import yaml

from . import env, spec

KNOWN = env.ROOT / "tests" / "cases" / "known_failures.yaml"
LINES = env.BUILD / "test-lines"
ENTRY_KEYS = ("row", "block", "corner", "stage", "measured", "source", "issue")
HELD = ("FAIL", "THIN")          # what an entry may hold (`status`, default FAIL)
NOT_BUILT = "NOT BUILT"         # an item of the brief not built yet (no row, block, corner: an artefact)
NB_KEYS = ("item", "artefact", "target", "issue")
RANK = {"PASS": 0, "THIN": 1, "FAIL": 2}


def held(k: dict) -> str:
    """What a list entry holds: its `status`, default FAIL."""
    return k.get("status", "FAIL")


def not_built(k: dict) -> bool:
    """An entry for an item of the brief not built yet (`status: NOT BUILT`)."""
    return k.get("status") == NOT_BUILT


def figures(entries: list[dict]) -> list[dict]:
    """The entries that hold a measured figure (every entry but the NOT BUILT ones)."""
    return [k for k in entries if not not_built(k)]


def _check_not_built(k: dict, where: str) -> None:
    missing = [x for x in NB_KEYS if x not in k]
    if missing:
        raise spec.SpecError(f"{where}: a NOT BUILT entry needs {list(NB_KEYS)}; missing {missing}")
    extra = sorted(set(k) - set(NB_KEYS) - {"status", "note"})
    if extra:
        raise spec.SpecError(f"{where}: a NOT BUILT entry holds no {extra} (it has no measured figure)")
    for f in ("item", "artefact", "target"):
        if not isinstance(k[f], str) or not k[f].strip():
            raise spec.SpecError(f"{where}: NOT BUILT entry names no {f}")
    a = Path(k["artefact"])
    if a.is_absolute() or ".." in a.parts:
        raise spec.SpecError(f"{where}: artefact {k['artefact']!r} must be a path inside the repository")
    if not k["target"].startswith("make "):
        raise spec.SpecError(f"{where}: target {k['target']!r} must read `make <target>`")
    if k["issue"] is not None and (not isinstance(k["issue"], int) or isinstance(k["issue"], bool)):
        raise spec.SpecError(f"{where}: issue must be an issue number or null (none filed yet)")


def load(path: Path | None = None, sp: dict | None = None) -> list[dict]:
    """The list, each entry checked against the specification (a malformed entry is a SpecError
    naming the file and the entry)."""
    path = Path(path or KNOWN)
    sp = sp or spec.load_spec()
    rows = {r["id"]: r for r in sp["rows"]}
    try:
        doc = yaml.safe_load(path.read_text()) or []
    except (OSError, yaml.YAMLError) as e:
        raise spec.SpecError(f"cannot read the list of unmet figures {path}: {e}") from e
    if not isinstance(doc, list):
        raise spec.SpecError(f"{path}: must be a list of entries")
    seen = set()
    for i, k in enumerate(doc):
        where = f"{path}: entry {i + 1}"
        if not isinstance(k, dict):
            raise spec.SpecError(f"{where}: not a mapping")
        if not_built(k):
            _check_not_built(k, where)
            key = ("NOT BUILT", k["item"])
            if key in seen:
                raise spec.SpecError(f"{where}: item {k['item']!r} listed twice")
            seen.add(key)
            continue
        missing = [x for x in ENTRY_KEYS if x not in k]
        if missing:
            raise spec.SpecError(f"{where}: missing {missing}")
        where += f" ({k['row']}, {k['block']}, {k['corner']}, {k['stage']})"
        r = rows.get(k["row"])
        if r is None:
            raise spec.SpecError(f"{where}: no row {k['row']!r} in the specification")
        if k["block"] not in r["blocks"]:
            raise spec.SpecError(f"{where}: row {k['row']} has no block {k['block']!r} ({r['blocks']})")
        if not re.fullmatch(r"[a-z]{2}/-?\d+(\.\d+)?C", str(k["corner"])):
            raise spec.SpecError(f"{where}: corner must read like ff/125C")
        if k["stage"] not in spec.STAGES:
            raise spec.SpecError(f"{where}: stage must be one of {spec.STAGES}")
        if not isinstance(k["issue"], int) or isinstance(k["issue"], bool):
            raise spec.SpecError(f"{where}: issue must be an issue number")
        if isinstance(k["measured"], bool) or not isinstance(k["measured"], (int, float)):
            raise spec.SpecError(f"{where}: measured must be a number")
        if held(k) not in HELD:
            raise spec.SpecError(f"{where}: status must be one of {HELD} (default FAIL), not {k['status']!r}")
        got = spec.judge_value(r, k["measured"])
        if held(k) == "FAIL" and got != "FAIL":
            raise spec.SpecError(f"{where}: its recorded figure {k['measured']} meets the limit "
                                 f"{r['limit']}: it is not an unmet figure"
                                 + (" (an entry inside the limit but past the target says status: THIN)"
                                    if got == "THIN" else ""))
        if held(k) == "THIN":
            if k["stage"] != "pre":
                raise spec.SpecError(f"{where}: status THIN at stage {k['stage']}: targets hold pre-layout only "
                                     "(a post-layout line is held to the limit)")
            if not spec.has_target(r):
                raise spec.SpecError(f"{where}: status THIN, but row {k['row']} has no target")
            if got != "THIN":
                raise spec.SpecError(f"{where}: status THIN needs a figure inside the limit {r['limit']:g} and past "
                                     f"the target {r['target']:g}; {k['measured']} is {got}")
        if k.get("form", "short") not in sp["forms"]:
            raise spec.SpecError(f"{where}: form {k.get('form')!r} is not a form of the specification")
        key = (k["row"], k["block"], k["corner"], k["stage"])
        if key in seen:
            raise spec.SpecError(f"{where}: listed twice")
        seen.add(key)
    return doc


def keys(entries: list[dict], stage: str = "pre", form: str | None = None) -> set[tuple[str, str, str]]:
    """(row, block, corner) of the entries of one stage (and, with `form`, listed for that form)."""
    return {(k["row"], k["block"], k["corner"]) for k in figures(entries) if k["stage"] == stage
            and (form is None or k.get("form", "short") == form)}


def as_dicts(lines: list[spec.Line], stage: str) -> list[dict]:
    """The lines of a run as the list judges them (status PASS, THIN, FAIL, MISSING or STALE)."""
    return [dict(row=ln.row, block=ln.block, corner=ln.corner, stage=stage, status=ln.status,
                 measured=ln.measured) for ln in lines]


def judge(entries: list[dict], measured: list[dict], sp: dict, form: str = "short") -> tuple[list[dict], list[str]]:
    """Rows of the printed list and the errors (see the module docstring). `form`: the form of the run
    the lines come from."""
    rows = {r["id"]: r for r in sp["rows"]}
    by = {}
    for m in measured:
        by.setdefault((m["row"], m["block"], m["corner"], m["stage"]), []).append(m)
    listed = {(k["row"], k["block"], k["corner"], k["stage"]) for k in figures(entries)}
    errors, out = [], []
    for key, ms in sorted(by.items()):
        bad = [m for m in ms if m["status"] in HELD]
        if bad and key not in listed:
            m = max(bad, key=lambda m: RANK[m["status"]])
            errors.append(f"{' '.join(key)}: {m['status']} ({m['measured']:.4g}"
                          + (", inside the limit, past the target" if m["status"] == "THIN" else "")
                          + f") and is not on the list {KNOWN.name}")
    for k in entries:
        if not_built(k):
            continue
        key = (k["row"], k["block"], k["corner"], k["stage"])
        ms = [m for m in by.get(key, []) if m["status"] in RANK]
        hold = held(k)
        only = k.get("form")                                   # listed for one form's cases only
        other_form = only is not None and only != form
        if ms:
            m = max(ms, key=lambda m: RANK[m["status"]])          # the worst judged line of this key
            st, value = m["status"], m["measured"]
            if st == hold:
                where = "this run"
            elif RANK[st] > RANK[hold]:
                where = f"this run: {st}"
                errors.append(f"{' '.join(key)}: listed {hold} (issue {k['issue']}) but {st} in this run "
                              f"({value:.4g}): worse than listed, a new failure (re-list it as {st})")
            elif other_form:
                value, where = k["measured"], f"listed ({only} form's cases; {form} {st.lower()}es): {k['source']}"
            elif st == "PASS":
                where = "this run: PASSES"
                errors.append(f"{' '.join(key)}: listed (issue {k['issue']}) but PASSES in this run "
                              f"({value:.4g}): take it off the list")
            else:
                where = f"this run: {st}"
                errors.append(f"{' '.join(key)}: listed {hold} (issue {k['issue']}) but {st} in this run "
                              f"({value:.4g}, inside the limit): re-list it with status: {st}")
        else:
            value, where = k["measured"], f"listed: {k['source']}"
            gone = sorted({m["status"] for m in by.get(key, []) if m["status"] not in RANK})
            if gone:          # the run holds the line but has no figure for it: say so, then the recorded one
                where = (f"this run: {'/'.join(gone)} (no figure: its result file is missing or stale, "
                         f"make check names it); {where}")
        r = rows[k["row"]]
        out.append(dict(k, status=hold, value=value, where=where, limit=r["limit"], unit=r["unit"],
                        target=r.get("target") if k["stage"] == "pre" else None))     # targets hold pre-layout
    return out, errors


def judge_built(entries: list[dict], root: Path | None = None) -> tuple[list[dict], list[str]]:
    """The NOT BUILT entries as printed rows, and the errors: an entry whose artefact exists in the tree
    (`root`, default the repository) is built and must come off the list."""
    root = Path(root or env.ROOT)
    rows, errors = [], []
    for k in entries:
        if not not_built(k):
            continue
        rows.append(dict(k))
        if (root / k["artefact"]).exists():
            errors.append(f"NOT BUILT {k['item']!r}: its artefact {k['artefact']} exists: built, take it off the list")
    return rows, errors


def table_built(rows: list[dict]) -> str:
    hdr = ("item of the brief", "status", "artefact", "target", "issue")
    body = [(r["item"], NOT_BUILT, r["artefact"], r["target"], "none filed" if r["issue"] is None else str(r["issue"]))
            for r in rows]
    w = [max(len(str(x[i])) for x in [hdr, *body]) for i in range(len(hdr))]
    out = ["  ".join(str(c).ljust(w[i]) for i, c in enumerate(hdr)).rstrip(), "  ".join("-" * x for x in w)]
    out += ["  ".join(str(c).ljust(w[i]) for i, c in enumerate(r)).rstrip() for r in body]
    return "\n".join(out)


def table(rows: list[dict]) -> str:
    hdr = ("row", "block", "corner", "stage", "status", "measured", "limit", "target", "issue", "measured in")
    body = [(r["row"], r["block"], r["corner"], r["stage"], r.get("status", "FAIL"), spec._fmt(r["value"], r["unit"]),
             spec._fmt(r["limit"], r["unit"]), "-" if r.get("target") is None else spec._fmt(r["target"], r["unit"]),
             str(r["issue"]), r["where"]) for r in rows]
    w = [max(len(str(x[i])) for x in [hdr, *body]) for i in range(len(hdr))]
    out = ["  ".join(str(c).ljust(w[i]) for i, c in enumerate(hdr)).rstrip(), "  ".join("-" * x for x in w)]
    out += ["  ".join(str(c).ljust(w[i]) for i, c in enumerate(r)).rstrip() for r in body]
    return "\n".join(out)


def from_lines(directory: Path) -> list[dict]:
    """The specification lines the tests recorded (tests/conftest.py record_lines)."""
    d = Path(directory)
    if not d.is_dir():
        raise spec.SpecError(f"no recorded specification lines in {d} (run the tests first: make test)")
    out = []
    for f in sorted(d.glob("*.json")):
        out += json.loads(f.read_text())
    return out


def from_results(pre: Path | None, post: Path | None, sp: dict, form: str) -> list[dict]:
    out = []
    if pre and Path(pre).is_dir():
        res, why = spec.load_results(pre)
        out += as_dicts(spec.check(sp, res, form, stale=why, stage="pre"), "pre")
    if post and Path(post).is_dir():
        res, why = spec.load_results(post)
        out += as_dicts(spec.check(sp, res, form, benches=spec.post_benches(sp), stale=why, stage="post"), "post")
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--known", type=Path, default=KNOWN)
    ap.add_argument("--lines", type=Path, default=None, help="specification lines recorded by the tests")
    ap.add_argument("--results", type=Path, default=None, help="pre-layout result folder")
    ap.add_argument("--post", type=Path, default=None, help="post-layout result folder")
    ap.add_argument("--form", default="short")
    a = ap.parse_args(argv)
    try:
        sp = spec.load_spec()
        entries = load(a.known, sp)
        if a.results or a.post:
            measured = from_results(a.results, a.post, sp, a.form)
            src = f"results {a.results or '-'} / {a.post or '-'}"
        else:
            measured = from_lines(a.lines or LINES)
            src = f"the lines the tests recorded in {a.lines or LINES}"
        rows, errors = judge(entries, measured, sp, a.form if (a.results or a.post) else "short")
        built, berr = judge_built(entries)
        errors += berr
    except (spec.SpecError, ValueError) as e:
        print(f"unmet: ERROR: {e}", file=sys.stderr)
        return 2
    print(f"== The list of unmet figures ({Path(a.known).name}), judged against {src}")
    print(table(rows) if rows else "(no unmet figure)")
    print(f"\n== Items of the brief not built yet (same list; judged against the tree {env.ROOT})")
    print(table_built(built) if built else "(none)")
    print(f"{len(rows) + len(built)} entries on the list ({len(rows)} unmet figure(s), {len(built)} not built): "
          "no release is cut while it holds an entry.")
    for e in errors:
        print(f"unmet: ERROR: {e}")
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
