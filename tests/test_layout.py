"""Layout sign-off of the cells (wta_cell, lta_cell) and the arrays (wta8, lta8), and planted
layout faults (the bias, the buffers and the core: tests/test_bias_layout.py, test_core_layout.py).

Every layout is generated here from the generators into a temporary build
directory; no GDS is committed. Needs magic, netgen, klayout and the sky130A kit.
"""
import shutil
import sys
from pathlib import Path

import gdstk
import pytest

from adjudo import signoff
from layout import rules

pytestmark = pytest.mark.skipif(
    any(shutil.which(t) is None for t in ("magic", "netgen", "klayout"))
    or not Path(signoff.TECH).exists(),
    reason="magic/netgen/klayout or the sky130A kit missing")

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


def test_rules_flag_open_ring(clean, tmp_path):
    """A ring with one side cut open is not a guard ring (checks the rule, not just 'any tap')."""
    lib = gdstk.read_gds(str(clean["wta_cell"]))
    top = next(c for c in lib.cells if c.name == "wta_cell")
    taps = [p for p in top.polygons if (p.layer, p.datatype) == rules.TAP]
    (x0, y0), (x1, y1) = top.bounding_box()
    cut = gdstk.rectangle(((x0 + x1) / 2 - 1, y0 - 1), ((x0 + x1) / 2 + 1, y1 + 1))
    opened = gdstk.boolean(taps, cut, "not", layer=rules.TAP[0], datatype=rules.TAP[1])
    for p in taps:
        top.remove(p)
    top.add(*opened)
    g = tmp_path / "open.gds"
    lib.write_gds(str(g))
    assert rules.check(g, ["wta_cell"]) == ["wta_cell"]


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


def test_tool_failure_is_clear(out, monkeypatch):
    monkeypatch.setattr(signoff, "TECH", Path("/nonexistent"))
    with pytest.raises(signoff.ToolError, match="magic"):
        signoff.drc_magic("wta_cell", None, out)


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
