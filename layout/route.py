"""Rows, channels, columns: the router every generator uses (Magic Tcl written by Python).

A block is a stack of rows of items (devices, or sub-blocks at the top level). Each item reports
its terminals as stubs. Between the rows run horizontal channels; every net used in a channel gets
a track there, only as long as its stubs need (not the full row). Nets used in more than one
channel, the block's ports and nets ending on a MiM top plate get one vertical column each, placed
near the median of their stubs (not in a spine at the side), so the paths are short and direct.

Two levels of the same scheme:

  level 1 (devices): stubs met3 (up from the device terminals), tracks met2, columns met4;
          the block's pins are its port columns carried out of the block (met4, top or bottom).
  level 2 (blocks):  stubs met4 (the blocks' pins), tracks met3, columns met5; the block's pins
          are met4 stubs from its outermost channels out of the block.

Track packing is a left-edge assignment: nets whose spans do not overlap share a slot. A
'sensitive' net (array outputs, CN) keeps the slots next to its own free over its span and its
column keeps a wider distance from other columns: no neighbour runs alongside it.
Power nets (VDD, VSS) run the full width of every channel they use (so they also screen) and
rise in columns at the right-hand side; at level 1 their tracks are drawn wide (PWR_TH) and strapped
across the channels by extra columns every STRAP, so that the sources of a mirror spread over a row sit
within a few mV of each other (measured on the extracted arrays, tests/test_pex.py).
"""
from __future__ import annotations

from dataclasses import dataclass, field

from layout.cellgen import Tcl, u
from layout.devices import Item, Placed, Stub


@dataclass
class Level:
    name: str
    track: str
    stub: str
    col: str
    th: int           # track half width
    pitch: int        # track pitch
    sh: int           # stub half width
    ch: int           # column half width
    cgap: int         # column layer spacing
    sgap: int         # stub layer spacing
    pad_s: int        # landing pad half size on the stub layer
    pad_sy: int       # ... in y
    margin: int       # row <-> first/last track
    D: int            # how far a column may sit from its target

    def via_ts(self, t: Tcl, x, y):
        """via between the track and the stub layer."""
        if self.name == "L1":
            t.via2(x, y)
        else:
            t.sq("metal3", x, y, u(0.2))
            t.sq("metal4", x, y, u(0.2))
            t.sq("via3", x, y, u(0.16))

    def via_sc(self, t: Tcl, x, y):
        """via stack from the stub layer to the column layer (landing)."""
        if self.name == "L1":
            t.paint("metal3", x - u(0.2), y - u(0.35), x + u(0.2), y + u(0.35))   # met3.6 area
            t.sq("via3", x, y, u(0.16))
            t.sq("metal4", x, y, u(0.2))
        else:
            t.sq("metal4", x, y, u(0.59))
            t.sq("via4", x, y, u(0.59))
            t.sq("metal5", x, y, u(0.8))


L1 = Level("L1", "metal2", "metal3", "metal4", u(0.19), u(0.8), u(0.19), u(0.2), u(0.3), u(0.3),
           u(0.2), u(0.35), u(1.0), u(6.0))
STRAP = u(40.0)   # um: pitch of the extra power-net columns (level 1)
# level-1 power track half width: two wide tracks two slots apart (sharing the free slot between them)
# keep 0.16 um (met2.2: 0.14); a normal track two slots away keeps 0.69 um
PWR_TH = u(0.72)

L2 = Level("L2", "metal3", "metal4", "metal5", u(0.2), u(1.0), u(0.2), u(0.8), u(1.6), u(0.3),
           u(0.6), u(0.6), u(2.0), u(12.0))


@dataclass
class Row:
    items: list[Item]
    gap: int = u(0.6)
    align: list[int] | None = None      # desired left x per item (then pushed right to not overlap)
    x0: int = 0


@dataclass
class Result:
    bbox: tuple[int, int, int, int]
    pins: dict[str, tuple[int, int, int, int]]          # port -> met4 rect at the block edge
    obst: dict[str, list[tuple[int, int, int, int]]]    # shapes an upper level must avoid
    ring: tuple[int, int, int, int] | None
    tracks: dict[str, float] = field(default_factory=dict)   # net -> drawn track length (um)
    columns: dict[str, tuple[int, int, int]] = field(default_factory=dict)


def _dist(a, b) -> int:
    """Chebyshev gap between two rects (negative when they overlap)."""
    dx = max(a[0] - b[2], b[0] - a[2])
    dy = max(a[1] - b[3], b[1] - a[3])
    if dx < 0 and dy < 0:
        return -1
    return max(dx, dy) if (dx >= 0) != (dy >= 0) else int((max(dx, 0) ** 2 + max(dy, 0) ** 2) ** 0.5)


class _Grid:
    """Rects bucketed by x for quick spacing checks."""
    B = u(20.0)

    def __init__(self):
        self.b: dict[int, list] = {}

    def add(self, r, tag=None):
        for k in range(r[0] // self.B, r[2] // self.B + 1):
            self.b.setdefault(k, []).append((r, tag))

    def clash(self, r, gap, ignore=None) -> bool:
        seen = set()
        for k in range((r[0] - gap) // self.B, (r[2] + gap) // self.B + 1):
            for q, tag in self.b.get(k, ()):
                if id(q) in seen or (ignore is not None and tag == ignore):
                    continue
                seen.add(id(q))
                if _dist(r, q) < gap:
                    return True
        return False


def _pack(spans: dict[str, tuple[int, int]], sensitive: set[str], gap: int,
          below: dict[str, set[str]] | None = None) -> dict[str, int]:
    """Left-edge slot assignment, slot by slot from the bottom (slot 0 is the lowest track).
    A sensitive net needs its neighbour slots empty over its span. below[n]: nets whose tracks must
    lie under n's (a stub rising from the row below to its track at the same x as n's stub descending
    from the row above: with n's track lower the two stubs would overlap)."""
    below = below or {}
    real: list[list[tuple[int, int]]] = []
    resv: list[list[tuple[int, int]]] = []

    def free(lst, a, b):
        return all(b + gap <= x0 or a - gap >= x1 for x0, x1 in lst)

    slot: dict[str, int] = {}
    left = sorted(spans, key=lambda n: (spans[n][0], n))
    s = 0
    while left:
        while len(real) <= s + 1:
            real.append([])
            resv.append([])
        for n in list(left):
            if any(m in spans and (m not in slot or slot[m] >= s) for m in below.get(n, ())):
                continue
            a, b = spans[n]
            ok = free(real[s], a, b) and free(resv[s], a, b)
            if ok and n in sensitive:
                ok = (s == 0 or free(real[s - 1], a, b)) and free(real[s + 1], a, b)
            if not ok:
                continue
            real[s].append((a, b))
            slot[n] = s
            left.remove(n)
            if n in sensitive:
                if s > 0:
                    resv[s - 1].append((a, b))
                resv[s + 1].append((a, b))
        s += 1
        if s > 2 * len(spans) + 2:
            raise ValueError(f"channel tracks: cyclic stub order among {sorted(left)} (stubs of these nets "
                             "from above and below meet at the same x)")
    return slot


def _stub_order(stubs: dict[str, list[Stub]], gap: int) -> dict[str, set[str]]:
    """below[n] for one channel: nets with a stub rising from the row below within `gap` (centre to
    centre) of a stub of n descending from the row above."""
    ups = [(s.x, n) for n, sts in stubs.items() for s in sts if s.dir == "up"]
    dns = [(s.x, n) for n, sts in stubs.items() for s in sts if s.dir != "up"]
    below: dict[str, set[str]] = {}
    for xd, nd in dns:
        for xu, nu in ups:
            if nu != nd and abs(xu - xd) < gap:
                below.setdefault(nd, set()).add(nu)
    return below


def _track_clash(n: str, x: int, chans, spans, slots, sensitive: set[str], gap: int) -> bool:
    """True when stretching net n's tracks to a column at x would run into another net's track on the
    same slot (or, next to a sensitive net, on a neighbour slot). A column found outside the window
    the tracks were packed for (the widened search) must not short two tracks."""
    for c in chans:
        a, b = spans[c][n]
        a, b = min(a, x), max(b, x)
        s = slots[c][n]
        for m, sm in slots[c].items():
            if m == n:
                continue
            near = sm == s or (abs(sm - s) == 1 and (n in sensitive or m in sensitive))
            if not near:
                continue
            ma, mb = spans[c][m]
            if not (b + gap <= ma or a - gap >= mb):
                return True
    return False


def route(t: Tcl, rows: list[Row], ports: list[str], lv: Level, *, pins: dict[str, str] | None = None,
          power=("VDD", "VSS"), sensitive=(), ring: bool = True, label: bool = True,
          sub_obst: dict[str, list] | None = None, fault: str | None = None,
          short: tuple[str, str] | None = None) -> Result:
    """Place the rows, route every net, draw pins, labels and (level 1) the p+ guard ring.
    pins: port -> 'top' | 'bottom' (default 'top')."""
    pins = dict(pins or {})
    sensitive = set(sensitive)
    power = [p for p in power]
    for p in ports:
        pins.setdefault(p, "top")
    scratch = Tcl()
    # ---- 1. row x placement (dry run at oy = 0 for the relative stubs)
    prow = []
    for row in rows:
        xs = row_positions(row)
        rel = [it.place(scratch, x, 0) for it, x in zip(row.items, xs)]
        bot = min(p.bot for p in rel) if rel else 0
        top = max(p.top for p in rel) if rel else 0
        right = max((x + it.width() for it, x in zip(row.items, xs)), default=0)
        prow.append((row, xs, rel, bot, top, right))
    nrow = len(prow)
    x_lo = min((r.x0 for r in rows), default=0) - u(1.5)
    x_dev = max(p[5] for p in prow) if prow else 0
    # ---- 2. channel membership
    chan: list[dict[str, list[Stub]]] = [dict() for _ in range(nrow + 1)]
    plates: dict[str, list[tuple[int, Stub]]] = {}
    for k, (row, xs, rel, *_r) in enumerate(prow):
        for p in rel:
            for s in p.stubs:
                if s.kind == "plate":
                    plates.setdefault(s.net, []).append((k, s))
                    continue
                c = k + 1 if s.dir == "up" else k
                chan[c].setdefault(s.net, []).append(s)
    # L2: ports get a pseudo stub in the outermost channel on their side
    nets_all = set()
    for c in chan:
        nets_all |= set(c)
    nets_all |= set(plates)
    missing = [p for p in ports if p not in nets_all]
    if missing:
        raise ValueError(f"ports without any connection: {missing}")
    where = {n: [c for c in range(nrow + 1) if n in chan[c]] for n in nets_all}
    # ---- 3. targets and columns needed
    pw_x = x_dev + u(3.0)
    target: dict[str, int] = {}
    xrange_: dict[str, tuple[int, int]] = {}
    for n in nets_all:
        xs_ = sorted(s.x for c in where[n] for s in chan[c][n])
        if n in plates:     # the column must pass through every top plate of the net
            a = max(s.xr[0] for _, s in plates[n])
            b = min(s.xr[1] for _, s in plates[n])
            if a > b:
                raise ValueError(f"{lv.name}: the MiM top plates of {n} do not line up")
            xrange_[n] = (a, b)
            target[n] = (a + b) // 2
        elif n in power:
            target[n] = pw_x + power.index(n) * (2 * lv.ch + lv.cgap + u(0.4))
        else:
            target[n] = xs_[len(xs_) // 2] if xs_ else 0
    if lv.name == "L2":
        top_c, bot_c = nrow, 0
        for p in ports:
            c = top_c if pins[p] == "top" else bot_c
            chan[c].setdefault(p, [])
            where[p] = sorted(set(where.get(p, [])) | {c})
    needcol = {n for n in nets_all if len(where[n]) > 1 or n in plates or n in ports}
    # ---- 4. spans and packing
    spans = []
    for c in range(nrow + 1):
        sp = {}
        for n, sts in chan[c].items():
            xs_ = [s.x for s in sts]
            if n in power:
                a, b = x_lo, pw_x + u(4.0)
            else:
                a, b = (min(xs_), max(xs_)) if xs_ else (target[n], target[n])
                if n in needcol:
                    lo, hi = xrange_.get(n, (target[n] - lv.D, target[n] + lv.D))
                    a, b = min(a, lo), max(b, hi)
            sp[n] = (a, b)
        spans.append(sp)
    track_gap = u(1.0)     # end-to-end gap of two tracks sharing a slot
    # level 1: a power track is drawn wide (PWR_TH) over its own slot and half of each neighbour slot,
    # which the packing keeps free as it does a sensitive net's
    # (planted fault 'thin_power': neither wide power tracks nor straps, the router of commit 0b001a3)
    wide = set(power) if lv.name == "L1" and fault != "thin_power" else set()
    slots = [_pack(sp, sensitive | wide, track_gap, _stub_order(chan[c], 2 * lv.sh + lv.sgap + u(0.05)))
             for c, sp in enumerate(spans)]
    nslot = [max(s.values()) + 1 if s else 0 for s in slots]
    # ---- 5. vertical placement
    y = 0
    ch_y0 = [0] * (nrow + 1)
    row_oy = [0] * nrow
    for k in range(nrow + 1):
        if nslot[k]:
            ch_y0[k] = y + (lv.margin if k > 0 else 0)
            y = ch_y0[k] + (nslot[k] - 1) * lv.pitch + lv.margin
        else:
            ch_y0[k] = y
        if k < nrow:
            row, xs, rel, bot, top, right = prow[k]
            row_oy[k] = y - bot + (lv.margin if k > 0 or nslot[0] else 0)
            y = row_oy[k] + top
    y_end = y + (0 if nslot[nrow] else lv.margin)
    y_start = 0 if nslot[0] else row_oy[0] + prow[0][3] - lv.margin if nrow else 0
    tracky = [{n: ch_y0[c] + s * lv.pitch for n, s in slots[c].items()} for c in range(nrow + 1)]
    # ---- 6. draw the rows, collect absolute stubs and obstacles
    sobst = _Grid()      # stub layer
    cobst = _Grid()      # column layer
    stubs_abs: list[tuple[int, Stub]] = []
    plate_abs: dict[str, list[tuple[Stub, int]]] = {}
    for k, (row, xs, rel, bot, top, right) in enumerate(prow):
        for it, x in zip(row.items, xs):
            p = it.place(t, x, row_oy[k])
            for s in p.stubs:
                if s.kind == "plate":
                    plate_abs.setdefault(s.net, []).append((s, k))
                else:
                    stubs_abs.append((k + 1 if s.dir == "up" else k, s))
            pnet = next((s.net for s in p.stubs if s.kind == "plate"), None)
            for lay, rs in p.obst.items():
                for r in rs:
                    if lay == lv.stub:
                        sobst.add(r)
                    if lay == lv.col:
                        cobst.add(r)
                    if lay == "plate4" and lv.col == "metal4":
                        cobst.add(r, tag=("plate", pnet))
    for lay, rs in (sub_obst or {}).items():
        for r in rs:
            if lay == lv.col:
                cobst.add(r)
            if lay == lv.stub:
                sobst.add(r)
    h = lv.sh
    for c, s in stubs_abs:
        yt = tracky[c][s.net]
        r = (s.x - h, min(s.y, yt) - h, s.x + h, max(s.y, yt) + h)
        t.paint(lv.stub, *r)
        lv.via_ts(t, s.x, yt)
        sobst.add(r, tag=s.net)
    if short:   # planted fault: a stub of net a also dropped onto net b's track in the same channel
        a_, b_ = short
        hit = next(((c, s) for c, s in stubs_abs if s.net == a_ and b_ in tracky[c]), None)
        if hit is None:
            raise ValueError(f"short fault: nets {a_} and {b_} share no channel")
        c, s = hit
        yt = tracky[c][b_]
        t.paint(lv.stub, s.x - h, min(s.y, yt) - h, s.x + h, max(s.y, yt) + h)
        lv.via_ts(t, s.x, yt)
        chan[c][b_].append(Stub(b_, s.x, s.y))
    # ---- 7. columns
    y_bot_edge = y_start - (u(3.5) if ring else u(1.0))
    y_top_edge = y_end + (u(3.5) if ring else u(1.0))
    cols: dict[str, tuple[int, int, int]] = {}
    placed_cols: list[tuple[tuple[int, int, int, int], bool]] = []
    order = sorted(needcol, key=lambda n: (n not in plates, n not in sensitive, n in power, n))

    def column_free(n, x, ylo, yhi, land, extra=0) -> bool:
        """Net n's column at x over ylo..yhi, with its landing pads at the track heights `land`, keeps its
        spacing (+ extra) to the drawn column-layer shapes, to the columns placed so far (a sensitive
        net's 2 um more at level 1) and to the stubs."""
        cr = (x - lv.ch, ylo - lv.ch, x + lv.ch, yhi + lv.ch)
        if cobst.clash(cr, lv.cgap + extra, ignore=("plate", n)):
            return False
        for q, sens in placed_cols:
            if _dist(cr, q) < lv.cgap + extra + (u(2.0) if (sens or n in sensitive) and lv.name == "L1" else 0):
                return False
        return not any(sobst.clash((x - lv.pad_s, yy - lv.pad_sy, x + lv.pad_s, yy + lv.pad_sy), lv.sgap)
                       for yy in land)

    for n in order:
        ys = [tracky[c][n] for c in where[n]]
        ys += [s.y for s, _ in plate_abs.get(n, [])]
        ylo, yhi = min(ys), max(ys)
        if lv.name == "L1" and n in ports:
            if pins[n] == "top":
                yhi = y_top_edge
            else:
                ylo = y_bot_edge
        lo0, hi0 = xrange_.get(n, (target[n] - lv.D, target[n] + lv.D))
        if n in power:
            lo0, hi0 = target[n], target[n] + u(4.0)
        found = None
        step = u(0.05)
        land = [tracky[c][n] for c in where[n]]
        # the search window around the net's target; when it is full (a dense block), it widens (x2, x4)
        # for nets without a fixed window, nearest positions first, every clash still checked
        widen = (1,) if (n in power or n in xrange_) else (1, 2, 4)
        cands, tried = [], set()
        for f in widen:
            lo, hi = target[n] - (target[n] - lo0) * f, target[n] + (hi0 - target[n]) * f
            more = []
            for kx in range(0, (hi - lo) // step + 1):
                for sgn in ((1,) if kx == 0 else (1, -1)):
                    x = target[n] + sgn * kx * step
                    if lo <= x <= hi and x not in tried:
                        more.append(x)
                        tried.add(x)
            cands += sorted(more, key=lambda x: abs(x - target[n]))
        for x in cands:
            if not column_free(n, x, ylo, yhi, land):
                continue
            if _track_clash(n, x, where[n], spans, slots, sensitive | wide, track_gap):
                continue
            if lv.name == "L2" and n in ports:   # the pin's met4 path from its track out of the block
                yy = tracky[nrow if pins[n] == "top" else 0][n]
                pr = ((x - lv.sh, yy, x + lv.sh, y_top_edge) if pins[n] == "top"
                      else (x - lv.sh, y_bot_edge, x + lv.sh, yy))
                if sobst.clash(pr, lv.sgap, ignore=n):
                    continue
            found = x
            break
        if found is None:
            raise ValueError(f"{lv.name}: no free column position for net {n} near x={target[n] * 0.005:.2f} um")
        x = found
        cr = (x - lv.ch, ylo - lv.ch, x + lv.ch, yhi + lv.ch)
        placed_cols.append((cr, n in sensitive))
        cols[n] = (x, ylo, yhi)
        for c in where[n]:      # the track now reaches the column: its span grows with it
            a, b = spans[c][n]
            spans[c][n] = (min(a, x), max(b, x))
        for yy in land:
            sobst.add((x - lv.pad_s, yy - lv.pad_sy, x + lv.pad_s, yy + lv.pad_sy), tag=n)
        if lv.name == "L2" and n in ports:
            yy = tracky[nrow if pins[n] == "top" else 0][n]
            sobst.add((x - lv.sh, yy, x + lv.sh, y_top_edge) if pins[n] == "top"
                      else (x - lv.sh, y_bot_edge, x + lv.sh, yy), tag=n)
    # ---- 7b. power straps: more columns of each power net along the width, every STRAP, each joining
    # the net's tracks in all its channels, so that no device's source sits a whole block width of thin
    # track away from the supply column (weak-inversion mirrors spread over a row see the IR drop as
    # a current ratio error: 1 mV ~ 2-3 %). A strap is placed where the column layer, the landing pads
    # and the other columns leave room near its target; where none does, it is left out.
    straps: list[tuple[str, int, int, int]] = []
    if lv.name == "L1" and fault != "thin_power":
        for n in power:
            if n not in cols or len(where[n]) < 2:     # a strap joins channels
                continue
            ys = [tracky[c][n] for c in where[n]]
            ylo, yhi = min(ys), max(ys)
            xt = x_lo + STRAP // 2
            while xt < cols[n][0] - STRAP // 2:
                near = (xt + sgn * kx * u(0.05) for kx in range(lv.D // u(0.05) + 1)
                        for sgn in ((1,) if kx == 0 else (1, -1)))
                hit = next((x for x in near if column_free(n, x, ylo, yhi, ys, u(0.15))), None)  # met4.5b: 0.4 um next to wide met4
                if hit is not None:
                    placed_cols.append(((hit - lv.ch, ylo - lv.ch, hit + lv.ch, yhi + lv.ch), False))
                    for yy in ys:
                        sobst.add((hit - lv.pad_s, yy - lv.pad_sy, hit + lv.pad_s, yy + lv.pad_sy), tag=n)
                    straps.append((n, hit, ylo, yhi))
                xt += STRAP
    for n, (x, ylo, yhi) in list(cols.items()) + [(n, (x, a, b)) for n, x, a, b in straps]:
        if lv.name == "L2" and len(where[n]) == 1:
            continue          # a pin position only: no column needed
        t.paint(lv.col, x - lv.ch, ylo - lv.ch, x + lv.ch, yhi + lv.ch)
        for c in where[n]:
            yy = tracky[c][n]
            lv.via_ts(t, x, yy)
            lv.via_sc(t, x, yy)
    # ---- 8. pin positions (level 2), then tracks: stubs, column and pin, at least 0.8 um long
    pin_x: dict[str, int] = {}
    if lv.name == "L2":
        for p in ports:
            pin_x[p] = cols[p][0] if p in cols else target[p]
    tlen: dict[str, float] = {}
    named: set[str] = set()
    for c in range(nrow + 1):
        for n, yy in tracky[c].items():
            xs_ = [s.x for s in chan[c].get(n, [])] + ([cols[n][0]] if n in cols else [])
            if n in pin_x and c == (nrow if pins[n] == "top" else 0):
                xs_.append(pin_x[n])
            a, b = min(xs_), max(xs_)
            if n in power:
                a = x_lo
            if b - a < u(0.8):
                a, b = (a + b) // 2 - u(0.4), (a + b) // 2 + u(0.4)
            th = PWR_TH if n in wide else lv.th
            t.paint(lv.track, a - th, yy - th, b + th, yy + th)
            tlen[n] = tlen.get(n, 0.0) + (b - a) * 0.005
            if label and n not in ports and n not in named:   # internal nets keep their names
                named.add(n)
                t.box(a - lv.th, yy - lv.th, a + lv.th, yy + lv.th)
                t(f"label {n} c {lv.track}")
    # ---- 9. L2 pins: stub-layer stubs from the outermost channel out of the block
    pinrect: dict[str, tuple[int, int, int, int]] = {}
    x_right = max([x_dev, pw_x + u(1.0)] + [x + lv.ch for x, _, _ in cols.values()]) + u(1.5)
    if lv.name == "L2":
        for p in ports:
            c = nrow if pins[p] == "top" else 0
            yy = tracky[c][p]
            xp = pin_x[p]
            if pins[p] == "top":
                r = (xp - lv.sh, yy - lv.sh, xp + lv.sh, y_top_edge)
            else:
                r = (xp - lv.sh, y_bot_edge, xp + lv.sh, yy + lv.sh)
            t.paint(lv.stub, *r)
            lv.via_ts(t, xp, yy)
            pinrect[p] = r
    else:
        for p in ports:
            x, ylo, yhi = cols[p]
            pinrect[p] = ((x - lv.ch, y_top_edge - u(1.0), x + lv.ch, y_top_edge) if pins[p] == "top"
                          else (x - lv.ch, y_bot_edge, x + lv.ch, y_bot_edge + u(1.0)))
    if label:
        for i, p in enumerate(ports):
            r = pinrect[p]
            lay = lv.col if lv.name == "L1" else lv.stub
            if pins[p] == "top":
                t.box(r[0], r[3] - u(0.5), r[2], r[3])
            else:
                t.box(r[0], r[1], r[2], r[1] + u(0.5))
            t(f"label {p} c {lay}")
            t(f"port make {i + 1}")
    # ---- 10. guard ring (level 1): p+ tap ring tied to VSS at every VSS track's left end
    ringr = None
    if ring and fault != "no_guard":
        m = u(2.5)
        rx0, ry0, rx1, ry1 = x_lo - m, y_start - m, x_right + m, y_end + m
        wd = u(0.3)
        for (a0, b0, a1, b1) in ((rx0, ry0, rx1, ry0), (rx0, ry1, rx1, ry1),
                                 (rx0, ry0, rx0, ry1), (rx1, ry0, rx1, ry1)):
            t.paint("psubdiff", a0 - wd, b0 - wd, a1 + wd, b1 + wd)
            t.paint("locali", a0 - u(0.165), b0 - u(0.165), a1 + u(0.165), b1 + u(0.165))
            t.paint("psubdiffcont", a0 - u(0.085), b0 - u(0.085), a1 + u(0.085), b1 + u(0.085))
        ringr = (rx0, ry0, rx1, ry1)
        for c in range(nrow + 1):
            if "VSS" in tracky[c]:
                yy = tracky[c]["VSS"]
                t.paint("metal2", rx0 - lv.th, yy - lv.th, x_lo, yy + lv.th)
                t.viali(rx0, yy)
                t.via1(rx0, yy)
    if ringr:
        bbox = (ringr[0] - u(0.3), y_bot_edge, ringr[2] + u(0.3), y_top_edge)
    else:
        bbox = (x_lo, y_bot_edge, x_right, y_top_edge)
    obst = {lv.col: [(x - lv.ch, a - lv.ch, x + lv.ch, b + lv.ch)
                     for x, a, b in list(cols.values()) + [(x, a, b) for _, x, a, b in straps]]}
    if sub_obst:
        for lay, rs in sub_obst.items():
            obst.setdefault(lay, []).extend(rs)
    return Result(bbox, pinrect, obst, ringr, tlen, cols)


def row_positions(row: Row) -> list[int]:
    """Left x of every item of a row: in order from row.x0, or at row.align pushed right."""
    cur = row.x0
    order = list(range(len(row.items)))
    if row.align is not None:
        order.sort(key=lambda i: row.align[i])
    pos = {}
    for i in order:
        it = row.items[i]
        x = cur if row.align is None else max(cur, row.align[i])
        pos[i] = x
        cur = x + it.width() + row.gap
    return [pos[i] for i in range(len(row.items))]


def wrap(items: list[Item], maxw: int, gap: int = u(0.6)) -> list[list[Item]]:
    out, cur, w = [], [], 0
    for it in items:
        wd = it.width() + gap
        if cur and w + wd > maxw:
            out.append(cur)
            cur, w = [], 0
        cur.append(it)
        w += wd
    if cur:
        out.append(cur)
    return out

