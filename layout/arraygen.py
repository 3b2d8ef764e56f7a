"""Generate a whole array (wta8 / lta8) layout: Magic Tcl written by Python.

Extends layout/cellgen.py (same device generator, same per-device placement and
met3-stub / met2-channel routing) to the array subckt of design/<array>.spice:
the cells are flattened (cell-internal nets become <net>_<i>), and the devices are
placed in matched rows (see reports/layout.md):

  row "m1"     : D  M1a(1..8)  M1b(8..1)  D      each M1 split in two halves of
                 nf/2 fingers, mirror-symmetric order ABCDEFGH HGFEDCBA (common
                 centroid of every cell at the row centre), dummies at both ends
  row "mirror" : D  M8 M6 M7 (cells 1..4)  MB2  M7 M6 M8 (cells 5..8)  D
  row "casc"   : M2 M3 M4 M5 of each cell, MB1
  row "steer"  : MS1 MS2 MS3 MS5 of each cell
  row "tail"   : MS4 of each cell
  row "caps"   : the MiM load caps (magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1)

Long rows are wrapped at MAXW. Every row has a met2 channel above it with one
track per net used in the row; nets used in more than one channel are joined by
met3 columns on the right of the block (the "spine"). Dummies are tied off (all
terminals on the rail of their type: VSS for nfets, VDD for pfets). A p+ guard
ring (tied to VSS) encloses the whole array.

Usage: python -m layout.arraygen wta8 [--fault no_guard|spacing|short|m1_narrow]
"""
from __future__ import annotations

import argparse
import os
import re
import sys
import time
from dataclasses import dataclass, replace
from pathlib import Path

from layout.cellgen import (FAULTS, PDK_ROOT, Built, Stub, Tcl, gencell_args, parse_mag,
                            place_device, run_magic, u, um)
from layout.netlist import ROOT, Cap, Device, flatten_array

ARRAYS = ("wta8", "lta8")
MAXW = 600.0      # um, row wrap width


@dataclass
class Placed:
    inst: str          # instance name in the layout (C3_M1a, DUM1, MB2 ...)
    dev: Device        # nets already array-level
    sig: str           # generator signature (devices with one signature share one cell)


def _sig(nm: str, d: Device, fault=None) -> str:
    """Generator signature; the m1_narrow fault narrows cell 1's M1 halves only."""
    if fault == "m1_narrow" and nm.startswith("C1_M1"):
        d = replace(d, name="M1")
    else:
        fault = None
    return f"{d.model} {gencell_args(d, fault)}"


def _half(d: Device, part: str, nf: int) -> Device:
    wf = d.wf
    return Device(d.name + part, d.d, d.g, d.s, d.b, d.model, round(wf * nf, 4), d.l, nf)


def _dummy(proto: Device, i: int) -> Device:
    rail = "VDD" if proto.is_p else "VSS"
    nf = 2
    return Device(f"DUM{i}", rail, rail, rail, rail, proto.model, round(proto.wf * nf, 4), proto.l, nf)


def plan(array: str, fault=None):
    """Rows of devices, the caps, ports and the flat reference device list."""
    ports, cells, own, caps = flatten_array(array)
    n = len(cells)
    by = {i: {d.name.upper(): d for d in devs} for i, devs in cells.items()}
    ownby = {d.name.upper(): d for d in own}
    used = set()
    dumn = [0]

    def take(i, name):
        d = by[i][name]
        used.add((i, name))
        return d

    def dummy(proto):
        dumn[0] += 1
        return _dummy(proto, dumn[0])

    rows: list[list[tuple[str, Device]]] = []
    # M1 common-centroid row
    m1 = [take(i, "M1") for i in range(1, n + 1)]
    row = [("DUM", dummy(_half(m1[0], "a", (m1[0].nf + 1) // 2)))]
    for i, d in enumerate(m1, 1):
        row.append((f"C{i}_M1a", _half(d, "a", (d.nf + 1) // 2)))
    for i, d in reversed(list(enumerate(m1, 1))):
        if d.nf // 2:
            row.append((f"C{i}_M1b", _half(d, "b", d.nf // 2)))
    row.append(("DUM", dummy(_half(m1[0], "a", (m1[0].nf + 1) // 2))))
    rows.append(row)
    # mirror family row: M8 M6 M7 of every cell and MB2, symmetric, dummies
    fam = ["M8", "M6", "M7"]
    row = []
    half = n // 2
    for i in range(1, half + 1):
        row += [(f"C{i}_{f}", take(i, f)) for f in fam if f in by[i]]
    if "MB2" in ownby:
        row.append(("MB2", ownby.pop("MB2")))
    for i in range(half + 1, n + 1):
        row += [(f"C{i}_{f}", take(i, f)) for f in reversed(fam) if f in by[i]]
    if row:
        row = [("DUM", dummy(row[0][1]))] + row + [("DUM", dummy(row[-1][1]))]
        rows.append(row)
    groups = [["M2", "M3", "M4", "M5"], ["MS1", "MS2", "MS3", "MS5"], ["MS4"]]
    for k, grp in enumerate(groups):
        row = []
        for i in range(1, n + 1):
            row += [(f"C{i}_{f}", take(i, f)) for f in grp if f in by[i]]
        if k == 0 and "MB1" in ownby:
            row.append(("MB1", ownby.pop("MB1")))
        rows.append(row)
    # anything not placed yet (devices added to the cell later) goes in a last row
    rest = [(f"C{i}_{d.name}", d) for i in cells for d in cells[i] if (i, d.name.upper()) not in used]
    rest += [(k, d) for k, d in ownby.items()]
    if rest:
        rows.append(rest)
    # name dummies uniquely
    out = []
    for row in rows:
        out.append([(d.name if nm == "DUM" else nm, d) for nm, d in row if d is not None])
    flat = [d for i in cells for d in cells[i]] + own
    dums = [d for row in out for nm, d in row if nm.startswith("DUM")]
    return ports, out, caps, flat, dums


def reference_netlist(array: str, out: Path) -> Path:
    """Flat reference for LVS: every cell device (array nets), the array's own devices
    and caps from design/, plus the layout's tie-off dummies (listed as such)."""
    ports, rows, caps, flat, dums = plan(array)
    lines = [f"* {array}: flat reference for LVS, from design/{array}.spice and its cells,",
             "* sizes from design/sizes.spice (generated). DUM* are the layout's tied-off dummies.",
             f".subckt {array} {' '.join(ports)}"]
    for k, d in enumerate(flat):
        lines.append(f"X{k}_{d.name} {d.d} {d.g} {d.s} {d.b} {d.model} W={d.w:.4f} L={d.l:.4f}")
    for c in caps:
        lines.append(f"X{c.name} {c.c0} {c.c1} {c.model} W={c.w:.3f} L={c.l:.3f}")
    for d in dums:
        lines.append(f"X{d.name} {d.d} {d.g} {d.s} {d.b} {d.model} W={d.w:.4f} L={d.l:.4f}")
    lines += [".ends", ""]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines))
    return out


def _cap_geom(path: Path):
    txt = path.read_text()
    fb = tuple(int(v) for v in re.search(r"FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)", txt).groups())
    m3 = []
    cur = None
    for ln in txt.splitlines():
        m = re.match(r"<< (\w+) >>", ln)
        if m:
            cur = m.group(1)
        elif ln.startswith("rect ") and cur == "metal3":
            m3.append(tuple(int(v) for v in ln.split()[1:5]))
    ext = (min(r[0] for r in m3), min(r[1] for r in m3), max(r[2] for r in m3), max(r[3] for r in m3))
    return fb, ext


def build(array: str = "wta8", out: Path | None = None, fault: str | None = None) -> Built:
    if fault not in (None, *FAULTS):
        raise ValueError(f"unknown fault {fault}; one of {FAULTS}")
    out = Path(out or ROOT / "build" / "layout" / array).resolve()
    out.mkdir(parents=True, exist_ok=True)
    if os.path.realpath(out).startswith(os.path.realpath(PDK_ROOT)):
        raise RuntimeError("refusing to write layout under PDK_ROOT")
    ports, rows, caps, flat, dums = plan(array, fault)
    t0 = time.time()
    for f in [*out.glob("*.mag"), *out.glob("*.gds")]:
        f.unlink()

    # ---- pass 1: one generated cell per distinct device signature (+ the cap)
    sigs: dict[str, Device] = {}
    for row in rows:
        for nm, d in row:
            sigs.setdefault(_sig(nm, d, fault), d)
    t = Tcl()
    keys = list(sigs)
    for k, key in enumerate(keys):
        d = sigs[key]
        t(f"load scr_{k}")
        t("box 0um 0um 0um 0um")
        args = key.split(" ", 1)[1]
        t(f"magic::gencell sky130::{d.model} D{k} {args}")
        t(f"set c [lindex [cellname list children scr_{k}] 0]")
        t(f'puts "DEVCELL {k} $c"')
        t("load $c")
        t("if {[string match \"$::env(PDK_ROOT)*\" [cellname list filepath $c]]} {error \"kit cell $c\"}")
        t("save $c")
    capcell = None
    if caps:
        c0 = caps[0]
        if any((c.w, c.l, c.model) != (c0.w, c0.l, c0.model) for c in caps):
            raise ValueError(f"{array}: load caps of different sizes not supported")
        t("load scr_cap")
        t("box 0um 0um 0um 0um")
        t(f"magic::gencell sky130::{c0.model} CL w {c0.w:.3f} l {c0.l:.3f}")
        t("set c [lindex [cellname list children scr_cap] 0]")
        t('puts "CAPCELL $c"')
        t("load $c")
        t("if {[string match \"$::env(PDK_ROOT)*\" [cellname list filepath $c]]} {error \"kit cell $c\"}")
        t("save $c")
    t('puts "MAGIC_DONE"')
    t("quit -noprompt")
    s1 = out / f"{array}_devs.tcl"
    s1.write_text(t.text())
    log = run_magic(s1, out, out / f"{array}_devs.log")
    dc = dict(re.findall(r"^DEVCELL (\d+) (\S+)$", log, re.M))
    geo = {keys[int(k)]: parse_mag(out / f"{c}.mag") for k, c in dc.items()}
    if caps:
        capcell = re.search(r"^CAPCELL (\S+)$", log, re.M).group(1)
        cfb, cext = _cap_geom(out / f"{capcell}.mag")
    t1 = time.time()

    # ---- pass 2: rows, channels, spine, ring
    t = Tcl()
    t("addpath [pwd]")
    t(f"load {array} -silent")
    t("snap internal")
    h = u(0.19)
    GAP = u(0.6)
    pitch = u(0.8)
    maxw = u(MAXW)
    # wrap rows
    wrapped = []
    for ri, row in enumerate(rows):
        cur, w = [], 0
        for nm, d in row:
            g = geo[_sig(nm, d, fault)]
            wd = (max(g.ext[2], g.guard_x1 + u(1.0)) - min(g.ext[0], g.guard_x0 - u(1.8))) + GAP
            if cur and w + wd > maxw and ri >= 2:   # the matched rows (M1, mirrors) are never wrapped
                wrapped.append(cur)
                cur, w = [], 0
            cur.append((nm, d, g))
            w += wd
        wrapped.append(cur)
    channels = []      # (track dict, x range) per row
    y_cursor = 0
    x_hi = 0
    x_lo = -u(1.5)
    bot_all = None
    for row in wrapped:
        # row origin: bottom of the lowest device sits 2 um above the previous channel
        lowest = min(g.ext[1] for _, _, g in row)
        lowest = min(lowest, min(g.guard_by - u(1.6) for _, _, g in row))
        oy = y_cursor - lowest + (u(2.0) if channels else 0)
        cursor = 0
        stubs: list[Stub] = []
        top_y = -10 ** 9
        for nm, d, g in row:
            st, cursor, top, bot = place_device(t, d, g, cursor, oy, GAP, inst=nm)
            stubs += st
            top_y = max(top_y, top)
            bot_all = bot if bot_all is None else min(bot_all, bot)
        x_hi = max(x_hi, cursor)
        nets = sorted({s.net for s in stubs}, key=lambda n: (n not in ports, n))
        y0 = top_y + u(1.0)
        track = {n: y0 + i * pitch for i, n in enumerate(nets)}
        channels.append((track, stubs))
        y_cursor = y0 + (len(nets) - 1) * pitch + u(1.0)
    # caps row
    if caps:
        gapc = u(3.0)
        cw = cext[2] - cext[0]
        oy = y_cursor + u(2.0) - cext[1]
        stubs = []
        for k, c in enumerate(caps):
            ox = k * (cw + gapc) - cext[0]
            t.box(ox + cfb[0], oy + cfb[1], ox + cfb[0], oy + cfb[1])
            t(f"getcell {capcell}")
            t(f"identify {c.name}")
            ytop = oy + cext[3]
            # bottom plate (c1, met3): met3 strip up from the plate's left edge
            xb = ox + cext[0] + h
            t.paint("metal3", xb - h, ytop - u(0.3), xb + h, ytop + u(1.5))
            t.via2(xb, ytop + u(1.5))
            stubs.append(Stub(c.c1, xb, ytop + u(1.5)))
            # top plate (c0, met4): met4 strip up from the plate centre, via3 down to met3
            xt = ox + (cext[0] + cext[2]) // 2 - u(0.6)
            t.paint("metal4", xt - u(0.2), oy, xt + u(0.2), ytop + u(1.5) + u(0.2))
            t.sq("metal3", xt, ytop + u(1.5), u(0.2))
            t.sq("via3", xt, ytop + u(1.5), u(0.16))
            t.via2(xt, ytop + u(1.5))
            stubs.append(Stub(c.c0, xt, ytop + u(1.5)))
        x_hi = max(x_hi, len(caps) * (cw + gapc))
        nets = sorted({s.net for s in stubs}, key=lambda n: (n not in ports, n))
        y0 = oy + cext[3] + u(2.5)
        track = {n: y0 + i * pitch for i, n in enumerate(nets)}
        channels.append((track, stubs))
        y_cursor = y0 + (len(nets) - 1) * pitch + u(1.0)
    # stubs to tracks
    for track, stubs in channels:
        for s in stubs:
            yt = track[s.net]
            t.paint("metal3", s.x - h, s.y - h, s.x + h, yt + h)
            t.via2(s.x, yt)
    # spine: nets in more than one channel get a met3 column on the right
    where: dict[str, list[int]] = {}
    for track, _ in channels:
        for n, y in track.items():
            where.setdefault(n, []).append(y)
    multi = sorted([n for n, ys in where.items() if len(ys) > 1], key=lambda n: (n not in ports, n))
    xs0 = x_hi + u(2.0)
    col = {n: xs0 + k * pitch for k, n in enumerate(multi)}
    x_end = xs0 + max(len(multi) - 1, 0) * pitch + u(1.0)
    for track, _ in channels:
        for n, y in track.items():
            xe = col[n] + h if n in col else x_hi
            t.paint("metal2", x_lo, y - h, xe, y + h)
            if n in col:
                t.via2(col[n], y)
    for n, x in col.items():
        ys = where[n]
        t.paint("metal3", x - h, min(ys) - h, x + h, max(ys) + h)
    # ports: patch + label on the net's first track, at its left end
    first = {}
    for track, _ in channels:
        for n, y in track.items():
            first.setdefault(n, y)
    missing = [p for p in ports if p not in first]
    if missing:
        raise ValueError(f"{array}: ports without any connection: {missing}")
    for i, p in enumerate(ports):
        y = first[p]
        t.box(x_lo, y - h, x_lo + u(0.6), y + h)
        t(f"label {p} c metal2")
        t(f"port make {i + 1}")
    y_top = y_cursor + u(2.0)
    # planted faults
    if fault == "spacing":
        ys = y_cursor + u(0.5)
        t.paint("metal2", x_lo + u(2.0), ys, x_lo + u(3.0), ys + u(1.0))
        t.paint("metal2", x_lo + u(3.1), ys, x_lo + u(4.1), ys + u(1.0))
    if fault == "short":
        tr = channels[0][0]
        a, b = ("IN1", "CN") if {"IN1", "CN"} <= set(tr) else list(tr)[:2]
        xs = x_lo + u(0.9)
        t.paint("metal3", xs - h, min(tr[a], tr[b]) - h, xs + h, max(tr[a], tr[b]) + h)
        t.via2(xs, tr[a])
        t.via2(xs, tr[b])
    # the array's guard ring: p+ tap ring tied to VSS on every channel's VSS track
    if fault != "no_guard":
        m = u(2.5)
        rx0, ry0, rx1, ry1 = x_lo - m, bot_all - m, x_end + m, y_top + m
        wd = u(0.3)
        for (a0, b0, a1, b1) in ((rx0, ry0, rx1, ry0), (rx0, ry1, rx1, ry1),
                                 (rx0, ry0, rx0, ry1), (rx1, ry0, rx1, ry1)):
            t.paint("psubdiff", a0 - wd, b0 - wd, a1 + wd, b1 + wd)
            t.paint("locali", a0 - u(0.165), b0 - u(0.165), a1 + u(0.165), b1 + u(0.165))
            t.paint("psubdiffcont", a0 - u(0.085), b0 - u(0.085), a1 + u(0.085), b1 + u(0.085))
        for track, _ in channels:
            if "VSS" in track:
                y = track["VSS"]
                t.paint("metal2", rx0 - h, y - h, x_lo, y + h)
                t.viali(rx0, y)
                t.via1(rx0, y)
    t("select top cell")
    t(f"save {array}")
    t(f"gds write {array}.gds")
    t("puts \"BBOX [box values]\"")
    t('puts "MAGIC_DONE"')
    t("quit -noprompt")
    s2 = out / f"{array}.tcl"
    s2.write_text(t.text())
    run_magic(s2, out, out / f"{array}.log", timeout=1800)
    t2 = time.time()
    ndev = sum(len(r) for r in rows) + len(caps)
    return Built(array, out / f"{array}.mag", out / f"{array}.gds", flat, ports,
                 {"devices_s": round(t1 - t0, 2), "place_route_s": round(t2 - t1, 2),
                  "instances": ndev, "dummies": len(dums)})


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("array", nargs="?", default="wta8", choices=ARRAYS)
    ap.add_argument("--fault", choices=FAULTS)
    ap.add_argument("--out", type=Path)
    a = ap.parse_args(argv)
    try:
        b = build(a.array, a.out, a.fault)
    except (RuntimeError, ValueError, KeyError) as e:
        print(f"layout: FAILED: {e}", file=sys.stderr)
        return 2
    print(f"layout: {b.gds} {b.times}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
