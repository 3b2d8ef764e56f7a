"""Generate a transistor-level cell layout (Magic Tcl written by Python).

Flow (two Magic runs, both headless):
  1. every device of the subckt is drawn by Magic's own generator
     (`magic::gencell sky130::<model> ... guard 1`) in a scratch cell and its
     cell saved to build/layout/ (never under $PDK_ROOT);
  2. Python reads those .mag files (finger contacts, gate pads, tap ring) and
     writes the Tcl that places the devices in one row, straps sources and
     drains on met2 and gates on met1, brings every terminal up on a met3 stub
     to a met2 channel track per net above the row, labels the ports on their
     tracks, draws the block's own p+ substrate guard ring (tied to VSS), and
     writes <cell>.mag and <cell>.gds into build/layout/.

The device placer (place_device), the device geometry reader and the Tcl emitter here serve every
generator (layout/devices.py, blockgen.py, arraygen.py, coregen.py); the sign-off flow lays the
cells out with layout/blockgen.py, which also takes devices other than transistors. This file's
own build() is the original one-row cell generator, kept for reference.

Usage: python -m layout.cellgen wta_cell [--fault no_guard|spacing|short|m1_narrow]
                                         [--out build/layout]
"""
from __future__ import annotations

import argparse
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from layout.netlist import ROOT, Device, read_subckt

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MAGICRC = f"{PDK_ROOT}/sky130A/libs.tech/magic/sky130A.magicrc"
U = 0.005            # Magic internal unit (magscale 1 2), um
FAULTS = ("no_guard", "spacing", "short", "m1_narrow")


# Parameterised planted faults, written NAME:VALUE (um, on the 5 nm grid): the edge cases of the
# sign-off gates, each a grid step either side of its limit.
#   m2_gap:G     two 1 x 1 um met2 shapes G um apart, just inside the block's top-left corner
#                (blockgen.finish): G = 0.14 is exactly met2.2 (must pass both DRC decks),
#                G = 0.135 one grid step closer (must fail met2.2 / m2.2)
#   finger_dw:D  the fingers of the block's widest-finger transistor drawn D um wider (D < 0: narrower)
#                than the design (blockgen.build): D = +-0.005 must be an LVS property error
PARAM_FAULTS = ("m2_gap", "finger_dw")


def fault_name(fault: str | None) -> str | None:
    """'m2_gap:0.135' -> 'm2_gap'; a plain fault is its own name."""
    return fault.partition(":")[0] if fault else None


def fault_value(fault: str) -> float:
    """The VALUE of NAME:VALUE (um)."""
    return float(fault.partition(":")[2])


def check_fault(fault: str | None, faults: tuple[str, ...]) -> None:
    """ValueError unless `fault` is None, one of `faults`, or NAME:VALUE of a parameterised one of
    them with VALUE a number of um on the 5 nm grid."""
    if fault is None:
        return
    name, sep, val = fault.partition(":")
    if name not in faults:
        raise ValueError(f"unknown fault {fault}; one of {faults}")
    if name in PARAM_FAULTS:
        try:
            v = float(val)
        except ValueError:
            raise ValueError(f"fault {name} needs a value in um: {name}:VALUE (got {fault!r})") from None
        if abs(v / U - round(v / U)) > 1e-6:
            raise ValueError(f"fault {fault}: {v} um is not on the {U} um grid")
    elif sep:
        raise ValueError(f"fault {name} takes no value (got {fault!r})")


def um(v: int) -> str:
    return f"{v * U:.3f}um"


def u(x_um: float) -> int:
    return int(round(x_um / U))


def run_magic(script: Path, cwd: Path, log: Path, timeout: int = 1200) -> str:
    """Run a Magic Tcl script headless; raise with the log's tail on failure."""
    cmd = ["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, str(script)]
    env = dict(os.environ, PDK_ROOT=PDK_ROOT)
    try:
        p = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True,
                           timeout=timeout, env=env, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise RuntimeError("magic not found on PATH")
    out = p.stdout + p.stderr
    log.write_text(out)
    if p.returncode != 0 or "MAGIC_DONE" not in out:
        tail = "\n".join(out.splitlines()[-30:])
        raise RuntimeError(f"magic failed on {script} (rc={p.returncode}), log {log}:\n{tail}")
    return out


# ---------------------------------------------------------------- device geometry
@dataclass
class DevGeom:
    cell: str
    fbbox: tuple[int, int, int, int]
    ext: tuple[int, int, int, int]          # extent of all drawn layers
    fingers: list[tuple[int, int, int]]     # (x centre, y0, y1) of the diff-contact met1
    gate: tuple[int, int, int, int]         # bbox of the gate pads' met1 (top row)
    guard_rx: int                           # x centre of the right tap bar
    guard_by: int                           # y centre of the bottom tap bar
    guard_x0: int                           # outer left edge of the tap ring li
    guard_x1: int


def parse_mag(path: Path) -> DevGeom:
    layers: dict[str, list[tuple[int, int, int, int]]] = {}
    cur = None
    fb = None
    for ln in path.read_text().splitlines():
        m = re.match(r"<< (\w+) >>", ln)
        if m:
            cur = m.group(1)
            continue
        if ln.startswith("rect ") and cur:
            layers.setdefault(cur, []).append(tuple(int(v) for v in ln.split()[1:5]))
        if ln.startswith("string FIXED_BBOX"):
            fb = tuple(int(v) for v in ln.split()[2:6])
    diffc = layers.get("ndiffc", []) + layers.get("pdiffc", [])
    fingers = sorted(((r[0] + r[2]) // 2, r[1], r[3]) for r in diffc)
    m1 = layers["metal1"]
    top = max(f[2] for f in fingers)
    top_m1 = max(r[3] for r in m1 if r[0] <= fingers[0][0] <= r[2] and r[3] <= top + 20)
    pads = [r for r in m1 if r[1] > top_m1]
    gate = (min(r[0] for r in pads), min(r[1] for r in pads),
            max(r[2] for r in pads), max(r[3] for r in pads))
    tc = layers.get("psubdiffcont", []) + layers.get("nsubdiffcont", [])
    vbars = [r for r in tc if (r[3] - r[1]) > (r[2] - r[0])]
    hbars = [r for r in tc if (r[3] - r[1]) <= (r[2] - r[0])]
    rb = max(vbars, key=lambda r: r[0])
    bb = min(hbars, key=lambda r: r[1])
    li = layers["locali"]
    allr = [r for k, v in layers.items() if k != "checkpaint" for r in v]
    ext = (min(r[0] for r in allr), min(r[1] for r in allr),
           max(r[2] for r in allr), max(r[3] for r in allr))
    fingers = [(x, y0, y1) for x, y0, y1 in fingers]
    # met1 over the finger contacts spans slightly more than the contact
    return DevGeom(path.stem, fb, ext, fingers, gate, (rb[0] + rb[2]) // 2,
                   (bb[1] + bb[3]) // 2, min(r[0] for r in li), max(r[2] for r in li))


# ---------------------------------------------------------------- Tcl emitter
class Tcl:
    def __init__(self):
        self.lines: list[str] = []

    def __call__(self, s: str):
        self.lines.append(s)

    def box(self, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self(f"box {um(x0)} {um(y0)} {um(x1)} {um(y1)}")

    def paint(self, layer, x0, y0, x1, y1):
        self.box(x0, y0, x1, y1)
        self(f"paint {layer}")

    def sq(self, layer, x, y, half):
        self.paint(layer, x - half, y - half, x + half, y + half)

    def via1(self, x, y):   # met1 <-> met2
        self.sq("metal1", x, y, u(0.19))
        self.sq("metal2", x, y, u(0.19))
        self.sq("via1", x, y, u(0.13))

    def via1n(self, x, y):  # met1 <-> met2, narrow in x (for fingers at a tight pitch)
        self.paint("metal1", x - u(0.13), y - u(0.215), x + u(0.13), y + u(0.215))
        self.paint("metal2", x - u(0.13), y - u(0.215), x + u(0.13), y + u(0.215))
        self.sq("via1", x, y, u(0.13))

    def via2(self, x, y):   # met2 <-> met3
        self.sq("metal2", x, y, u(0.19))
        self.sq("metal3", x, y, u(0.19))
        self.sq("via2", x, y, u(0.14))

    def viali(self, x, y):  # li <-> met1
        self.sq("locali", x, y, u(0.165))
        self.sq("metal1", x, y, u(0.19))
        self.sq("viali", x, y, u(0.085))

    def text(self) -> str:
        return "\n".join(self.lines) + "\n"


def gencell_args(d: Device, fault: str | None) -> str:
    w = d.wf
    if fault == "m1_narrow" and d.name.upper() == "M1":
        w = round(w * 0.8 / U) * U
    return (f"w {w:.3f} l {d.l:.3f} nf {d.nf} m 1 guard 1 topc 1 botc 0 "
            f"full_metal 1 viasrc 100 viadrn 100 viagate 100")


@dataclass
class Stub:
    net: str
    x: int
    y: int          # terminal y (where the via2 onto the terminal sits)


@dataclass
class Built:
    cell: str
    mag: Path
    gds: Path
    devices: list[Device]
    ports: list[str]
    times: dict[str, float] = field(default_factory=dict)


def place_device(t: "Tcl", d: Device, g: DevGeom, cursor: int, oy: int, gap: int,
                 inst: str | None = None):
    """Place one generated device with its left edge at `cursor` (row origin y `oy`),
    strap sources/drains on met2, gate on met1, and bring G/S/D/B up to met3 stubs.
    Returns (stubs, next cursor, top y, bottom y)."""
    xG_rel = g.guard_x0 - u(1.6)
    left = min(g.ext[0], xG_rel - u(0.19))
    right = max(g.ext[2], g.guard_x1 + u(0.8) + u(0.19))
    ox = cursor - left
    cursor = ox + right + gap
    # place: getcell puts the FIXED_BBOX lower-left at the box lower-left
    t.box(ox + g.fbbox[0], oy + g.fbbox[1], ox + g.fbbox[0], oy + g.fbbox[1])
    t(f"getcell {g.cell}")
    t(f"identify {inst or d.name}")
    fx = [ox + f[0] for f in g.fingers]
    fy0 = oy + max(f[1] for f in g.fingers)
    fy1 = oy + min(f[2] for f in g.fingers)
    yS = fy1 - u(0.45)
    yD = fy0 + u(0.45)
    xS = ox + g.guard_x0 - u(0.8)
    xG = ox + xG_rel
    xD = ox + g.guard_x1 + u(0.8)
    xB = ox + g.guard_rx
    yB = oy + g.guard_by
    s_f = fx[0::2]
    d_f = fx[1::2]
    h = u(0.19)
    narrow = yS - yD < u(0.6)
    if narrow:
        # finger too short for two straps (one finger only): take source and drain
        # down on met2 columns below the device's tap ring, stubs rise from there
        if len(fx) != 2:
            raise ValueError(f"{d.name}: finger too short for straps")
        ym = (fy0 + fy1) // 2
        yb = oy + g.guard_by - u(1.2)
        if abs(d_f[0] - s_f[0]) < u(1.0):
            # short channel: two met2 columns would sit closer than met2.2; take both down
            # on met1 (the finger's own width) below the ring, then out sideways on met1
            fw = u(0.115)
            for xf, xo in ((s_f[0], xS), (d_f[0], xD)):
                t.paint("metal1", xf - fw, yb - fw, xf + fw, fy0)
                t.paint("metal1", min(xf, xo) - fw, yb - fw, max(xf, xo) + fw, yb + fw)
                t.via1(xo, yb)
                t.via2(xo, yb)
        else:
            for xf, xo in ((s_f[0], xS), (d_f[0], xD)):   # L-shaped met2: down, then out of the ring
                t.via1(xf, ym)
                t.paint("metal2", xf - h, yb - h, xf + h, ym)
                t.paint("metal2", min(xf, xo) - h, yb - h, max(xf, xo) + h, yb + h)
                t.via2(xo, yb)
        yS = yD = yb
    else:
        tight = len(fx) > 1 and min(b - a for a, b in zip(fx, fx[1:])) < u(0.6)
        v1 = t.via1n if tight else t.via1
        for x in s_f:
            v1(x, yS)
        for x in d_f:
            v1(x, yD)
        t.paint("metal2", xS - h, yS - h, max(s_f) + h, yS + h)
        t.paint("metal2", min(d_f) - h, yD - h, xD + h, yD + h)
        t.via2(xS, yS)
        t.via2(xD, yD)
    # gate: met1 bar over the top row of gate pads, out to the left stub
    gx0, gy0, gx1, gy1 = (ox + g.gate[0], oy + g.gate[1], ox + g.gate[2], oy + g.gate[3])
    yG = (gy0 + gy1) // 2
    t.paint("metal1", xG - h, gy0, gx1, gy1)
    t.via1(xG, yG)
    t.via2(xG, yG)
    # bulk: on the device's own tap ring (bottom-right corner)
    t.viali(xB, yB)
    t.via1(xB, yB)
    t.via2(xB, yB)
    stubs = [Stub(d.g, xG, yG), Stub(d.s, xS, yS), Stub(d.d, xD, yD), Stub(d.b, xB, yB)]
    bot = oy + g.ext[1] if not narrow else min(oy + g.ext[1], yb - u(0.4))
    return stubs, cursor, oy + g.ext[3], bot



def build(cell: str = "wta_cell", out: Path | None = None, fault: str | None = None,
          netlist: Path | None = None) -> Built:
    if fault not in (None, *FAULTS):
        raise ValueError(f"unknown fault {fault}; one of {FAULTS}")
    out = Path(out or ROOT / "build" / "layout" / cell).resolve()
    out.mkdir(parents=True, exist_ok=True)
    pdk = os.path.realpath(PDK_ROOT)
    if os.path.realpath(out).startswith(pdk):
        raise RuntimeError("refusing to write layout under PDK_ROOT")
    ports, devs = read_subckt(cell, netlist)
    t0 = time.time()
    # start clean: a stale <cell>.mag would keep its old instances on `load`
    for f in [*out.glob("*.mag"), *out.glob("*.gds")]:
        f.unlink()

    # ---- pass 1: devices from Magic's generators
    t = Tcl()
    t("set outdir [pwd]")
    for d in devs:
        t(f"load scr_{d.name}")
        t("box 0um 0um 0um 0um")
        t(f"magic::gencell sky130::{d.model} {d.name} {gencell_args(d, fault)}")
        t(f"set c [lindex [cellname list children scr_{d.name}] 0]")
        t(f'puts "DEVCELL {d.name} $c"')
        t("load $c")
        t("if {[string match \"$::env(PDK_ROOT)*\" [cellname list filepath $c]]} {error \"kit cell $c\"}")
        t("save $c")
    t('puts "MAGIC_DONE"')
    t("quit -noprompt")
    s1 = out / f"{cell}_devs.tcl"
    s1.write_text(t.text())
    log = run_magic(s1, out, out / f"{cell}_devs.log")
    devcell = dict(re.findall(r"^DEVCELL (\S+) (\S+)$", log, re.M))
    geoms = {d.name: parse_mag(out / f"{devcell[d.name]}.mag") for d in devs}
    t1 = time.time()

    # ---- pass 2: place and route
    t = Tcl()
    t("addpath [pwd]")
    t(f"load {cell} -silent")
    t("snap internal")
    stubs: list[Stub] = []
    cursor = 0
    top_y = -10 ** 9
    bot_y = 10 ** 9
    GAP = u(0.6)
    for d in devs:
        st, cursor, top, bot = place_device(t, d, geoms[d.name], cursor, 0, GAP)
        stubs += st
        top_y = max(top_y, top)
        bot_y = min(bot_y, bot)
    x_lo = -u(1.5)
    x_hi = cursor + u(1.0)

    # ---- channel above the row: one met2 track per net, full width
    nets = list(ports) + sorted({s.net for s in stubs} - set(ports))
    pitch = u(0.8)
    y0 = top_y + u(1.0)
    track = {n: y0 + i * pitch for i, n in enumerate(nets)}
    h = u(0.19)
    for n, y in track.items():
        t.paint("metal2", x_lo, y - h, x_hi, y + h)
    for s in stubs:
        yt = track[s.net]
        t.paint("metal3", s.x - h, s.y - h, s.x + h, yt + h)
        t.via2(s.x, yt)
    y_top = y0 + (len(nets) - 1) * pitch + u(3.0)

    # ---- ports: patch + label on the track, at its left end
    for i, p in enumerate(ports):
        y = track[p]
        t.paint("metal2", x_lo, y - h, x_lo + u(0.6), y + h)
        t.box(x_lo, y - h, x_lo + u(0.6), y + h)
        t(f"label {p} c metal2")
        t(f"port make {i + 1}")

    # ---- planted faults
    if fault == "spacing":   # two met2 shapes 0.10 um apart (met2.2 is 0.14)
        ys = y0 + (len(nets) - 1) * pitch + u(1.2)
        t.paint("metal2", x_lo + u(2.0), ys, x_lo + u(3.0), ys + u(1.0))
        t.paint("metal2", x_lo + u(3.1), ys, x_lo + u(4.1), ys + u(1.0))
    if fault == "short":     # met3 strap with vias joining two nets' tracks
        a, b = ("IN", "OUT") if {"IN", "OUT"} <= set(track) else nets[:2]
        xs = x_lo + u(0.9)
        t.paint("metal3", xs - h, min(track[a], track[b]) - h, xs + h, max(track[a], track[b]) + h)
        t.via2(xs, track[a])
        t.via2(xs, track[b])

    # ---- the block's guard ring: p+ tap ring in the substrate, tied to VSS
    ring = None
    if fault != "no_guard":
        m = u(2.5)
        rx0, ry0, rx1, ry1 = x_lo - m, bot_y - m, x_hi + m, y_top + m
        wd = u(0.3)     # half width of the tap
        for (a0, b0, a1, b1) in ((rx0, ry0, rx1, ry0), (rx0, ry1, rx1, ry1),
                                 (rx0, ry0, rx0, ry1), (rx1, ry0, rx1, ry1)):
            t.paint("psubdiff", a0 - wd, b0 - wd, a1 + wd, b1 + wd)
            t.paint("locali", a0 - u(0.165), b0 - u(0.165), a1 + u(0.165), b1 + u(0.165))
            t.paint("psubdiffcont", a0 - u(0.085), b0 - u(0.085), a1 + u(0.085), b1 + u(0.085))
        ring = (rx0, ry0, rx1, ry1)
        if "VSS" in track:
            y = track["VSS"]
            t.paint("metal2", rx0 - h, y - h, x_lo, y + h)
            t.viali(rx0, y)
            t.via1(rx0, y)

    t("select top cell")
    t(f"save {cell}")
    t(f"gds write {cell}.gds")
    t('puts "MAGIC_DONE"')
    t("quit -noprompt")
    s2 = out / f"{cell}.tcl"
    s2.write_text(t.text())
    run_magic(s2, out, out / f"{cell}.log")
    t2 = time.time()
    b = Built(cell, out / f"{cell}.mag", out / f"{cell}.gds", devs, ports,
              {"devices_s": round(t1 - t0, 2), "place_route_s": round(t2 - t1, 2)})
    return b


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cell", nargs="?", default="wta_cell")
    ap.add_argument("--fault", choices=FAULTS)
    ap.add_argument("--out", type=Path)
    a = ap.parse_args(argv)
    try:
        b = build(a.cell, a.out, a.fault)
    except (RuntimeError, ValueError, KeyError) as e:
        print(f"layout: FAILED: {e}", file=sys.stderr)
        return 2
    print(f"layout: {b.gds} ({len(b.devices)} devices) {b.times}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
