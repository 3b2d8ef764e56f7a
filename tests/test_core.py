"""The core (issue 4 items 3-5): short benches run, power-up decision in time, planted start-up fault
fails it, off-state current of the whole core, the latch holds with PD high; decisions and power at the
core with its own bias (issue 13), and the planted bias fault that the power row must see."""
import json

import pytest

from conftest import hold_lines, known_failures, record_lines

from adjudo import env, spec
from adjudo.benches import common as C
from adjudo.benches import core_decide, core_startup, core_step, offstate, sequence
from adjudo.benches import biasdeck as B

SHORT = C.form_corners("short")
LIMIT = next(r["limit"] for r in spec.load_spec()["rows"] if r["id"] == "t_valid_powerup")


def _spec_lines(tmp, bench):
    """The specification lines of one bench's results in `tmp` (pre-layout, short form)."""
    res, why = spec.load_results(tmp)
    return spec.check(spec.load_spec(), res, "short", benches=[bench], stale=why, stage="pre")


def _args(mod, tmp, *extra):
    a = core_startup.arg_parser(mod.__doc__).parse_args(["--results", str(tmp), "--no-plots", *extra])
    a.blocks = ["core"]
    return a


def _recs(tmp, bench, row):
    d = json.loads((tmp / f"{bench}.json").read_text())
    return {(r["corner"], r["temp"]): r for r in d["records"] if r["row"] == row}


def test_core_file_ports():
    text = (env.DESIGN / "adjudo_core.spice").read_text()
    line = [ln for ln in text.splitlines() if ln.lower().startswith(".subckt adjudo_core")][0]
    pins = line.split()[2:]
    want = (["VDD", "VSS", "PD", "T0", "T1", "T2"] + [f"IN{i}" for i in range(1, 9)]
            + [f"WOUT{i}" for i in range(1, 9)] + [f"LOUT{i}" for i in range(1, 9)] + ["STB"])
    assert pins == want
    # self-contained by relative includes, no kit standard cells
    incs = [ln for ln in text.splitlines() if ln.lower().startswith(".include")]
    assert incs and all("/" not in ln for ln in incs)
    for f in ("adjudo_core", "restore", "latch"):
        assert "sky130_fd_sc" not in (env.DESIGN / f"{f}.spice").read_text()


def test_core_startup_short_valid_in_time(tmp_path):
    """t_valid_powerup within 5 us at every short corner, except a corner listed (with its issue) in
    tests/cases/known_failures.yaml."""
    recs, ok = core_startup.run(_args(core_startup, tmp_path))
    known = known_failures()
    tv = _recs(tmp_path, "core_startup", "t_valid_powerup")
    assert all(tv[k]["block"] == "core" for k in SHORT)
    lines = _spec_lines(tmp_path, "core_startup")
    assert len(lines) == len(SHORT)
    hold_lines(lines, "pre", "core_startup")      # decision valid within 5 us of power-up, or listed
    assert ok or any(k[0] == "t_valid_powerup" for k in known)


def test_core_startup_open_fault_fails_ss_m40(tmp_path):
    """The bias's start-up branch opened: the core never decides at ss/-40 (the power-up ramp and the PD
    release, the two ways the core starts; the bias bench runs every case of the same fault)."""
    a = _args(core_startup, tmp_path, "--fault", "startup_open", "--corners", "ss/-40", "--cases", "ramp1u", "pdrel")
    recs, ok = core_startup.run(a)
    assert not ok
    assert _recs(tmp_path, "core_startup", "t_valid_powerup")[("ss", -40.0)]["value"] > LIMIT
    assert "XMSK PG " in (env.DESIGN / "bias.spice").read_text()


# the informative core benches (core_step, sequence: no spec row) run in CI at the short form's cold slow
# corner, where the core's bias starts slowest and decides slowest (issue 24: CI on 2 cores; make bias runs
# them at every short corner); the core's decisions at every short corner are core_decide's
# (test_core_decide_short)
INFORMATIVE = ["ss/-40"]


def test_core_step_short(tmp_path):
    """The core's 1-LSB step (a runner-up taking the lead): right, except where the same WTA miss is listed
    for the core's decisions (core_decide's runner-up cases, row lsb_correct)."""
    core_step.run(_args(core_step, tmp_path, "--corners", *INFORMATIVE))
    ok = _recs(tmp_path, "core_step", "core_lsb_correct")
    d = _recs(tmp_path, "core_step", "core_delay_1lsb")
    known = known_failures()
    for k in ok:
        if ("lsb_correct", "core_wta", f"{k[0]}/{k[1]:g}C") in known:
            continue
        assert ok[k]["value"] == 1.0, (k, ok[k]["note"])
        assert 0 < d[k]["value"] < 5e-6


def _decide(tmp, *extra):
    a = core_decide.arg_parser(core_decide.__doc__).parse_args(["--results", str(tmp), "--no-plots", *extra])
    a.blocks = ["core"]
    if a.code is not None and not a.codes:
        a.codes = [a.code]
    return core_decide.run(a)


# the rows core_decide measures at other supplies than the nominal (issue 14): held by `make check` on the
# short form (make bias), in CI by one case at 1.62 V (test_core_decide_at_1v62_one_case)
SUPPLY_ROWS = {r["id"] for r in spec.load_spec()["rows"] if "vdd" in r}


def test_core_decide_short(tmp_path):
    """Decisions and power at the core as the chip drives it (issue 13): the short form's cases at every
    short corner at the codes the spec guarantees there, at the nominal supply; every line of its rows
    PASSes or is listed. A case replays alone (--case) to the same figures."""
    _decide(tmp_path, "--vdd", f"{C.VDD:g}")
    lines = [ln for ln in _spec_lines(tmp_path, "core_decide") if ln.row not in SUPPLY_ROWS]
    assert {ln.block for ln in lines} == {"core", "core_wta", "core_lta"}
    assert {ln.row for ln in lines} == {"power_per_cell", "lsb_correct", "ties_multiple_winners", "t_valid_powerup"}
    assert {ln.corner for ln in lines} == {f"{c}/{t:g}C" for c, t in SHORT}
    hold_lines(lines, "pre", "core_decide")
    doc = json.loads((tmp_path / "core_decide.json").read_text())
    batch = next(m for m in doc["info"]["detail"][f"tt/27/code{B.NOMINAL_CODE}"] if m["case"] == "random_whole_0")
    _decide(tmp_path / "replay", "--case", "random_whole_0", "--corners", "tt/27")
    again = json.loads((tmp_path / "replay" / "core_decide.json").read_text())
    one = again["info"]["detail"][f"tt/27/code{B.NOMINAL_CODE}"][0]
    assert one["power"] == batch["power"] and one["wta"] == batch["wta"] and one["lta"] == batch["lta"]


def test_core_decide_at_1v62_one_case(tmp_path):
    """The supply option (issue 14): one case with the whole core on 1.62 V at ss/-40. Its records are the
    supply rows, carrying vdd = 1.62 (no nominal row is written); the case is decided right by both arrays;
    the supply rows' line at ss/-40 stays MISSING without the 1.98 V half (never a pass on one supply)."""
    recs, _ = _decide(tmp_path, "--vdd", "1.62", "--case", "onelsb_0.9000", "--corners", "ss/-40")
    assert {r["row"] for r in recs} >= {"lsb_correct_vdd", "t_valid_powerup_vdd", "power_per_cell_vdd"}
    assert not {r["row"] for r in recs} & {"lsb_correct", "power_per_cell", "t_valid_powerup"}
    assert {r["vdd"] for r in recs} == {1.62} and {(r["corner"], r["temp"]) for r in recs} == {("ss", -40.0)}
    got = {r["block"]: r["value"] for r in recs if r["row"] == "lsb_correct_vdd"}
    assert got == {"core_wta": 1.0, "core_lta": 1.0}, [r["note"] for r in recs]
    doc = json.loads((tmp_path / "core_decide.json").read_text())
    ms = doc["info"]["detail_vdd"][f"ss/-40/code{B.NOMINAL_CODE}/vdd1.62"]
    assert len(ms) == 1 and ms[0]["vdd"] == 1.62 and not doc["info"]["detail"]
    lines = [ln for ln in _spec_lines(tmp_path, "core_decide") if ln.row == "lsb_correct_vdd" and ln.corner == "ss/-40C"]
    assert len(lines) == 2 and all(ln.status == "MISSING" and "1.98 V not measured" in ln.note for ln in lines), lines


def test_fault_bias_mw_x2_fails_the_power_row_at_tt27(tmp_path):
    """The judge sees the bias: the bias block's WTA mirror doubled (planted fault bias_mw_x2) must FAIL the
    core's power row at tt/27, where the clean core meets the limit (PASS, or THIN against issue 14's
    42.5 uW target: listed)."""
    # one case each (the 1-LSB pattern at the top of the range, the core's highest-power case in the full form)
    _decide(tmp_path / "clean", "--corners", "tt/27", "--case", "onelsb_1.2875")
    _decide(tmp_path / "fault", "--corners", "tt/27", "--case", "onelsb_1.2875", "--fault", "bias_mw_x2")
    get = lambda d: [ln for ln in _spec_lines(d, "core_decide") if ln.row == "power_per_cell" and ln.corner == "tt/27C"]
    clean, fault = get(tmp_path / "clean"), get(tmp_path / "fault")
    assert [ln.status for ln in clean] in (["PASS"], ["THIN"]) and [ln.status for ln in fault] == ["FAIL"], (clean, fault)
    assert fault[0].measured > 1.2 * clean[0].measured
    assert "(2*bias_mw)" in (env.BUILD / "variants" / "bias_mw_x2" / "bias.spice").read_text()
    assert "(2*bias_mw)" not in (env.DESIGN / "bias.spice").read_text()


def test_sequence_latch_holds_with_pd_high(tmp_path):
    sequence.run(_args(sequence, tmp_path, "--corners", *INFORMATIVE))
    hold = _recs(tmp_path, "sequence", "latch_hold_ok")
    e = _recs(tmp_path, "sequence", "energy_per_decision")
    assert len(hold) == len(INFORMATIVE)
    for k in hold:
        assert hold[k]["value"] == 1.0, (k, hold[k]["note"])
        assert 0 < e[k]["value"] < 1e-8


def test_core_off_current_tt27(tmp_path):
    a = B.arg_parser(offstate.__doc__).parse_args(["--results", str(tmp_path), "--no-plots", "--corners", "tt/27"])
    a.blocks = ["bias"]
    offstate.run(a)
    r = _recs(tmp_path, "offstate", "i_off")[("tt", 27.0)]
    assert r["block"] == "core" and "whole core" in r["note"]
    lines = _spec_lines(tmp_path, "offstate")
    record_lines(lines, "pre", "offstate")
    assert [(ln.row, ln.block, ln.corner, ln.status) for ln in lines] == [("i_off", "core", "tt/27C", "PASS")]


def test_core_startup_ramp1u_is_core_decides_onelsb_09():
    """The short form leaves core_startup's ramp1u to core_decide (core_startup.SHORT_ELSEWHERE): the two are the
    same power-up (VDD, PD and STB waveforms, inputs, trim code), judged from the end of the same ramp, and
    core_decide's short form runs that case at every short corner."""
    r, tref = core_startup.case_run("ramp1u")
    c = next(x for x in core_decide.cases("short") if x.name == "onelsb_0.9000")
    d = core_decide.run_of(c)
    nums = lambda s: [float(x) for x in s.split()]  # noqa: E731
    assert nums(r.vddpwl) == pytest.approx(nums(d.vddpwl)) and nums(r.stbpwl) == pytest.approx(nums(d.stbpwl))
    assert nums(r.pdpwl) == nums(d.pdpwl) and r.after is None and d.after is None
    assert r.before == pytest.approx(d.before, abs=1e-9) and tref == pytest.approx(core_decide.T_RAMP_END)
    assert "ramp1u" in core_startup.SHORT_ELSEWHERE and "ramp1u" in core_startup.CASES
