"""Layout rule script: checks the kit's decks do not.

Rule 1 (guard ring): every block in the list is enclosed by a closed ring of tap
(GDS 65/44) drawn in the block itself: the region outside the ring must not
reach the block's devices (the bounding box of its device instances, grown by
0.1 um). Device-level tap rings inside the gencell devices do not count, only
the block's own top-level tap shapes are used.

Resolution: the ring is judged on the GDS polygons with gdstk booleans at PRECISION (1 nm, the GDS
database unit), so a gap of one 5 nm grid step in any side of the ring opens it (held by
tests/test_layout.py test_rules_flag_open_ring, a 5 nm cut in each side).

Blocks: every array (wta8, lta8) and the reference (bias_ref: the PTAT core, its pnp
array, trim ladder and mirrors) must have one; a leaf cell checked on its own must too.
Each block is checked as one: its devices are all its top-level instances (transistors,
dummies, pnps, resistors, the MiM load caps), so one ring must enclose the whole block;
the devices' own rings inside it do not count.

Which blocks (default, no CELL given): by the GDS top cell
  adjudo_core -> wta8, lta8, bias_ref      bias -> bias_ref
  any other   -> the top cell itself
A required block missing from the GDS fails too (named).

Usage: python -m layout.rules GDS [CELL ...]
Exit 1 naming each block without a closed guard ring; 0 when all have one.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import gdstk

TAP = (65, 44)
PRECISION = 1e-3     # um: gdstk boolean precision (its default, stated): a fifth of the 5 nm grid


def _has_ring(cell: gdstk.Cell) -> tuple[bool, str]:
    devs = [r for r in cell.references
            if (r.cell.name if isinstance(r.cell, gdstk.Cell) else str(r.cell)).startswith("sky130_fd_pr__")]
    if not devs:
        return False, "no device instances"
    boxes = [r.bounding_box() for r in devs]
    x0 = min(b[0][0] for b in boxes) - 0.1
    y0 = min(b[0][1] for b in boxes) - 0.1
    x1 = max(b[1][0] for b in boxes) + 0.1
    y1 = max(b[1][1] for b in boxes) + 0.1
    taps = [p for p in cell.polygons if (p.layer, p.datatype) == TAP]
    if not taps:
        return False, "no top-level tap shapes"
    tap = gdstk.boolean(taps, [], "or", precision=PRECISION)
    (bx0, by0), (bx1, by1) = cell.bounding_box()
    frame = gdstk.rectangle((bx0 - 5, by0 - 5), (bx1 + 5, by1 + 5))
    free = gdstk.boolean(frame, tap, "not", precision=PRECISION)
    corner = (bx0 - 4, by0 - 4)
    outside = [p for p in free if p.contain(corner)]
    # sample the block outline: none of it may lie in the outside region
    n = 50
    pts = []
    for i in range(n + 1):
        f = i / n
        pts += [(x0 + f * (x1 - x0), y0), (x0 + f * (x1 - x0), y1),
                (x0, y0 + f * (y1 - y0)), (x1, y0 + f * (y1 - y0))]
    for p in outside:
        if any(p.contain_any(q) for q in pts):
            return False, "tap ring open or absent: the outside reaches the devices"
    return True, "closed tap ring"


REQUIRED = {"adjudo_core": ["wta8", "lta8", "bias_ref"], "bias": ["bias_ref"]}


def required(lib: gdstk.Library) -> list[str]:
    out = []
    for top in lib.top_level():
        out += REQUIRED.get(top.name, [top.name])
    return out


def check(gds: Path, cells: list[str] | None = None) -> list[str]:
    """Return the names of blocks lacking a closed guard ring (with reasons printed)."""
    lib = gdstk.read_gds(str(gds))
    by = {c.name: c for c in lib.cells}
    cells = cells or required(lib)
    bad = []
    for name in cells:
        if name not in by:
            print(f"rules: {name}: not in {gds}")
            bad.append(name)
            continue
        ok, why = _has_ring(by[name])
        print(f"rules: {name}: {'ok' if ok else 'NO GUARD RING'} ({why})")
        if not ok:
            bad.append(name)
    return bad


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("gds", type=Path)
    ap.add_argument("cells", nargs="*")
    a = ap.parse_args(argv)
    if not a.gds.exists():
        print(f"rules: {a.gds} not found", file=sys.stderr)
        return 2
    bad = check(a.gds, a.cells or None)
    if bad:
        print(f"rules: FAIL: block(s) without a closed guard ring: {', '.join(bad)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
