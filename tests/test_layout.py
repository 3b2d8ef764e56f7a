"""Layout sign-off of the cells (wta_cell, lta_cell) and the arrays (wta8, lta8), and planted
layout faults (the bias, the buffers and the core: tests/test_bias_layout.py, test_core_layout.py).

Every gate has its edge cases here, one grid step (5 nm) either side of its limit:
* DRC, both decks: two met2 shapes exactly 0.14 um apart (met2.2) pass, 0.135 um apart fail
  naming the met2 spacing rule and nothing else (fault m2_gap:G on wta_cell);
* LVS: a finger one grid step wider or narrower than the design, on the widest finger the
  project draws (8 um, restore_l N1: 6.25e-4 of W), is a property error; the clean block matches
  (fault finger_dw:D; the tolerance is layout/netgen_setup.tcl's);
* guard-ring rule: a 5 nm gap in any one side of the ring opens it.

Every layout is generated here from the generators into a temporary build
directory; no GDS is committed. Needs magic, netgen, klayout and the sky130A kit: a missing one
is an error naming it (adjudo.env.require_tools), never a skip.
"""
import re
from pathlib import Path

import gdstk
import pytest

from adjudo import env, signoff
from layout import rules

env.require_tools("magic", "netgen", "klayout")

CELLS = ["wta_cell", "lta_cell"]


@pytest.fixture(scope="module")
def out(tmp_path_factory):
    return tmp_path_factory.mktemp("layout")


def _layout(cell, out, fault=None):
    r = signoff.layout(cell, fault, out)
    assert r.ok, r.line()
    return signoff.outdir(cell, out, fault) / f"{cell}.gds"


@pytest.fixture(scope="module")
def clean(out):
    return {c: _layout(c, out) for c in CELLS}


@pytest.mark.parametrize("cell", CELLS)
def test_drc_magic_zero(cell, clean, out):
    r = signoff.drc_magic(cell, None, out)
    assert r.ok and r.detail["errors"] == 0, r.line()


@pytest.mark.parametrize("cell", CELLS)
def test_drc_klayout_zero(cell, clean, out):
    r = signoff.drc_klayout(cell, None, out)
    assert r.ok and r.detail["errors"] == 0, r.line()


@pytest.mark.parametrize("cell", CELLS)
def test_lvs_match(cell, clean, out):
    r = signoff.lvs(cell, None, out)
    assert r.ok, r.line()
    assert r.detail["match"] and not r.detail["property_errors"] and not r.detail["bad"]


@pytest.mark.parametrize("cell", CELLS)
def test_guard_ring_present(cell, clean):
    assert rules.check(clean[cell], [cell]) == []
    assert rules.main([str(clean[cell]), cell]) == 0


GRID = 0.005     # um, the manufacturing grid: every edge case is one step from its limit


def _cut_ring(gds: Path, cell: str, side: str, gap: float, out: Path) -> Path:
    """`gds` with a gap `gap` um wide cut across one side (top/bottom/left/right, at its middle)
    of the cell's top-level tap ring."""
    lib = gdstk.read_gds(str(gds))
    top = next(c for c in lib.cells if c.name == cell)
    taps = [p for p in top.polygons if (p.layer, p.datatype) == rules.TAP]
    pts = [pt for p in gdstk.boolean(taps, [], "or") for pt in p.points]
    x0, x1 = min(x for x, _ in pts), max(x for x, _ in pts)
    y0, y1 = min(y for _, y in pts), max(y for _, y in pts)
    xm, ym = round((x0 + x1) / 2 / GRID) * GRID, round((y0 + y1) / 2 / GRID) * GRID
    cut = {"top": ((xm, y1 - 1.0), (xm + gap, y1 + 0.5)), "bottom": ((xm, y0 - 0.5), (xm + gap, y0 + 1.0)),
           "left": ((x0 - 0.5, ym), (x0 + 1.0, ym + gap)), "right": ((x1 - 1.0, ym), (x1 + 0.5, ym + gap))}[side]
    opened = gdstk.boolean(taps, gdstk.rectangle(*cut), "not", layer=rules.TAP[0], datatype=rules.TAP[1])
    assert sum(p.area() for p in taps) - sum(p.area() for p in opened) == pytest.approx(gap * 0.6, rel=1e-3)
    for p in taps:
        top.remove(p)
    top.add(*opened)
    lib.write_gds(str(out))
    return out


@pytest.mark.parametrize("side", ["top", "bottom", "left", "right"])
def test_rules_flag_open_ring(side, clean, tmp_path):
    """A ring with a gap of ONE grid step (5 nm) in any one side is not a guard ring (checks the
    rule, not just 'any tap'); the clean ring passes (test_guard_ring_present)."""
    g = _cut_ring(clean["wta_cell"], "wta_cell", side, GRID, tmp_path / f"open_{side}.gds")
    assert rules.check(g, ["wta_cell"]) == ["wta_cell"]
    assert rules.main([str(g), "wta_cell"]) == 1


# ---- DRC edge: met2 spacing (met2.2 / m2.2 = 0.14 um), both decks
M2 = (69, 20)          # GDS met2 drawing
M2_SPACE = 0.14


def _added_met2(clean_gds: Path, fault_gds: Path, cell: str):
    """The met2 a fault adds to the clean top cell, as merged polygons."""
    def m2(g):
        c = next(c for c in gdstk.read_gds(str(g)).cells if c.name == cell)
        return [p for p in c.polygons if (p.layer, p.datatype) == M2]
    return gdstk.boolean(m2(fault_gds), m2(clean_gds), "not")


@pytest.mark.parametrize("gap,passes", [(M2_SPACE, True), (M2_SPACE - GRID, False)],
                         ids=["at_limit_0.140", "one_step_past_0.135"])
def test_drc_met2_spacing_edge(gap, passes, clean, out):
    """Two met2 shapes exactly at met2.2 pass both decks; one grid step closer fails both, naming
    the met2 spacing rule and no other (the shapes are otherwise legal: 1 x 1 um, on the grid)."""
    f = f"m2_gap:{gap:.3f}"
    g = _layout("wta_cell", out, f)
    # the fault adds exactly two 1 x 1 um met2 squares on the grid, `gap` apart, and nothing else
    add = sorted(_added_met2(clean["wta_cell"], g, "wta_cell"), key=lambda p: p.bounding_box()[0][0])
    assert len(add) == 2, [p.bounding_box() for p in add]
    (a0, a1), (b0, b1) = (p.bounding_box() for p in add)
    assert [p.area() for p in add] == [pytest.approx(1.0), pytest.approx(1.0)]
    assert b0[0] - a1[0] == pytest.approx(gap, abs=1e-6) and a0[1] == pytest.approx(b0[1])
    for v in (*a0, *a1, *b0, *b1):
        assert abs(v / GRID - round(v / GRID)) < 1e-6, v
    m = signoff.drc_magic("wta_cell", f, out)
    k = signoff.drc_klayout("wta_cell", f, out)
    if passes:
        assert m.ok and m.detail["errors"] == 0, m.line()
        assert k.ok and k.detail["errors"] == 0, k.line()
    else:
        assert not m.ok and m.detail["rules"] and all("met2.2" in w for w in m.detail["rules"]), m.line()
        assert not k.ok and k.detail["rules"] == {"m2.2": 1}, k.line()


def test_fault_names_are_checked():
    """A parameterised fault needs its value, on the grid; a plain one takes none."""
    from layout.cellgen import check_fault
    check_fault("m2_gap:0.135", signoff.FAULTS)
    check_fault("finger_dw:-0.005", signoff.FAULTS)
    for bad in ("m2_gap", "m2_gap:0.1375", "finger_dw:x", "spacing:0.1", "no_such_fault"):
        with pytest.raises(ValueError):
            check_fault(bad, signoff.FAULTS)
    assert signoff.outdir("wta_cell", Path("/x"), "m2_gap:0.135").name == "fault_m2_gap_0.135"


# ---- planted faults, each generated from the generator
def test_fault_no_guard(out):
    g = _layout("wta_cell", out, "no_guard")
    assert rules.main([str(g), "wta_cell"]) == 1
    r = signoff.rules("wta_cell", "no_guard", out)
    assert not r.ok and r.detail["missing_guard_ring"] == ["wta_cell"]


def test_fault_spacing(out):
    _layout("wta_cell", out, "spacing")
    m = signoff.drc_magic("wta_cell", "spacing", out)
    k = signoff.drc_klayout("wta_cell", "spacing", out)
    assert not m.ok and any("met2.2" in w for w in m.detail["rules"]), m.line()
    assert not k.ok and "m2.2" in k.detail["rules"], k.line()


def test_fault_short(out):
    _layout("wta_cell", out, "short")
    r = signoff.lvs("wta_cell", "short", out)
    assert not r.ok and not r.detail["match"], r.line()


def test_fault_m1_narrow(out):
    _layout("wta_cell", out, "m1_narrow")
    r = signoff.lvs("wta_cell", "m1_narrow", out)
    assert not r.ok and r.detail["property_errors"], r.line()


# ---- LVS edge: one grid step on the widest finger the project draws (8 um: restore_l N1)
@pytest.fixture(scope="module")
def restore_l(out):
    return _layout("restore_l", out)


def test_lvs_finger_edge_clean(restore_l, out):
    """The just-inside case: the clean block matches with the tight tolerance, no property error."""
    r = signoff.lvs("restore_l", None, out)
    assert r.ok, r.line()
    assert r.detail["match"] and not r.detail["property_errors"] and not r.detail["bad"]
    assert r.detail["mos_tolerance"] == 1e-6


@pytest.mark.parametrize("dw", [GRID, -GRID], ids=["wider", "narrower"])
def test_lvs_finger_edge_one_step(dw, restore_l, out):
    """The widest finger drawn one grid step wider / narrower: an LVS property error on W of that
    one device, 0.005 / 8 = 0.0625 % (the kit's 1 % tolerance passes it)."""
    f = f"finger_dw:{dw:+.3f}"
    _layout("restore_l", out, f)
    r = signoff.lvs("restore_l", f, out)
    assert not r.ok and r.detail["match"] and r.detail["property_errors"], r.line()
    assert r.detail["bad"] == {"properties": 1}, r.line()
    txt = Path(r.detail["report"]).read_text()
    m = re.findall(r"^\s*w circuit1: (\S+)\s+circuit2: (\S+)", txt, re.M)
    assert [(float(a), float(b)) for a, b in m] == [(pytest.approx(8.0 + dw), pytest.approx(8.0))], m


def test_tool_failure_is_clear(out, monkeypatch):
    monkeypatch.setattr(signoff, "TECH", Path("/nonexistent"))
    with pytest.raises(signoff.ToolError, match="magic"):
        signoff.drc_magic("wta_cell", None, out)


def test_missing_kit_is_clear(out, monkeypatch, capsys):
    """PDK naming another kit: every step stops with a KitError naming it (the CLI: exit 2)."""
    monkeypatch.setenv("PDK", "nokit")
    for step in (signoff.layout, signoff.drc_magic, signoff.drc_klayout, signoff.lvs):
        with pytest.raises(env.KitError, match="nokit"):
            step("wta_cell", None, out)
    assert signoff.main(["drc", "wta_cell", "--out", str(out)]) == 2
    assert "nokit" in capsys.readouterr().err


# ---- arrays (wta8, lta8): eight cells, steering, bias branch, MiM loads, matched rows, guard ring
ARRAYS = ["wta8", "lta8"]


@pytest.fixture(scope="module")
def arrays(out):
    return {a: _layout(a, out) for a in ARRAYS}


@pytest.mark.parametrize("arr", ARRAYS)
def test_array_drc_zero(arr, arrays, out):
    m = signoff.drc_magic(arr, None, out)
    k = signoff.drc_klayout(arr, None, out)
    assert m.ok and m.detail["errors"] == 0, m.line()
    assert k.ok and k.detail["errors"] == 0, k.line()


@pytest.mark.parametrize("arr", ARRAYS)
def test_array_lvs_match(arr, arrays, out):
    r = signoff.lvs(arr, None, out)
    assert r.ok, r.line()
    assert r.detail["match"] and not r.detail["property_errors"] and not r.detail["bad"]
    assert r.detail["pins_matched"]
    txt = Path(r.detail["report"]).read_text()
    # flat: no black box of our own cells on either side
    assert "wta_cell" not in txt and "lta_cell" not in txt


@pytest.mark.parametrize("arr", ARRAYS)
def test_array_guard_ring(arr, arrays, out):
    assert rules.check(arrays[arr], [arr]) == []
    assert signoff.rules(arr, None, out).ok


def test_array_m1_common_centroid():
    """M1 halves of the eight cells in one row ABCDEFGH HGFEDCBA with dummies at both ends."""
    from layout import arraygen
    for arr in ARRAYS:
        _, rows, _, _, dums, _ = arraygen.plan(arr)
        names = [n for n, _ in rows[0]]
        assert names[0].startswith("DUM") and names[-1].startswith("DUM")
        cells = [n.split("_")[0] for n in names[1:-1]]
        assert cells == cells[::-1] and sorted(set(cells)) == [f"C{i}" for i in range(1, 9)]
        assert all(d.d == d.g == d.s == d.b for d in dums)


def test_array_fault_no_guard(out):
    g = _layout("wta8", out, "no_guard")
    assert rules.main([str(g), "wta8"]) == 1
    r = signoff.rules("wta8", "no_guard", out)
    assert not r.ok and r.detail["missing_guard_ring"] == ["wta8"]


def test_array_unknown_device_gets_a_row(tmp_path, monkeypatch):
    """A cell that gains a device the row plan does not name (here a resistor and an extra
    nfet in every wta_cell) still plans: each goes to a row of its kind, none is lost."""
    from layout import arraygen, netlist
    src = (netlist.DESIGN / "wta_cell.spice").read_text()
    extra = ("XRX A OUT VSS sky130_fd_pr__res_xhigh_po_0p69 l=2\n"
             "XMX OUT IN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5\n.ends wta_cell")
    d = tmp_path / "design"
    d.mkdir()
    for f in netlist.DESIGN.glob("*.spice"):
        (d / f.name).write_text(f.read_text())
    (d / "wta_cell.spice").write_text(src.replace(".ends wta_cell", extra))
    n0 = len(arraygen.plan("wta8")[3])
    monkeypatch.setattr(netlist, "DESIGN", d)
    ports, rows, caps, flat, dums, _ = arraygen.plan("wta8")
    names = [n for row in rows for n, _ in row]
    for i in range(1, 9):
        assert f"C{i}_RX" in names and f"C{i}_MX" in names
    assert len(flat) == n0 + 16
    # every device of every cell is placed (a split one as its halves a/b)
    allnames = set(names) | {n for r in caps for n, _ in r}
    _, cells, own = netlist.flatten_elements("wta8")
    for i, es in cells.items():
        for e in es:
            assert f"C{i}_{e.name}" in allnames or f"C{i}_{e.name}a" in allnames, (i, e.name)
