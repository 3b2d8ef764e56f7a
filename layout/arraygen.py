"""Generate a whole array (wta8 / lta8) layout: Magic Tcl written by Python.

The array subckt of design/<array>.spice is flattened (cell-internal nets become <net>_<i>);
every device is drawn by Magic's own generator (layout/devices.py) and the rows are routed by
layout/route.py (level 1: met2 tracks, met3 stubs, met4 columns). Rows, bottom to top
(see reports/layout.md):

  "m1"     : D  M1a(1..8)  M1b(8..1)  D      each M1 split in two halves of nf/2 fingers,
             mirror-symmetric order ABCDEFGH HGFEDCBA (common centroid of every cell at the row
             centre), dummies at both ends
  "mirror" : D  M8 M6 M7 (cells 1..4)  MB2  M7 M6 M8 (cells 5..8)  D
  "casc"   : M5 M3 M4 M2 of cell i placed at the x of cell i's M7, then MB1
  "sense"  : MS1 MS5 of cell i placed at the x of cell i's M7
  "steer"  : MS2 MS3 of each cell                (wrapped at MAXW)
  "tail"   : MS4 of each cell                    (wrapped at MAXW)
  any device the plan does not know (a cell that gains a device): a row of its kind
  "caps"   : the MiM load caps (magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1), each above
             its own output

Output routing (the post-layout delay): every OUTi is a short met2 track at M7, M5 and MS1 of its
cell, all at one x, joined by one met4 column that runs straight into the top plate of its load cap
and on out of the array's top edge as the pin; the OUT tracks and CN keep the slots next to them
free (no neighbour runs alongside), the OUT columns keep 2.3 um to any other column.
Pins: OUT1..8 on the top edge, everything else on the bottom edge (met4).

Power: the VDD/VSS tracks are drawn wide and strapped by extra columns every 40 um (layout/route.py):
the tail-tracking mirrors spread over a 670 um row work at gm/ID ~ 15-20 /V, where 1 mV of source
potential is a 1.5-2 % current error. Planted fault `thin_power` draws them as the router of commit
0b001a3 did (0.38 um tracks, one column at the right): the extracted VSS rose 9.6 mV, VDD fell 23 mV.

Usage: python -m layout.arraygen wta8 [--fault no_guard|spacing|short|m1_narrow|thin_power|m2_gap:G]
"""
from __future__ import annotations

import argparse
import sys
import time
from dataclasses import dataclass, field, replace
from pathlib import Path

from layout import blockgen
from layout.cellgen import Tcl, check_fault, run_magic, u
from layout.netlist import ROOT, Elem, elem_line, flatten_elements
from layout.route import L1, Result, Row, route, row_positions, wrap

ARRAYS = ("wta8", "lta8")
FAULTS = ("no_guard", "spacing", "short", "m1_narrow", "thin_power", "m2_gap")
MAXW = 600.0      # um, row wrap width


@dataclass
class Built:
    cell: str
    mag: Path
    gds: Path
    devices: list
    ports: list[str]
    times: dict = field(default_factory=dict)
    res: Result | None = None


def _dummy(proto: Elem, i: int) -> Elem:
    rail = "VDD" if "pfet" in proto.model else "VSS"
    return Elem(f"DUM{i}", "fet", [rail] * 4, proto.model, round(proto.wf * 2, 4), proto.l, 2)


def _half(e: Elem, part: str, nf: int) -> Elem:
    return replace(e, name=e.name + part, w=round(e.wf * nf, 4), nf=nf)


def plan(array: str, fault=None):
    """Rows [(instance, Elem)], the caps, ports, the flat reference element list, the dummies
    and, per row, the cell whose M7 x the row's devices are aligned to (None: packed)."""
    ports, cells, own = flatten_elements(array)
    n = len(cells)
    by = {i: {e.name.upper(): e for e in es} for i, es in cells.items()}
    ownby = {e.name.upper(): e for e in own if e.kind != "cap" or e.nodes[0] not in ports}
    caps = [e for e in own if e.kind == "cap" and e.nodes[0] in ports]
    used: set = set()
    # caps inside the cells whose top plate is on an array output: a row of their own under the
    # load caps, each on its output's column like the loads
    cellcaps: dict[str, list[tuple[str, Elem]]] = {}
    for i in cells:
        for e in cells[i]:
            if e.kind == "cap" and e.nodes[0] in ports:
                cellcaps.setdefault(e.name.upper(), []).append((f"C{i}_{e.name}", e))
                used.add((i, e.name.upper()))
    dumn = [0]

    def take(i, name):
        used.add((i, name))
        return by[i][name]

    def has(i, name):
        return name in by[i] and (i, name) not in used

    def dummy(proto):
        dumn[0] += 1
        return _dummy(proto, dumn[0])

    rows: list[list[tuple[str, Elem]]] = []
    aligned: list[bool] = []
    # M1 common-centroid row
    if all(has(i, "M1") for i in cells):
        m1 = [take(i, "M1") for i in range(1, n + 1)]
        row = [("DUM", dummy(_half(m1[0], "a", (m1[0].nf + 1) // 2)))]
        for i, d in enumerate(m1, 1):
            row.append((f"C{i}_M1a", _half(d, "a", (d.nf + 1) // 2)))
        for i, d in reversed(list(enumerate(m1, 1))):
            if d.nf // 2:
                row.append((f"C{i}_M1b", _half(d, "b", d.nf // 2)))
        row.append(("DUM", dummy(_half(m1[0], "a", (m1[0].nf + 1) // 2))))
        rows.append(row)
        aligned.append(False)
    # mirror family row: M8 M6 M7 of every cell and MB2, symmetric, dummies
    fam = ["M8", "M6", "M7"]
    row = []
    half = n // 2
    for i in range(1, half + 1):
        row += [(f"C{i}_{f}", take(i, f)) for f in fam if has(i, f)]
    for k in ("MB2", "MT"):      # the array's own mirror diodes/legs in the centre
        if k in ownby:
            row.append((k, ownby.pop(k)))
    for i in range(half + 1, n + 1):
        row += [(f"C{i}_{f}", take(i, f)) for f in reversed(fam) if has(i, f)]
    if row:
        row = [("DUM", dummy(row[0][1]))] + row + [("DUM", dummy(row[-1][1]))]
        rows.append(row)
        aligned.append(False)
    for grp, al in ((["M5", "M3", "M4", "M2", "M3B", "M5B"], True), (["MS1", "MR", "MS5"], True),
                    (["MS2", "MS3", "MS3B"], False), (["MS4"], False)):
        row = []
        for i in range(1, n + 1):
            row += [(f"C{i}_{f}", take(i, f)) for f in grp if has(i, f)]
        if grp[0] == "M5" and "MB1" in ownby:
            row.append(("MB1", ownby.pop("MB1")))
        if row:
            rows.append(row)
            aligned.append(al)
    # anything not placed yet (devices added to the cell later): a row per kind
    rest = [(f"C{i}_{e.name}", e) for i in cells for e in cells[i] if (i, e.name.upper()) not in used]
    rest += [(k, e) for k, e in ownby.items()]
    for kind in (lambda e: e.kind == "fet" and "nfet" in e.model, lambda e: e.kind == "fet" and "pfet" in e.model,
                 lambda e: e.kind == "res", lambda e: e.kind == "cap"):
        r = [(nm, e) for nm, e in rest if kind(e)]
        if r:
            rows.append(r)
            aligned.append(False)
    pn = [e for nm, e in rest if e.kind == "pnp"]
    if pn:
        rows.append([("QARR", pn)])
        aligned.append(False)
    out = []
    for row in rows:
        out.append([(d.name if nm == "DUM" else nm, d) for nm, d in row])
    flat = [e for i in cells for e in cells[i]] + own
    dums = [d for row in out for nm, d in row if nm.startswith("DUM")]
    caprows = list(cellcaps.values()) + ([[(c.name, c) for c in caps]] if caps else [])
    return ports, out, caprows, flat, dums, aligned


def reference_lines(array: str) -> list[str]:
    ports, rows, caps, flat, dums, _ = plan(array)
    lines = [f".subckt {array} {' '.join(ports)}"]
    for k, e in enumerate(flat):
        lines.append(elem_line(replace(e, name=f"{k}_{e.name}")))
    for d in dums:
        lines.append(elem_line(d))
    return lines + [f".ends {array}", ""]


def reference_netlist(array: str, out: Path) -> Path:
    """Flat reference for LVS: every cell device (array nets), the array's own devices
    and caps from design/, plus the layout's tie-off dummies (listed as such)."""
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(f"* {array}: flat reference for LVS, from design/{array}.spice and its cells,\n"
                   "* sizes from design/sizes.spice (generated). DUM* are the layout's tied-off dummies.\n"
                   + "\n".join(reference_lines(array)))
    return out


def build(array: str = "wta8", out: Path | None = None, fault: str | None = None,
          pins: dict | None = None) -> Built:
    check_fault(fault, FAULTS)
    out = Path(out or ROOT / "build" / "layout" / array).resolve()
    blockgen.clean_dir(out)
    ports, rows, caps, flat, dums, aligned = plan(array, fault)
    t0 = time.time()
    narrow = {nm for row in rows for nm, _ in row if fault == "m1_narrow" and nm.startswith("C1_M1")}
    outs = sorted({e.nodes[0] for r in caps for _, e in r})
    geo = blockgen.generate(blockgen.sigs_for(rows + caps, narrow), out, array)
    t1 = time.time()
    items = blockgen.items_for(rows, geo, narrow)
    # the rows: matched rows are never wrapped; aligned rows follow the mirror row's M7s
    rws: list[Row] = []
    m7x: dict[int, int] = {}
    for k, (its, al) in enumerate(zip(items, aligned)):
        names = [nm for nm, _ in rows[k]]
        if al and m7x:
            want = []
            for nm in names:
                ci = int(nm[1:].split("_")[0]) if nm.startswith("C") and "_" in nm else None
                want.append(m7x.get(ci, max(m7x.values()) + 1))
            rws.append(Row(its, align=want))
        elif k >= 2 and not al:
            for part in wrap(its, u(MAXW)):
                rws.append(Row(part))
        else:
            rws.append(Row(its))
        if any(nm.endswith("_M7") for nm in names):
            xs = row_positions(rws[-1])
            m7x = {int(nm[1:].split("_")[0]): x for nm, x in zip(names, xs) if nm.endswith("_M7")}
    # caps on the outputs (cell caps, then the loads): each centred on the median x of its
    # output's other stubs, so the output's column runs straight through its plates
    if caps:
        scratch = Tcl()
        pos: dict[str, list[int]] = {}
        for r in rws:
            for it, x in zip(r.items, row_positions(r)):
                for s in it.place(scratch, x, 0).stubs:
                    if s.net in outs:
                        pos.setdefault(s.net, []).append(s.x)
        for crow in caps:
            cits = blockgen.items_for([crow], geo, plates=set(outs))[0]
            want = []
            for (_, c), it in zip(crow, cits):
                xs = sorted(pos.get(c.nodes[0], [0]))
                plate = (it.g.top4[0] + it.g.top4[2]) // 2 - (it.g.m3[0] - u(0.3))
                want.append(xs[len(xs) // 2] - plate)
            rws.append(Row(cits, gap=u(3.0), align=want))
    t = Tcl()
    t("addpath [pwd]")
    t(f"load {array} -silent")
    t("snap internal")
    pin_side = {p: ("top" if p in outs else "bottom") for p in ports}
    pin_side.update(pins or {})
    short = None
    if fault == "short":
        short = ("IN1", "CN")
    sens = set(outs) | {"CN"}
    res = route(t, rws, ports, L1, pins=pin_side, sensitive=sens, fault=fault, short=short)
    blockgen.finish(t, array, res, fault)
    s2 = out / f"{array}.tcl"
    s2.write_text(t.text())
    run_magic(s2, out, out / f"{array}.log", timeout=1800)
    t2 = time.time()
    ndev = sum(len(r) for r in rows) + sum(len(r) for r in caps)
    return Built(array, out / f"{array}.mag", out / f"{array}.gds", flat, ports,
                 {"devices_s": round(t1 - t0, 2), "place_route_s": round(t2 - t1, 2),
                  "instances": ndev, "dummies": len(dums)}, res)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("array", nargs="?", default="wta8", choices=ARRAYS)
    ap.add_argument("--fault", help=f"one of {FAULTS} (m2_gap:G in um)")
    ap.add_argument("--out", type=Path)
    a = ap.parse_args(argv)
    try:
        b = build(a.array, a.out, a.fault)
    except (RuntimeError, ValueError, KeyError) as e:
        print(f"layout: FAILED: {e}", file=sys.stderr)
        return 2
    print(f"layout: {b.gds} {b.times} bbox {[v * 0.005 for v in b.res.bbox]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
