"""The core (issue 4 items 3-5): short benches run, power-up decision in time, planted start-up fault
fails it, off-state current of the whole core, the latch holds with PD high."""
import json

from conftest import hold_lines, known_failures, record_lines

from adjudo import env, spec
from adjudo.benches import common as C
from adjudo.benches import core_startup, core_step, offstate, sequence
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
    a = _args(core_startup, tmp_path, "--fault", "startup_open", "--corners", "ss/-40")
    recs, ok = core_startup.run(a)
    assert not ok
    assert _recs(tmp_path, "core_startup", "t_valid_powerup")[("ss", -40.0)]["value"] > LIMIT
    assert "XMSK PG " in (env.DESIGN / "bias.spice").read_text()


def test_core_step_short(tmp_path):
    core_step.run(_args(core_step, tmp_path))
    ok = _recs(tmp_path, "core_step", "core_lsb_correct")
    d = _recs(tmp_path, "core_step", "core_delay_1lsb")
    for k in SHORT:
        assert ok[k]["value"] == 1.0, (k, ok[k]["note"])
        assert 0 < d[k]["value"] < 5e-6


def test_sequence_latch_holds_with_pd_high(tmp_path):
    sequence.run(_args(sequence, tmp_path))
    hold = _recs(tmp_path, "sequence", "latch_hold_ok")
    e = _recs(tmp_path, "sequence", "energy_per_decision")
    for k in SHORT:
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
