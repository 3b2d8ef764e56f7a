"""Composite layouts: blocks placed in rows and joined at routing level 2 (layout/route.py:
met4 stubs from the blocks' pins, met3 tracks in the channels between the rows, met5 columns).

  bias         bias_ref (the PTAT reference, its trim ladder and PMOS mirrors, in a guard ring of
               its own) next to bias_aux (start-up, power-down switches, NMOS distribution mirror)
  adjudo_core  the tile core of design/adjudo_core.spice, rows bottom to top:
                 bias | pdclamp (the PD clamps on the arrays' bias pins) | wta8
                 eight restore buffers, each under its WTA output's pin (WA1..WA8)
                 eight latches (WR1..8 -> WOUT1..8)
                 lta8
                 eight restore buffers (LA1..LA8), eight latches (LOUT1..8)
               The instances, their nets and the core's ports come from design/adjudo_core.spice;
               a new port or a renamed net follows from there.

Every block is generated (layout/blockgen.py, layout/arraygen.py) into <out>/blk/<block>/ and its
cells copied next to the composite, so one directory holds the whole hierarchy.

Usage: python -m layout.coregen bias|adjudo_core [--fault F] [--out DIR]
"""
from __future__ import annotations

import argparse
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from layout import arraygen, blockgen
from layout.cellgen import Tcl, check_fault, fault_name, run_magic, u
from layout.devices import Item, Placed, Stub
from layout.netlist import ROOT, Elem, elem_line, read_elements
from layout.route import L2, Result, Row, route, row_positions as route_positions

COMPOSITES = ("bias", "adjudo_core")
FAULTS = ("no_guard", "spacing", "short", "startup_open", "m1_narrow", "m2_gap")


@dataclass
class BlockItem(Item):
    name: str                 # instance id in the composite
    cell: str
    res: Result
    conn: dict[str, str]      # block port -> net of the composite

    def width(self):
        return self.res.bbox[2] - self.res.bbox[0]

    def place(self, t: Tcl, x: int, oy: int) -> Placed:
        bx0, by0, bx1, by1 = self.res.bbox
        ox, oyy = x - bx0, oy - by0
        t.box(x, oy, x, oy)
        t(f"getcell {self.cell}")
        t(f"identify {self.name}")
        stubs = []
        for p, r in self.res.pins.items():
            xc = ox + (r[0] + r[2]) // 2
            if r[3] >= by1:
                stubs.append(Stub(self.conn[p], xc, oyy + by1, "up"))
            else:
                stubs.append(Stub(self.conn[p], xc, oyy + by0, "down"))
        obst = {lay: [(a + ox, b + oyy, c + ox, d + oyy) for a, b, c, d in rs]
                for lay, rs in self.res.obst.items()}
        # the block's own body: stubs of the level above must not enter it
        obst.setdefault("metal4", []).append((x + u(0.5), oy + u(1.0), x + bx1 - bx0 - u(0.5), oy + by1 - by0 - u(1.0)))
        return Placed(stubs, oy + (by1 - by0), oy, obst)

    def pin_x(self, port: str, x: int) -> int:
        r = self.res.pins[port]
        return x - self.res.bbox[0] + (r[0] + r[2]) // 2


@dataclass
class Built:
    name: str
    out: Path
    ports: list[str]
    res: Result
    times: dict = field(default_factory=dict)

    @property
    def mag(self):
        return self.out / f"{self.name}.mag"

    @property
    def gds(self):
        return self.out / f"{self.name}.gds"


def _collect(out: Path, blocks: list[Path]):
    """Copy the blocks' cells next to the composite (one directory holds the hierarchy).
    Generated device cells are named by their parameters, so equal names are equal devices."""
    for d in blocks:
        for f in d.glob("*.mag"):
            shutil.copyfile(f, out / f.name)


def _finish(t: Tcl, name: str, res: Result, fault=None):
    blockgen.finish(t, name, res, fault)


def _sub_faults(fault):
    """Where a composite's fault is planted: the guard ring goes from the reference (bias_ref),
    the start-up branch opens in bias_aux, M1 narrows in the WTA array."""
    return {"no_guard": {"bias_ref": "no_guard"}, "startup_open": {"bias_aux": "startup_open"},
            "m1_narrow": {"wta8": "m1_narrow"}}.get(fault, {})


# ---------------------------------------------------------------- bias
def build_bias(out: Path, fault=None, pins=None, jobs=2) -> Built:
    t0 = time.time()
    blockgen.clean_dir(out)
    sub = _sub_faults(fault)
    blk = out / "blk"
    with ThreadPoolExecutor(jobs) as ex:
        fut = {n: ex.submit(blockgen.build, n, blk / n, sub.get(n)) for n in ("bias_ref", "bias_aux")}
        leaves = {n: f.result() for n, f in fut.items()}
    _collect(out, [lf.out for lf in leaves.values()])
    t1 = time.time()
    ports, _ = read_elements("bias")
    t = Tcl()
    t("addpath [pwd]")
    t("load bias -silent")
    t("snap internal")
    items = [BlockItem(f"X{n}", n, lf.res, {p: p for p in lf.ports}) for n, lf in leaves.items()]
    short = ("PD", "T0") if fault == "short" else None
    res = route(t, [Row([it]) for it in items], ports, L2, pins=pins, ring=False, short=short)
    _finish(t, "bias", res, fault)
    (out / "bias.tcl").write_text(t.text())
    run_magic(out / "bias.tcl", out, out / "bias.log")
    return Built("bias", out, ports, res, {"blocks_s": round(t1 - t0, 2), "place_route_s": round(time.time() - t1, 2)})


def bias_reference_lines(prefix="") -> list[str]:
    ports, elems = read_elements("bias")
    lines = [f".subckt bias {' '.join(ports)}"] + [elem_line(e) for e in elems]
    for part in ("bias_ref", "bias_aux"):
        _, mine = blockgen.block_elements(part)
        _, dums = blockgen.plan(part, mine)
        lines += [elem_line(Elem(f"{part}_{d.name}", d.kind, d.nodes, d.model, d.w, d.l, d.nf)) for d in dums]
    return lines + [".ends bias", ""]


# ---------------------------------------------------------------- core
def build(name: str = "adjudo_core", out: Path | None = None, fault: str | None = None, jobs: int | None = None):
    check_fault(fault, FAULTS)
    out = Path(out or ROOT / "build" / "layout" / name).resolve()
    import os
    jobs = jobs or max(1, min(4, len(os.sched_getaffinity(0))))
    if name == "bias":
        return build_bias(out, fault, jobs=jobs)
    if name != "adjudo_core":
        raise ValueError(f"no composite {name}")
    return build_core(out, fault, jobs)


CORE_TOP_PORTS = ("WOUT", "LOUT", "STB")     # core ports on the top edge; the rest on the bottom
ARRAY_MODELS = ("wta8", "lta8")


def _core_plan():
    """Instances of design/adjudo_core.spice by role: the bias, the two arrays, and for each array
    its buffer chain: stage 1 = the instances on the array's outputs (restore buffers), stage 2 =
    the instances on a stage-1 instance's other signal net (latches); anything else goes next to
    the bias. The core's own devices (the PD clamps) form the block pdclamp. Returns
    (ports, instances, own devices, {array instance: (stage1, stage2)}, extra instances,
    {model: {port: side}} of the pins the chains need at the bottom)."""
    ports, elems = read_elements("adjudo_core")
    insts = [e for e in elems if e.kind == "inst"]
    own = [e for e in elems if e.kind != "inst"]
    arrays = [e for e in insts if e.model in ARRAY_MODELS]
    if sorted(e.model for e in arrays) != sorted(ARRAY_MODELS) or sum(e.model == "bias" for e in insts) != 1:
        raise ValueError("adjudo_core: expected one bias, one wta8 and one lta8 instance")
    others = [e for e in insts if e.model not in (*ARRAY_MODELS, "bias")]
    global_nets = set(ports)
    chains, bottom = {}, {}
    taken = set()
    for arr in arrays:
        aports, _ = read_elements(arr.model)
        outs = [n for p, n in zip(aports, arr.nodes) if p.startswith("OUT")]
        s1, s2 = [], []
        for o in outs:
            e1 = next((e for e in others if o in e.nodes and e.name not in taken), None)
            if e1 is None:
                continue
            taken.add(e1.name)
            p1, _ = read_elements(e1.model)
            bottom.setdefault(e1.model, set()).add(p1[e1.nodes.index(o)])
            s1.append((o, e1))
            link = [n for n in e1.nodes if n not in global_nets and n != o]
            e2 = next((e for e in others if e.name not in taken and any(n in e.nodes for n in link)), None)
            if e2 is not None:
                taken.add(e2.name)
                ln = next(n for n in link if n in e2.nodes)
                p2, _ = read_elements(e2.model)
                bottom.setdefault(e2.model, set()).add(p2[e2.nodes.index(ln)])
                s2.append((ln, e1, e2))
        chains[arr.name] = (s1, s2)
    extra = [e for e in others if e.name not in taken]
    sides = {m: {p: "bottom" for p in ps} for m, ps in bottom.items()}
    return ports, insts, own, chains, extra, sides


def _conn(cell_ports: list[str], inst: Elem) -> dict[str, str]:
    if len(cell_ports) != len(inst.nodes):
        raise ValueError(f"{inst.name}: {len(inst.nodes)} nodes for the {len(cell_ports)} ports of {inst.model}")
    return dict(zip(cell_ports, inst.nodes))


def build_core(out: Path, fault=None, jobs=2) -> Built:
    t0 = time.time()
    blockgen.clean_dir(out)
    ports, insts, own, chains, extra, sides = _core_plan()
    sub = _sub_faults(fault)
    blk = out / "blk"
    leaf_models = sorted({e.model for e in insts if e.model not in (*ARRAY_MODELS, "bias")})
    with ThreadPoolExecutor(jobs) as ex:
        f = {
            "wta8": ex.submit(arraygen.build, "wta8", blk / "wta8", sub.get("wta8")),
            "lta8": ex.submit(arraygen.build, "lta8", blk / "lta8", sub.get("lta8")),
            "bias": ex.submit(build_bias, blk / "bias", fault if fault in ("no_guard", "startup_open") else None,
                              {p: "bottom" for p in read_elements("bias")[0]}, 1),
        }
        for m in leaf_models:
            f[m] = ex.submit(blockgen.build, m, blk / m, None, pins=sides.get(m, {}))
        if own:
            f["pdclamp"] = ex.submit(blockgen.build, "pdclamp", blk / "pdclamp", None,
                                     pins={p: "bottom" for p in blockgen.block_elements("pdclamp")[0]})
        b = {k: v.result() for k, v in f.items()}
    _collect(out, [x.out if hasattr(x, "out") else x.mag.parent for x in b.values()])
    t1 = time.time()

    def item(inst: Elem) -> BlockItem:
        x = b[inst.model]
        return BlockItem(inst.name, inst.model, x.res, _conn(x.ports, inst))

    W = next(e for e in insts if e.model == "wta8")
    L = next(e for e in insts if e.model == "lta8")
    B = next(e for e in insts if e.model == "bias")
    iw, il, ib = item(W), item(L), item(B)
    row0 = [ib] + ([BlockItem("XPDCLAMP", "pdclamp", b["pdclamp"].res,
                              {p: p for p in b["pdclamp"].ports})] if own else [])
    row0 += [item(e) for e in extra] + [iw]
    rows = [Row(row0, gap=u(6.0))]
    xw = dict(zip([it.name for it in row0], route_positions(rows[0])))[W.name]

    def port_of(it: BlockItem, net: str) -> str:
        return next(p for p, n in it.conn.items() if n == net)

    def chain(arr_item: BlockItem, x_arr: int):
        """stage 1 under the array's outputs, stage 2 at its stage-1 instance's link pin."""
        s1, s2 = chains[arr_item.name]
        outpin = {n: p for p, n in arr_item.conn.items()}
        its1 = [item(e) for _, e in s1]
        al1 = [arr_item.pin_x(outpin[o], x_arr) - it.pin_x(port_of(it, o), 0) for (o, _), it in zip(s1, its1)]
        r1 = Row(its1, gap=u(3.0), align=al1)
        x1 = dict(zip([e.name for _, e in s1], route_positions(r1)))
        by1 = {e.name: it for (_, e), it in zip(s1, its1)}
        its2 = [item(e2) for _, _, e2 in s2]
        al2 = [x1[e1.name] + by1[e1.name].pin_x(port_of(by1[e1.name], ln), 0) - it.pin_x(port_of(it, ln), 0)
               for (ln, e1, _), it in zip(s2, its2)]
        return [r1] + ([Row(its2, gap=u(3.0), align=al2)] if its2 else [])

    rows += chain(iw, xw)
    rows.append(Row([il], align=[xw]))
    rows += chain(il, xw)
    placed = {it.name for r in rows for it in r.items}
    left = [e.name for e in insts if e.name not in placed]
    if left:
        raise ValueError(f"adjudo_core: instances not placed by the floorplan: {left}")
    t = Tcl()
    t("addpath [pwd]")
    t("load adjudo_core -silent")
    t("snap internal")
    pins = {p: ("top" if p.startswith(CORE_TOP_PORTS) else "bottom") for p in ports}
    short = ("IN1", "IN2") if fault == "short" else None
    sens = {n for it in (iw, il) for p, n in it.conn.items() if p.startswith("OUT")}
    res = route(t, rows, ports, L2, pins=pins, ring=False, short=short, sensitive=sens)
    _finish(t, "adjudo_core", res, fault if fault == "spacing" or fault_name(fault) == "m2_gap" else None)
    (out / "adjudo_core.tcl").write_text(t.text())
    run_magic(out / "adjudo_core.tcl", out, out / "adjudo_core.log", timeout=1800)
    areas = {k: round((x.res.bbox[2] - x.res.bbox[0]) * (x.res.bbox[3] - x.res.bbox[1]) * 0.005 ** 2)
             for k, x in b.items()}
    (out / "pinmap.md").write_text(pinmap("adjudo_core", ports, res, pins))
    return Built("adjudo_core", out, ports, res,
                 {"blocks_s": round(t1 - t0, 2), "place_route_s": round(time.time() - t1, 2),
                  "block_area_um2": areas})


def pinmap(name: str, ports: list[str], res: Result, sides: dict[str, str]) -> str:
    """Markdown table of the pins: port, edge, layer, centre x and the edge y (um, origin at the
    lower left of the cell's FIXED_BBOX)."""
    x0, y0 = res.bbox[0], res.bbox[1]
    lines = [f"Pins of {name}: met4, 0.4 um wide, reaching the cell edge; coordinates in um from the "
             f"lower-left corner of the cell ({(res.bbox[2] - x0) * 0.005:.2f} x {(res.bbox[3] - y0) * 0.005:.2f} um).",
             "", "| # | port | edge | x (um) | y (um) |", "|---|---|---|---|---|"]
    for i, p in enumerate(ports, 1):
        r = res.pins[p]
        y = r[3] if sides[p] == "top" else r[1]
        lines.append(f"| {i} | {p} | {sides[p]} | {((r[0] + r[2]) / 2 - x0) * 0.005:.2f} | {(y - y0) * 0.005:.2f} |")
    return "\n".join(lines) + "\n"


def reference(name: str, path: Path) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    if name == "bias":
        lines = bias_reference_lines()
    else:
        lines = core_reference_lines()
    path.write_text(f"* {name}: reference for LVS from design/ and sizes.spice (generated); "
                    "DUM* are the layout's tied-off dummies\n" + "\n".join(lines))
    return path


def core_reference_lines() -> list[str]:
    """Hierarchical reference: the arrays (flat, with their dummies), bias, the buffers, latches and
    the core top of design/adjudo_core.spice with numeric sizes."""
    ports, elems = read_elements("adjudo_core")
    lines = []
    lines += arraygen.reference_lines("wta8") + arraygen.reference_lines("lta8")
    lines += bias_reference_lines()
    for m in sorted({e.model for e in elems if e.kind == "inst"} - {"wta8", "lta8", "bias"}):
        lines += blockgen.reference_lines(m)
    lines += [f".subckt adjudo_core {' '.join(ports)}"] + [elem_line(e) for e in elems] + [".ends adjudo_core", ""]
    return lines


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("name", choices=COMPOSITES)
    ap.add_argument("--fault", help=f"one of {FAULTS} (m2_gap:G in um)")
    ap.add_argument("--out", type=Path)
    a = ap.parse_args(argv)
    try:
        b = build(a.name, a.out, a.fault)
    except (RuntimeError, ValueError, KeyError) as e:
        print(f"layout: FAILED: {e}", file=sys.stderr)
        return 2
    print(f"layout: {b.gds} {b.times} bbox {[v * 0.005 for v in b.res.bbox]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
