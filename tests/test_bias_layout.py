"""Layout sign-off of the bias (bias_ref + bias_aux), the restore buffers and the latch, and the
planted faults of the reference (issue 5 items 1, 4, 5).

Every layout is generated here from the generators into a temporary directory; no GDS is
committed. Needs magic, netgen, klayout and the sky130A kit: a missing one is an error naming it
(adjudo.env.require_tools), never a skip.
"""
import pytest

from adjudo import env, signoff
from layout import blockgen, devices, rules

env.require_tools("magic", "netgen", "klayout")

BLOCKS = ["bias", *signoff.core_blocks()]     # bias, restore_w, restore_l, dlatch, ...


@pytest.fixture(scope="module")
def out(tmp_path_factory):
    return tmp_path_factory.mktemp("blocks")


def _layout(cell, out, fault=None):
    r = signoff.layout(cell, fault, out)
    assert r.ok, r.line()
    return signoff.outdir(cell, out, fault) / f"{cell}.gds"


@pytest.fixture(scope="module")
def clean(out):
    return {c: _layout(c, out) for c in BLOCKS}


@pytest.mark.parametrize("cell", BLOCKS)
def test_block_drc_zero(cell, clean, out):
    m = signoff.drc_magic(cell, None, out)
    k = signoff.drc_klayout(cell, None, out)
    assert m.ok and m.detail["errors"] == 0, m.line()
    assert k.ok and k.detail["errors"] == 0, k.line()


@pytest.mark.parametrize("cell", BLOCKS)
def test_block_lvs_match(cell, clean, out):
    r = signoff.lvs(cell, None, out)
    assert r.ok, r.line()
    assert r.detail["match"] and r.detail["pins_matched"] and not r.detail["property_errors"]


def test_reference_guard_ring(clean, out):
    assert rules.check(clean["bias"]) == []          # default for a bias GDS: bias_ref
    r = signoff.rules("bias", None, out)
    assert r.ok, r.line()


def test_bias_matching_plan():
    """MN1/MN2 and MP1/MP2 common centroid (ABBA, dummies at the ends); Q1 in the centre of the
    3x3 pnp grid, Q2's eight units around it."""
    ports, elems = blockgen.block_elements("bias_ref")
    rows, dums = blockgen.plan("bias_ref", elems)
    names = [[n for n, _ in r] for r in rows]
    mn = next(r for r in names if "MN1a" in r)
    assert mn[0].startswith("DUM") and mn[5].startswith("DUM")
    assert mn[1:5] == ["MN1a", "MN2a", "MN2b", "MN1b"]
    mp = next(r for r in names if "MP1a" in r)
    assert mp[1:5] == ["MP1a", "MP2a", "MP2b", "MP1b"] and mp[0].startswith("DUM")
    pn = next(e for r in rows for _, e in r if isinstance(e, list))
    n, grid = devices.pnp_grid(pn)
    assert n == 3
    centre = [e.name for r, k, e in grid if (r, k) == (1, 1)]
    assert centre == ["Q1"] and sum(e.name == "Q2" for *_, e in grid) == 8


# ---- planted faults
def test_fault_reference_no_guard(out):
    """The guard ring removed around the reference: the rule script names bias_ref."""
    g = _layout("bias", out, "no_guard")
    assert rules.main([str(g)]) == 1
    r = signoff.rules("bias", "no_guard", out)
    assert not r.ok and r.detail["missing_guard_ring"] == ["bias_ref"], r.line()


def test_fault_startup_open(out):
    """The start-up branch opened (MSK's drain not on PG): LVS fails."""
    _layout("bias", out, "startup_open")
    r = signoff.lvs("bias", "startup_open", out)
    assert not r.ok and not r.detail["match"], r.line()


def test_fault_bias_spacing(out):
    _layout("bias", out, "spacing")
    m = signoff.drc_magic("bias", "spacing", out)
    k = signoff.drc_klayout("bias", "spacing", out)
    assert not m.ok and any("met2.2" in w for w in m.detail["rules"]), m.line()
    assert not k.ok and "m2.2" in k.detail["rules"], k.line()
