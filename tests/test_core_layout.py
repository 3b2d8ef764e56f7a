"""The core top adjudo_core laid out whole (issue 5 items 1-3, 5, 6, CI form): DRC in both decks,
hierarchical netgen LVS with the pins matched, the guard rings of both arrays and the reference,
the flattened R+C extraction with the ports of design/adjudo_core.spice in order, and the planted
faults that must fail at the core level (two nets shorted, M1 narrowed in one array cell, the
reference's guard ring removed).

Generated into a temporary directory; no GDS, .ext or extracted netlist is committed.
Needs magic, netgen, klayout and the sky130A kit: a missing one is an error naming it
(adjudo.env.require_tools), never a skip.
"""
from pathlib import Path

import pytest

from adjudo import env, signoff
from layout import rules
from layout.netlist import read_elements

env.require_tools("magic", "netgen", "klayout")

CORE = "adjudo_core"


@pytest.fixture(scope="module")
def out(tmp_path_factory):
    return tmp_path_factory.mktemp("core")


def _layout(out, fault=None):
    r = signoff.layout(CORE, fault, out)
    assert r.ok, r.line()
    return signoff.outdir(CORE, out, fault) / f"{CORE}.gds"


@pytest.fixture(scope="module")
def core(out):
    return _layout(out)


def test_core_drc_zero(core, out):
    m = signoff.drc_magic(CORE, None, out)
    k = signoff.drc_klayout(CORE, None, out)
    assert m.ok and m.detail["errors"] == 0, m.line()
    assert k.ok and k.detail["errors"] == 0, k.line()


def test_core_lvs_match(core, out):
    r = signoff.lvs(CORE, None, out)
    assert r.ok, r.line()
    txt = Path(r.detail["report"]).read_text()
    assert r.detail["pins_matched"] and "Final result: Circuits match uniquely." in txt
    # every port of the design appears as a matched pin of the top cell
    ports, _ = read_elements(CORE)
    top = txt[txt.rindex("Circuit 1: adjudo_core"):]
    for p in ports:
        assert f"\n{p} " in top, p
    # the blocks are compared as blocks (none flattened into a black box)
    for c in ("wta8", "lta8", "bias", *signoff.core_blocks()):
        assert f"Circuit 1: {c} " in txt


def test_core_guard_rings(core, out):
    """Both arrays and the reference are enclosed by a closed guard ring."""
    assert rules.check(core) == []
    r = signoff.rules(CORE, None, out)
    assert r.ok and r.detail["missing_guard_ring"] == [], r.line()


def test_core_pex_ports(core, out):
    r = signoff.pex(CORE, None, out, "rc")
    assert r.ok, r.line()
    txt = Path(r.detail["netlist"]).read_text()
    want = signoff._ports(Path(signoff.find_subckt(CORE)).read_text(), CORE)
    signoff.check_port_order(CORE, want, signoff._ports(txt, CORE))
    assert r.detail["devices"] > 1000 and r.detail["R"] > 1000 and r.detail["C"] > 1000, r.detail
    assert (signoff.outdir(CORE, out, None) / f"{CORE}.pex_rc.spice").exists()


# ---- planted faults at the core level
def test_fault_core_short(out):
    """IN1 and IN2 shorted on the core's own routing: LVS fails."""
    _layout(out, "short")
    r = signoff.lvs(CORE, "short", out)
    assert not r.ok and not r.detail["match"], r.line()


def test_fault_core_m1_narrow(out):
    """M1 of one WTA cell narrowed (inside wta8, inside the core): LVS property error."""
    _layout(out, "m1_narrow")
    r = signoff.lvs(CORE, "m1_narrow", out)
    assert not r.ok and r.detail["property_errors"], r.line()


def test_fault_core_no_guard(out):
    """The reference's guard ring removed: the rule script on the core names bias_ref only."""
    g = _layout(out, "no_guard")
    assert rules.check(g) == ["bias_ref"]
    assert rules.main([str(g)]) == 1
