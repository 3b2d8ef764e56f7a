"""Pre- against post-layout figures, per corner, into reports/signoff.md (section between the markers
`<!-- post-layout:begin -->` and `<!-- post-layout:end -->`, replaced on every run).

    python -m adjudo.postreport [--pre DIR] [--post DIR] [--report FILE]

Reads the bench results of the design/ netlists (build/results) and of the extracted ones
(build/results_post, `make post`), and prints the table too. Only measured figures are written; a row
that one side lacks shows "-".
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from . import env, results

BEGIN, END = "<!-- post-layout:begin -->", "<!-- post-layout:end -->"
ROWS = [("step", "lsb_correct", "1-LSB correct", 1, ""), ("step", "delay_1lsb", "1-LSB delay", 1e9, "ns"),
        ("step", "rise_time", "1-LSB rise 10-90 %", 1e9, "ns"), ("step", "delay_fullscale", "full-scale delay", 1e9, "ns"),
        ("ties", "ties_multiple_winners", "ties: most outputs past VM", 1, ""),
        ("startup", "t_bias_settle", "bias settling after power-up", 1e6, "us"),
        ("core_startup", "t_valid_powerup", "core: decision valid after power-up", 1e6, "us")]


def _val(res: dict, bench: str, row: str, block: str, corner: str, temp: float):
    doc = res.get(bench)
    for r in (doc["records"] if doc else []):
        if r["row"] == row and r.get("block") == block and r["corner"] == corner and float(r["temp"]) == temp:
            return float(r["value"])
    return None


def table(pre: dict, post: dict) -> str:
    corners = sorted({(r["corner"], float(r["temp"])) for d in post.values() for r in d["records"]},
                     key=lambda c: ("tt", "ss", "ff", "sf", "fs").index(c[0]) if c[0] in ("tt", "ss", "ff", "sf", "fs") else 9)
    which = {"step": "array_netlist", "ties": "array_netlist", "startup": "bias_netlist",
             "core_startup": "core_netlist"}
    src = {b: d.get("info", {}).get(which.get(b, "array_netlist"), "?") for b, d in post.items()}
    L = [f"Post-layout results of commit(s) {', '.join(sorted({d.get('commit', '?') for d in post.values()}))}; "
         f"pre-layout of {', '.join(sorted({d.get('commit', '?') for d in pre.values()}))}. Extracted netlists: "
         + "; ".join(f"{b}: {s}" for b, s in sorted(src.items())) + ". Each cell: pre / post.", "",
         "| block | row | " + " | ".join(f"{c}/{t:g} C" for c, t in corners) + " |",
         "|---|---|" + "---|" * len(corners)]
    for bench, row, what, scale, unit in ROWS:
        for block in ("wta", "lta", "bias", "core"):
            vals = [(_val(pre, bench, row, block, c, t), _val(post, bench, row, block, c, t)) for c, t in corners]
            if all(v is None for pair in vals for v in pair):
                continue
            fmt = lambda v: "-" if v is None else (f"{v * scale:.0f}" if scale == 1e9 else  # noqa: E731
                                                   f"{v * scale:.2f}" if scale != 1 else f"{v:g}")
            L.append(f"| {block} | {what}{f' ({unit})' if unit else ''} | "
                     + " | ".join(f"{fmt(a)} / {fmt(b)}" for a, b in vals) + " |")
    return "\n".join(L)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--pre", type=Path, default=env.RESULTS)
    ap.add_argument("--post", type=Path, default=env.BUILD / "results_post")
    ap.add_argument("--report", type=Path, default=env.REPORTS / "signoff.md")
    a = ap.parse_args(argv)
    try:
        pre, post = results.load_all(a.pre), results.load_all(a.post)
    except ValueError as e:
        print(f"postreport: ERROR: {e}", file=sys.stderr)
        return 2
    if not post:
        print(f"postreport: ERROR: no post-layout results in {a.post} (run `make post`)", file=sys.stderr)
        return 2
    t = table(pre, post)
    print(t)
    text = a.report.read_text() if a.report.is_file() else ""
    sec = f"{BEGIN}\n{t}\n{END}"
    if BEGIN in text and END in text:
        text = text[:text.index(BEGIN)] + sec + text[text.index(END) + len(END):]
    else:
        text = text.rstrip() + "\n\n## Pre- against post-layout (`make post`, short form)\n\n" + sec + "\n"
    env.write_report(a.report, text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
