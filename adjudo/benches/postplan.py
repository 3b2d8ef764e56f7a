"""The post-layout pairing of spec/spec.yaml (`post_layout`): which extraction each post-layout bench
runs on, and at which corners, for `make post` (`make`) and for the CI form tests/test_post.py (`ci`).

    python -m adjudo.benches.postplan BENCH [--ci]

prints the options BENCH takes (e.g. `--form short --netlist-from pex_rc --bias-netlist pex_rc`: the
arrays are fed by the bias block extracted alike, issue 13); the Makefile's `post:` recipe passes them on. Exits 2 naming the problem when the specification has no such entry.
"""
from __future__ import annotations

import sys

from ..spec import SpecError, load_spec

# dut -> the bench option that selects its netlist (adjudo/benches/common.py, biasdeck.py)
OPTION = {"arrays": "--netlist-from", "bias": "--bias-netlist", "core": "--core-netlist"}
# extraction -> the mode of `python -m adjudo.signoff pex CELL --mode` that writes it
MODE = {"pex_rc": "rc", "pex_c": "c"}
WHICH = ("make", "ci")


def plan(which: str = "make", spec: dict | None = None) -> dict[str, dict]:
    """bench -> dict(dut, extraction, mode, option, form, corners [(corner, temp)], reason)."""
    doc = load_spec() if spec is None else spec
    where = f"spec post_layout.{which}"
    if which not in WHICH:
        raise SpecError(f"post-layout plan {which!r}: one of {WHICH}")
    entries = (doc.get("post_layout") or {}).get(which)
    if not isinstance(entries, dict) or not entries:
        raise SpecError(f"{where}: missing (a mapping bench -> dut, extraction, form or corners, reason)")
    out = {}
    for bench, e in entries.items():
        w = f"{where}.{bench}"
        if not isinstance(e, dict):
            raise SpecError(f"{w}: not a mapping")
        if e.get("dut") not in OPTION:
            raise SpecError(f"{w}: dut {e.get('dut')!r} (one of {list(OPTION)})")
        if e.get("extraction") not in MODE:
            raise SpecError(f"{w}: extraction {e.get('extraction')!r} (one of {list(MODE)})")
        if ("form" in e) == ("corners" in e):
            raise SpecError(f"{w}: give exactly one of form / corners")
        if "form" in e and e["form"] not in doc.get("forms", {}):
            raise SpecError(f"{w}: form {e['form']!r} is not a form of the specification")
        corners = e.get("corners") or doc["forms"][e["form"]]
        if not all(isinstance(c, list) and len(c) == 2 for c in corners) or not corners:
            raise SpecError(f"{w}: corners must be [corner, temp] pairs")
        reason = e.get("reason")
        if not isinstance(reason, str) or not reason.strip() or "\n" in reason.strip():
            raise SpecError(f"{w}: needs a one-line reason")
        out[bench] = dict(dut=e["dut"], extraction=e["extraction"], mode=MODE[e["extraction"]],
                          option=OPTION[e["dut"]], form=e.get("form"),
                          corners=[(str(c), float(t)) for c, t in corners], reason=reason)
    return out


def corner_args(p: dict) -> list[str]:
    """`--form F` for a form, else `--corners c/t ...`."""
    if p["form"]:
        return ["--form", p["form"]]
    return ["--corners", *(f"{c}/{t:g}" for c, t in p["corners"])]


def options(bench: str, which: str = "make", spec: dict | None = None) -> list[str]:
    pl = plan(which, spec)
    if bench not in pl:
        raise SpecError(f"spec post_layout.{which} has no bench {bench!r} (has {list(pl)})")
    p = pl[bench]
    extra = [OPTION["bias"], p["extraction"]] if p["dut"] == "arrays" else []   # the arrays' own bias block, extracted alike
    return corner_args(p) + [p["option"], p["extraction"]] + extra


def main(argv=None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    which = "ci" if "--ci" in argv else "make"
    names = [a for a in argv if a != "--ci"]
    if len(names) != 1:
        print("usage: python -m adjudo.benches.postplan BENCH [--ci]", file=sys.stderr)
        return 2
    try:
        print(" ".join(options(names[0], which)))
    except SpecError as e:
        print(f"postplan: ERROR: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
