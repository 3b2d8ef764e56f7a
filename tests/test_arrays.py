"""The array benches of issue 3 (step, ties, power, offset, mc; loopgain since issue 14) in their short form,
and the planted faults that must fail. Slow (minutes): it runs ngspice over the short-form corners. Every array is fed
by the bias block the chip gives it (issue 13); the ideal IBIAS source is a diagnostic never judged.

Results go to a temporary directory (--results), never to build/results. The rows the benches
measure must PASS the specification check, except rows listed with their issue in
tests/cases/known_failures.yaml; the planted faults must make their rows FAIL.
"""
import json

import pytest
from conftest import hold_lines

from adjudo import results, spec
from adjudo.benches import common as C
from adjudo.benches import loopgain, mc, offset, power, step, ties

BENCHES = {"step": step, "ties": ties, "power": power, "offset": offset, "mc": mc, "loopgain": loopgain}
EXTRA_ROWS = ("ties_multiple_winners", "mc_correct_2lsb", "power_per_cell_array", "ibias")


@pytest.fixture(scope="module")
def short_results(tmp_path_factory):
    d = tmp_path_factory.mktemp("arrays_short")
    for name, mod in BENCHES.items():
        mod.main(["--form", "short", "--results", str(d), "--no-plots"])
    return d


def _lines(d, benches):
    sp = spec.load_spec()
    res, why = spec.load_results(d)
    return spec.check(sp, res, "short", benches=[b for b in benches if b in spec.benches_of(sp)], stale=why, stage="pre")


def _extra(d, row):
    """(block, corner, value, ok) of a row, held against its limit in spec/spec.yaml (ok None: a reported
    row without a limit)."""
    sr = next((x for x in spec.load_spec()["rows"] if x["id"] == row), None)
    out = []
    for doc in results.load_all(d).values():
        for r in doc["records"]:
            if r["row"] == row:
                out.append((r["block"], f"{r['corner']}/{r['temp']:g}", r["value"],
                            spec.meets(sr, r["value"]) if sr else None))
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


def test_arrays_are_fed_by_the_bias_block(short_results):
    """Every record of the array benches ran at the shipped trim code, fed by the bias block; the IBIAS each
    array gets is the nominal the bias is calibrated to at tt/27 (within 3 %) and, since issue 14's
    temperature-flat reference (reports/bias.md), stays within 10 % of it at every short corner, -40 C and
    125 C included (the old PTAT's 1.4x at 125 C fails this), yet is not one value everywhere: the benches
    see the chip's bias, not an ideal source."""
    ship = spec.shipped_code(spec.load_spec())
    p = C._sizes_values()
    for name in ("step", "ties", "power", "offset", "mc"):
        doc = json.loads((short_results / f"{name}.json").read_text())
        assert doc["info"]["bias"] == f"bias block, trim code {ship}", (name, doc["info"].get("bias"))
        assert not doc["options"]["ideal_bias"] and doc["options"]["code"] == ship
        assert {r["code"] for r in doc["records"]} == {ship}, name
    doc = json.loads((short_results / "step.json").read_text())
    for b in ("wta", "lta"):
        got = {f"{r['corner']}/{r['temp']:g}": r["value"] for r in doc["records"] if r["row"] == "ibias" and r["block"] == b}
        assert abs(got["tt/27"] / p[f"{b}_ibias"] - 1) < 0.03, (b, got)
        hot = [v for c, v in got.items() if c.endswith("/125")]
        cold = [v for c, v in got.items() if c.endswith("/-40")]
        assert hot and cold, (b, got)
        assert all(abs(v / got["tt/27"] - 1) < 0.10 for v in got.values()), (b, got)
        assert max(got.values()) / min(got.values()) - 1 > 1e-4, (b, got)


def test_ideal_bias_is_a_diagnostic_never_the_judge(tmp_path):
    """--ideal-bias runs (the old ideal IBIAS source) but its rows are STALE in the table, never PASS."""
    mc.main(["--n", "2", "--blocks", "wta", "--ideal-bias", "--results", str(tmp_path), "--no-plots"])
    doc = json.loads((tmp_path / "mc.json").read_text())
    assert doc["options"]["ideal_bias"] and doc["info"]["bias"].startswith("ideal")
    lines = [ln for ln in _lines(tmp_path, ["mc"]) if ln.block == "wta" and ln.corner == "tt/27C"]
    assert lines and all(ln.status == "STALE" and "--ideal-bias" in ln.note for ln in lines), lines


def test_mc_run_replays_alone(short_results):
    """Run k of the batch replays alone (--run K) to the same margins, both patterns."""
    doc = json.loads((short_results / "mc.json").read_text())
    k = 5
    batch = {(b, p): next(m for m in doc["info"]["detail"][b][p]["2lsb"] if m["run"] == k)
             for b in ("wta", "lta") for p in mc.PATTERNS}
    rep = [r for r in mc.run(mc_args(k)) if r["nlsb"] == 2]
    assert {(r["block"], r["pattern"]) for r in rep} == set(batch)
    for r in rep:
        assert r["margin"] == pytest.approx(batch[(r["block"], r["pattern"])]["margin"], abs=1e-6)


def test_mc_records_both_patterns(short_results):
    """mc_correct_2lsb is the worse of the seven-equal and runner-up patterns (the note names both); each
    pattern has its own record; the runner-up pattern is decided right on this design at tt/27."""
    recs = [r for r in json.loads((short_results / "mc.json").read_text())["records"]]
    for b in ("wta", "lta"):
        per = {p: next(r for r in recs if r["row"] == f"mc_correct_2lsb_{p}" and r["block"] == b) for p in mc.PATTERNS}
        row = next(r for r in recs if r["row"] == "mc_correct_2lsb" and r["block"] == b)
        assert row["value"] == min(x["value"] for x in per.values()) and row["n"] == 40
        assert all(f"{p} {per[p]['correct']}/40" in row["note"] for p in mc.PATTERNS), row["note"]


def test_offset_records_its_upper_bound(short_results):
    """offset_sigma_ucb95 is the chi-square 95 % upper bound of the recorded sigma over the recorded samples,
    inside its two-sided 95 % interval's upper end; the hysteresis is recorded per block."""
    recs = json.loads((short_results / "offset.json").read_text())["records"]
    for b in ("wta", "lta"):
        get = lambda row: next(r for r in recs if r["row"] == row and r["block"] == b)
        sig, ucb = get("offset_sigma"), get("offset_sigma_ucb95")
        assert ucb["n"] == sig["n"] == 40 and ucb["sigma"] == sig["value"]
        assert ucb["value"] == pytest.approx(offset.sigma_ucb95(sig["value"], 40), rel=1e-12)
        assert ucb["ci95_lo"] < sig["value"] < ucb["value"] < ucb["ci95_hi"]
        assert "two-sided 95 % interval" in ucb["note"]
        assert 0 <= get("offset_hysteresis_mean")["value"] <= get("offset_hysteresis_max")["value"]


def test_loopgain_records_the_all_eight_tie(short_results):
    """tie8_phase_margin is the k = 8 tied state's phase margin, at every short corner where that loop is
    closed (the detail holds every k)."""
    doc = json.loads((short_results / "loopgain.json").read_text())
    for r in (x for x in doc["records"] if x["row"] == "tie8_phase_margin"):
        m = doc["info"]["detail"][f"{r['block']}/{r['corner']}/{r['temp']:g}"]["8"]
        assert m["closed"] and r["value"] == m["pm"]
    worst = {(x["block"], x["corner"], x["temp"]): x["value"] for x in doc["records"] if x["row"] == "loop_phase_margin"}
    for r in (x for x in doc["records"] if x["row"] == "tie8_phase_margin"):
        assert worst[(r["block"], r["corner"], r["temp"])] <= r["value"]


def test_mc_runnerup_decided_right_at_tt27(short_results):
    """The runner-up pattern (two contenders 2 LSB apart near 0.9 V, six far away) on this design at tt/27:
    the first seeds decide right in both arrays, with the new leader alone past VM."""
    detail = json.loads((short_results / "mc.json").read_text())["info"]["detail"]
    for b in ("wta", "lta"):
        first = [m for m in detail[b]["runnerup"]["2lsb"] if m["run"] < 4]
        assert len(first) == 4 and all(m["ok"] and m["past"] == [mc.cells(m["run"])[0] + 1] for m in first), (b, first)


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
    return fails


def test_fault_m1_half_fails_the_1lsb_check(tmp_path):
    """Cell 2's M1 width halved: cell 2 is the new winner (loser) of every 1-LSB step pattern."""
    fails = _fault_lines(tmp_path, "m1_half:2", ["step"])
    assert ("lsb_correct", "wta") in fails and ("lsb_correct", "lta") in fails, fails


def test_fault_ms4_half_fails_the_ties(tmp_path):
    """Ms4 halved in every cell: too little steering, several winners on a tie (both arrays)."""
    fails = _fault_lines(tmp_path, "ms4_half", ["ties"])
    for b in ("wta", "lta"):
        assert ("ties_multiple_winners", b) in fails, f"ms4_half passes the ties for {b}: {fails}"


def test_sequence_deck_gives_the_waves_of_a_deck_per_pattern():
    """A sequence deck (common.seq_deck: one instance, the patterns one after another in one ngspice process,
    issue 24) gives the second pattern's waveforms as a deck of its own does: the same outputs to the last
    printed digits and the same judged outputs; its figures come once per pattern."""
    from adjudo.ngspice import run_deck
    pats = step.patterns("wta", "short")
    first, second = pats[-1], pats[1]         # full scale, then the 1-LSB step at mid-range
    tstops = [C.T_STEP + step.WIN_FS, C.T_STEP + step.WIN_1LSB]
    seq = run_deck(C.seq_deck(step.TEMPLATE, "wta", [first, second], tstops, None), name="t_seq", corner="tt", temp=27)
    one = run_deck(C.tran_deck(step.TEMPLATE, "wta", [second], tstops[1], None), name="t_one", corner="tt", temp=27)
    t1, o1, vm1 = C.read_waves(seq.workdir, 1, "waves_1.dat")
    t2, o2, vm2 = C.read_waves(one.workdir, 1)
    assert len(seq["vm"]) == 2 and len(seq["ibias_p0"]) == 2 and vm1 == pytest.approx(vm2, abs=1e-6)
    assert t1.shape == t2.shape and abs(t1 - t2).max() < 1e-12 and abs(o1 - o2).max() < 1e-6
    assert C.judged("wta", o1[0][:, -1], vm1) == C.judged("wta", o2[0][:, -1], vm2) == [second.new]
    t0, o0, _ = C.read_waves(seq.workdir, 1, "waves_0.dat")
    assert C.judged("wta", o0[0][:, -1], vm1) == [first.new]      # the first pattern ran with its own inputs
