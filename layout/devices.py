"""Devices from Magic's own generators, their geometry, and their placement (Magic Tcl).

Every element kind of layout/netlist.py has a generator call (`magic::gencell sky130::<model>`),
a geometry read back from the generated .mag and a placer that draws its local wiring and returns
the terminals as stubs (a point on met3 from which the router takes the net up to its channel):

  fet  `magic::gencell sky130::<nfet|pfet model> w l nf guard 1 ...` (layout/cellgen.place_device)
  res  `magic::gencell sky130::sky130_fd_pr__res_xhigh_po_<w> l .. guard 1`: r0 on the top contact,
       r1 taken out to the right on met2, the guard ring (sub) on its left bar
  pnp  `magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 nx 1 ny 1`: the generator places the
       kit's fixed device cell by reference (it stays under $PDK_ROOT, never saved or copied);
       all pnps of a block go into one square grid, the element with the fewest units in the centre
       (the 1:8 pair: Q1 in the middle of Q2's eight); collector rings are shared (substrate)
  cap  `magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 w l`: bottom plate (c1) up a met3 strip,
       top plate (c0) either up a met4 strip to a met3 stub or (plate=True) straight onto the met4
       column of its net (the array output loads)
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field, replace
from pathlib import Path

from layout.cellgen import DevGeom, Tcl, gencell_args, parse_mag, place_device, u
from layout.netlist import Device, Elem

H = u(0.19)


@dataclass
class Stub:
    net: str
    x: int
    y: int
    dir: str = "up"          # up: to the channel above the row; down: to the channel below
    kind: str = "via"        # via: met3 point (via2 down to the track); plate: a met4 plate the column passes through
    xr: tuple[int, int] | None = None    # plate: allowed column x range


@dataclass
class Placed:
    stubs: list[Stub]
    top: int
    bot: int
    obst: dict[str, list[tuple[int, int, int, int]]] = field(default_factory=dict)


# ---------------------------------------------------------------- generator signatures
def fet_args(d: Device, narrow: bool = False) -> str:
    return gencell_args(d, "m1_narrow" if narrow else None)


def signature(e: Elem, narrow: bool = False) -> str:
    """'<model> <gencell args>'; elements with one signature share one generated cell."""
    if e.kind == "fet":
        d = e.fet()
        if narrow:
            d = replace(d, name="M1")
        return f"{e.model} {fet_args(d, narrow)}"
    if e.kind == "res":
        return f"{e.model} l {e.l:.3f} m 1 nx 1 guard 1"
    if e.kind == "pnp":
        return f"{e.model} nx 1 ny 1"
    if e.kind == "cap":
        return f"{e.model} w {e.w:.3f} l {e.l:.3f}"
    raise ValueError(f"no generator for {e.kind} {e.name}")


def pass1_tcl(sigs: list[str]) -> str:
    """Magic Tcl generating one cell per signature; prints 'DEVCELL k cellname filepath'.
    Cells the generator places from the kit (pnp) are not saved; our own are saved here."""
    t = Tcl()
    for k, key in enumerate(sigs):
        model, args = key.split(" ", 1)
        t(f"load scr_{k}")
        t("box 0um 0um 0um 0um")
        t(f"magic::gencell sky130::{model} D{k} {args}")
        t(f"set c [lindex [cellname list children scr_{k}] 0]")
        t(f'puts "DEVCELL {k} $c [cellname list filepath $c]"')
        t("if {![string match \"$::env(PDK_ROOT)*\" [cellname list filepath $c]] && "
          "![string match {*PDKPATH*} [cellname list filepath $c]]} {load $c; save $c}")
    return t.text()


def parse_pass1(log: str, sigs: list[str], out: Path) -> dict[str, object]:
    """Geometry per signature from the pass-1 log and the saved cells."""
    geo = {}
    for k, cell, path in re.findall(r"^DEVCELL (\d+) (\S+) ?(\S*)$", log, re.M):
        key = sigs[int(k)]
        model = key.split()[0]
        if "pnp" in model:
            geo[key] = PnpGeom(cell)
        elif "res_" in model:
            geo[key] = parse_res(out / f"{cell}.mag")
        elif "cap_mim" in model:
            geo[key] = parse_cap(out / f"{cell}.mag")
        else:
            geo[key] = parse_mag(out / f"{cell}.mag")
    missing = [s for s in sigs if s not in geo]
    if missing:
        raise RuntimeError(f"magic generator produced no cell for {missing}")
    return geo


def _layers(path: Path):
    layers: dict[str, list[tuple[int, int, int, int]]] = {}
    cur, fb = None, None
    for ln in path.read_text().splitlines():
        m = re.match(r"<< (\w+) >>", ln)
        if m:
            cur = m.group(1)
        elif ln.startswith("rect ") and cur:
            layers.setdefault(cur, []).append(tuple(int(v) for v in ln.split()[1:5]))
        elif ln.startswith("string FIXED_BBOX"):
            fb = tuple(int(v) for v in ln.split()[2:6])
    return layers, fb


def redraw_finger_width(path: Path, want: int) -> int:
    """Move the top edge of a generated MOSFET's diffusion (every finger's channel and the source/drain
    strips beside it; the gate poly above gives way) so that each finger is `want` internal units
    (5 nm) wide. Returns the width the generator drew. Magic's generator snaps half the width to the
    grid, so it draws finger widths on a 10 nm grid only (w 7.995 comes out 8.000): the planted fault
    finger_dw, one 5 nm step, needs this. Only ever applied to our own saved copy of a generated cell."""
    lines = path.read_text().splitlines()
    cur, gates = None, []
    for i, ln in enumerate(lines):
        m = re.match(r"<< (\w+) >>", ln)
        if m:
            cur = m.group(1)
        elif ln.startswith("rect ") and cur and re.fullmatch(r"[np]mos\w*", cur):
            gates.append(tuple(int(v) for v in ln.split()[1:5]))
    if not gates:
        raise ValueError(f"{path}: no transistor channel")
    drawn = {r[3] - r[1] for r in gates}
    ytop = max(r[3] for r in gates)
    if len(drawn) != 1 or {r[3] for r in gates} != {ytop}:
        raise ValueError(f"{path}: fingers of unequal width {sorted(drawn)}")
    w0 = drawn.pop()
    dy = want - w0
    if dy == 0:
        return w0
    out, cur = [], None
    for ln in lines:
        m = re.match(r"<< (\w+) >>", ln)
        if m:
            cur = m.group(1)
        elif ln.startswith("rect ") and cur:
            x0, y0, x1, y1 = (int(v) for v in ln.split()[1:5])
            if (re.fullmatch(r"[np]mos\w*", cur) or cur in ("ndiff", "pdiff")) and y1 == ytop:
                y1 += dy
            elif cur == "poly" and y0 == ytop:
                y0 += dy
            if y1 <= y0:
                raise ValueError(f"{path}: a {cur} rect vanishes moving the diffusion edge by {dy}")
            ln = f"rect {x0} {y0} {x1} {y1}"
        out.append(ln)
    path.write_text("\n".join(out) + "\n")
    return w0


# ---------------------------------------------------------------- resistor
@dataclass
class ResGeom:
    cell: str
    fbbox: tuple[int, int, int, int]
    ext: tuple[int, int, int, int]
    top: tuple[int, int, int, int]      # met1 of the upper contact
    bot: tuple[int, int, int, int]      # met1 of the lower contact
    ring_lx: int                        # x centre of the ring's left bar
    ring_x1: int                        # outer right edge of the ring


def parse_res(path: Path) -> ResGeom:
    L, fb = _layers(path)
    m1 = L["metal1"]
    top = (min(r[0] for r in m1 if r[1] >= 0), min(r[1] for r in m1 if r[1] >= 0),
           max(r[2] for r in m1 if r[1] >= 0), max(r[3] for r in m1 if r[1] >= 0))
    bot = (min(r[0] for r in m1 if r[3] <= 0), min(r[1] for r in m1 if r[3] <= 0),
           max(r[2] for r in m1 if r[3] <= 0), max(r[3] for r in m1 if r[3] <= 0))
    tc = L["psubdiffcont"]
    vb = [r for r in tc if (r[3] - r[1]) > (r[2] - r[0])]
    lb = min(vb, key=lambda r: r[0])
    li = L["locali"]
    allr = [r for k, v in L.items() if k not in ("checkpaint",) for r in v]
    ext = (min(r[0] for r in allr), min(r[1] for r in allr), max(r[2] for r in allr), max(r[3] for r in allr))
    return ResGeom(path.stem, fb, ext, top, bot, (lb[0] + lb[2]) // 2, max(r[2] for r in li))


def res_span(g: ResGeom) -> tuple[int, int]:
    """(left, right) extent relative to the cell origin, incl. the local wiring."""
    return min(g.ext[0], g.ring_lx - H) - u(0.3), g.ring_x1 + u(1.1) + H + u(0.3)


def place_res(t: Tcl, e: Elem, g: ResGeom, x: int, oy: int, inst: str) -> Placed:
    left, right = res_span(g)
    ox = x - left
    t.box(ox + g.fbbox[0], oy + g.fbbox[1], ox + g.fbbox[0], oy + g.fbbox[1])
    t(f"getcell {g.cell}")
    t(f"identify {inst}")
    r0, r1, sub = e.nodes
    xt = ox + (g.top[0] + g.top[2]) // 2
    yt = oy + (g.top[1] + g.top[3]) // 2
    t.via1(xt, yt)
    t.via2(xt, yt)
    xb = ox + (g.bot[0] + g.bot[2]) // 2
    yb = oy + (g.bot[1] + g.bot[3]) // 2
    xo = ox + g.ring_x1 + u(1.1)
    t.via1(xb, yb)
    t.paint("metal2", xb - H, yb - H, xo + H, yb + H)
    t.via2(xo, yb)
    xs = ox + g.ring_lx
    t.viali(xs, oy)
    t.via1(xs, oy)
    t.via2(xs, oy)
    return Placed([Stub(r0, xt, yt), Stub(r1, xo, yb), Stub(sub, xs, oy)],
                  oy + g.ext[3], oy + g.ext[1])


# ---------------------------------------------------------------- pnp grid
PNP = 1340           # kit cell size (units)
PNP_STEP = 1288      # the generator's own array step (6.44 um): neighbours share the collector ring


@dataclass
class PnpGeom:
    cell: str


def pnp_grid(elems: list[Elem]):
    """Square grid positions for all pnp units: the fewest-unit element in the centre,
    then the others by distance from the centre. Returns (n, [(row, col, Elem)])."""
    units = sum(e.m for e in elems)
    n = math.ceil(math.sqrt(units))
    c = (n - 1) / 2
    pos = sorted(((r, k) for r in range(n) for k in range(n)),
                 key=lambda p: ((p[0] - c) ** 2 + (p[1] - c) ** 2, p))
    out = []
    i = 0
    for e in sorted(elems, key=lambda e: (e.m, e.name)):
        for _ in range(e.m):
            out.append((*pos[i], e))
            i += 1
    return n, out


def pnp_width(n: int) -> int:
    return (n - 1) * PNP_STEP + PNP


def place_pnps(t: Tcl, elems: list[Elem], g: PnpGeom, x: int, oy: int) -> Placed:
    n, grid = pnp_grid(elems)
    nets_c = {e.nodes[0] for e in elems}
    if len(nets_c) != 1:
        raise ValueError(f"pnp collectors on different nets {nets_c}: they share the substrate")
    cnet = nets_c.pop()
    stubs = []
    # the emitter stubs of one grid column rise past the emitters above: one x offset per row
    pitch = min(1.0, 2.2 / (n - 1)) if n > 1 else 0.0
    if n > 1 and pitch < 0.7:
        raise ValueError(f"pnp grid {n}x{n}: too many rows for the emitter stubs of one column")
    offs = [u((r - (n - 1) / 2) * pitch) for r in range(n)]
    for r, k, e in grid:
        px, py = x + k * PNP_STEP, oy + r * PNP_STEP
        t.box(px, py, px, py)
        t(f"getcell {g.cell}")
        t(f"identify {e.name}_{r}_{k}")
        c, b, em = e.nodes
        # base ring -> collector ring (li bridge) when both are on one net, else a base stub
        if b == c:
            t.paint("locali", px + 100, py + 640, px + 215, py + 700)
        else:
            t.viali(px + 225, py + 900)
            t.via1(px + 225, py + 900)
            t.via2(px + 225, py + 900)
            stubs.append(Stub(b, px + 225, py + 900))
        ex = px + 670 + offs[r]
        ey = py + 670
        t.via1(ex, ey)
        t.via2(ex, ey)
        stubs.append(Stub(em, ex, ey))
    # one collector contact on the bottom-left collector bar
    cx, cy = x + 75, oy + 300
    t.viali(cx, cy)
    t.via1(cx, cy)
    t.via2(cx, cy)
    stubs.append(Stub(cnet, cx, cy))
    return Placed(stubs, oy + (n - 1) * PNP_STEP + PNP, oy)


# ---------------------------------------------------------------- MiM cap
@dataclass
class CapGeom:
    cell: str
    fbbox: tuple[int, int, int, int]
    m3: tuple[int, int, int, int]        # bottom plate
    top4: tuple[int, int, int, int]      # top plate met4 (c0)
    capm: tuple[int, int, int, int]
    m4: tuple[int, int, int, int]        # met4 of the bottom plate's via3 strip (not the top plate)


def parse_cap(path: Path) -> CapGeom:
    L, fb = _layers(path)
    bb = lambda rs: (min(r[0] for r in rs), min(r[1] for r in rs), max(r[2] for r in rs), max(r[3] for r in rs))  # noqa: E731
    cc = bb(L["mimcapcontact"])
    top4 = [r for r in L["metal4"] if r[0] <= cc[2] and r[2] >= cc[0] and r[1] <= cc[3] and r[3] >= cc[1]]
    rest = [r for r in L["metal4"] if r not in top4 and r[0] > cc[2]]
    return CapGeom(path.stem, fb, bb(L["metal3"]), bb(top4), bb(L["mimcap"]), bb(rest))


def cap_span(g: CapGeom) -> tuple[int, int]:
    return g.m3[0] - u(0.3), g.m3[2] + u(0.3)


def place_cap(t: Tcl, e: Elem, g: CapGeom, x: int, oy: int, inst: str, plate: bool = False) -> Placed:
    """Bottom plate (c1): met3 strip up from the plate's left edge to a via2 stub.
    Top plate (c0): plate=False: met4 strip up + via3 to a met3 stub; plate=True: a 'plate'
    stub, the router's met4 column of c0 runs into the top plate."""
    left, _ = cap_span(g)
    ox = x - left
    oyy = oy - g.m3[1]
    t.box(ox + g.fbbox[0], oyy + g.fbbox[1], ox + g.fbbox[0], oyy + g.fbbox[1])
    t(f"getcell {g.cell}")
    t(f"identify {inst}")
    c0, c1 = e.nodes
    ytop = oyy + g.m3[3]
    xb = ox + g.m3[0] + H
    t.paint("metal3", xb - H, ytop - u(0.3), xb + H, ytop + u(1.5))
    t.via2(xb, ytop + u(1.5))
    stubs = [Stub(c1, xb, ytop + u(1.5))]
    obst = {"metal4": [(ox + g.m4[0], oyy + g.m4[1], ox + g.m4[2], oyy + g.m4[3])],
            # met3 must keep 1.34 um from the capm (unless it is the plate itself)
            "metal3": [(ox + g.capm[0] - u(1.4), oyy + g.capm[1] - u(1.4),
                        ox + g.capm[2] + u(1.4), oyy + g.capm[3] + u(1.4))]}
    top = ytop + u(1.5) + H
    if plate:
        x0, x1 = ox + g.top4[0] + u(0.4), ox + g.top4[2] - u(0.4)
        stubs.append(Stub(c0, (x0 + x1) // 2, oyy + (g.top4[1] + g.top4[3]) // 2, "up", "plate", (x0, x1)))
        obst["plate4"] = [(ox + g.top4[0], oyy + g.top4[1], ox + g.top4[2], oyy + g.top4[3])]
    else:
        xt = ox + (g.top4[0] + g.top4[2]) // 2
        t.paint("metal4", xt - u(0.2), oyy + g.top4[1] + u(0.5), xt + u(0.2), ytop + u(1.5) + u(0.2))
        t.sq("metal3", xt, ytop + u(1.5), u(0.2))
        t.sq("via3", xt, ytop + u(1.5), u(0.16))
        t.via2(xt, ytop + u(1.5))
        stubs.append(Stub(c0, xt, ytop + u(1.5)))
        obst["metal4"].append((ox + g.top4[0], oyy + g.top4[1], ox + g.top4[2], ytop + u(1.7)))
    return Placed(stubs, top, oy, obst)


# ---------------------------------------------------------------- items (one per row slot)
class Item:
    """Something a row holds: width() in units, place(t, x, oy) -> Placed (x = left edge)."""
    name: str

    def width(self) -> int: ...

    def place(self, t: Tcl, x: int, oy: int) -> Placed: ...


@dataclass
class FetItem(Item):
    name: str
    dev: Device
    g: DevGeom

    def span(self):
        g = self.g
        return min(g.ext[0], g.guard_x0 - u(1.6) - H), max(g.ext[2], g.guard_x1 + u(0.8) + H)

    def width(self):
        a, b = self.span()
        return b - a

    def place(self, t, x, oy):
        st, _, top, bot = place_device(t, self.dev, self.g, x, oy, 0, inst=self.name)
        return Placed([Stub(s.net, s.x, s.y) for s in st], top, bot)


@dataclass
class ResItem(Item):
    name: str
    e: Elem
    g: ResGeom

    def width(self):
        a, b = res_span(self.g)
        return b - a

    def place(self, t, x, oy):
        return place_res(t, self.e, self.g, x, oy, self.name)


@dataclass
class PnpItem(Item):
    name: str
    elems: list[Elem]
    g: PnpGeom

    def width(self):
        n, _ = pnp_grid(self.elems)
        return pnp_width(n) + u(0.6)

    def place(self, t, x, oy):
        return place_pnps(t, self.elems, self.g, x + u(0.3), oy)


@dataclass
class CapItem(Item):
    name: str
    e: Elem
    g: CapGeom
    plate: bool = False

    def width(self):
        a, b = cap_span(self.g)
        return b - a

    def place(self, t, x, oy):
        return place_cap(t, self.e, self.g, x, oy, self.name, self.plate)


def make_item(name: str, e: Elem, geo: dict, narrow: bool = False, plate: bool = False) -> Item:
    g = geo[signature(e, narrow)]
    if e.kind == "fet":
        return FetItem(name, replace(e.fet(), name=name), g)
    if e.kind == "res":
        return ResItem(name, e, g)
    if e.kind == "cap":
        return CapItem(name, e, g, plate)
    raise ValueError(f"{e.kind} {e.name}: use PnpItem for pnps")
