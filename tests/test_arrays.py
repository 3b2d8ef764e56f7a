"""The array benches of issue 3 (step, ties, power, offset, mc) in their short form, and the planted
faults that must fail. Slow (minutes): it runs ngspice over the short-form corners.

Results go to a temporary directory (--results), never to build/results. The rows the benches
measure must PASS the specification check, except rows listed with their issue in
tests/cases/known_failures.yaml; the planted faults must make their rows FAIL.
"""
import json

import pytest
from conftest import hold_lines

from adjudo import results, spec
from adjudo.benches import mc, offset, power, step, ties

BENCHES = {"step": step, "ties": ties, "power": power, "offset": offset, "mc": mc}
EXTRA_ROWS = ("ties_multiple_winners", "mc_correct_2lsb")


@pytest.fixture(scope="module")
def short_results(tmp_path_factory):
    d = tmp_path_factory.mktemp("arrays_short")
    for name, mod in BENCHES.items():
        mod.main(["--form", "short", "--results", str(d), "--no-plots"])
    return d


def _lines(d, benches):
    sp = spec.load_spec()
    res, why = spec.load_results(d)
    return [ln for ln in spec.check(sp, res, "short", stale=why, stage="pre")
            if next(r for r in sp["rows"] if r["id"] == ln.row)["bench"] in benches]


def _extra(d, row):
    """(block, corner, value, ok) of a row, held against its limit in spec/spec.yaml."""
    sr = next(x for x in spec.load_spec()["rows"] if x["id"] == row)
    out = []
    for doc in results.load_all(d).values():
        for r in doc["records"]:
            if r["row"] == row:
                out.append((r["block"], f"{r['corner']}/{r['temp']:g}", r["value"], spec.meets(sr, r["value"])))
    return out


def test_short_benches_write_every_spec_row(short_results):
    lines = _lines(short_results, BENCHES)
    missing = [(ln.row, ln.block, ln.corner) for ln in lines if ln.status.startswith("MISSING")]
    assert lines and not missing, f"rows not measured: {missing}"


def test_short_benches_pass_the_spec(short_results):
    """Every row the benches measure must PASS, except the ones tests/cases/known_failures.yaml lists
    with the issue that owns them. A new failure fails this test, and so does a listed one that now
    PASSes (the list only shrinks by fixing: take it off)."""
    hold_lines(_lines(short_results, BENCHES), "pre", "arrays")


def test_extra_rows_recorded(short_results):
    for row in EXTRA_ROWS:
        got = _extra(short_results, row)
        assert {b for b, *_ in got} == {"wta", "lta"}, f"{row} not recorded for both blocks"


def test_mc_run_replays_alone(short_results):
    doc = json.loads((short_results / "mc.json").read_text())
    k = 5
    batch = {b: next(m for m in doc["info"]["detail"][b]["2lsb"] if m["run"] == k) for b in ("wta", "lta")}
    rep = mc.run(mc_args(k))
    for r in rep:
        if r["nlsb"] == 2:
            assert r["margin"] == pytest.approx(batch[r["block"]]["margin"], abs=1e-6)


def test_offset_run_replays_alone(short_results):
    doc = json.loads((short_results / "offset.json").read_text())
    k = 3
    a = offset_args(k)
    for r in offset.run(a):
        assert r["offset"] == pytest.approx(doc["info"]["offsets"][r["block"]][k], abs=2e-6)


def mc_args(k):
    import argparse
    return argparse.Namespace(run=k, blocks=["wta", "lta"], fault=None)


def offset_args(k):
    import argparse
    return argparse.Namespace(run=k, blocks=["wta", "lta"], fault=None)


def _fault_lines(tmp_path, fault, benches):
    for b in benches:
        BENCHES[b].main(["--corners", "tt/27", "--fault", fault, "--results", str(tmp_path), "--no-plots"])
    fails = [(ln.row, ln.block) for ln in _lines(tmp_path, benches) if ln.status == "FAIL" and ln.corner == "tt/27C"]
    if "ties" in benches and "ties_multiple_winners" not in {r["id"] for r in spec.load_spec()["rows"]}:
        fails += [("ties_multiple_winners", b) for b, c, v, ok in _extra(tmp_path, "ties_multiple_winners") if not ok]
    return fails


def test_fault_m1_half_fails_the_1lsb_check(tmp_path):
    """Cell 2's M1 width halved: cell 2 is the new winner (loser) of every 1-LSB step pattern."""
    fails = _fault_lines(tmp_path, "m1_half:2", ["step"])
    assert ("lsb_correct", "wta") in fails and ("lsb_correct", "lta") in fails, fails


def test_fault_ms4_half_fails_step_or_ties(tmp_path):
    """Ms4 halved in every cell: too little steering, several winners on a tie."""
    fails = _fault_lines(tmp_path, "ms4_half", ["step", "ties"])
    for b in ("wta", "lta"):
        assert any(blk == b for _, blk in fails), f"ms4_half passes for {b}: {fails}"
