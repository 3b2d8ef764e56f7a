"""The bias block (issue 4; temperature-flat since issue 14): short benches run, trim monotonic, start-up within
the settling budget, planted start-up fault, PD off, flat over temperature, line regulation."""
import json

import pytest

from adjudo import env
from adjudo.benches import offstate, startup, trim
from adjudo.benches import biasdeck as B
from adjudo.benches import common as C

SHORT = C.form_corners("short")


def _args(main_mod, tmp, *extra):
    a = B.arg_parser(main_mod.__doc__).parse_args(["--results", str(tmp), "--no-plots", *extra])
    a.blocks = ["bias"]
    return a


def _recs(tmp, bench, row):
    d = json.loads((tmp / f"{bench}.json").read_text())
    return {(r["corner"], r["temp"]): r for r in d["records"] if r["row"] == row}


def test_trim_monotonic_short(tmp_path):
    trim.run(_args(trim, tmp_path))
    mono = _recs(tmp_path, "trim", "trim_monotonic")
    span = _recs(tmp_path, "trim", "trim_span")
    for k in SHORT:
        assert mono[k]["value"] == 1.0, k
        # code 7 / code 0 = 22/15 = 1.47 by design (design/bias.spice: 15 fixed units + 4/2/1; issue 14 narrowed
        # the span to 0.82x..1.2x of code 4, the range over which the arrays' decision window holds)
        assert 1.35 < span[k]["value"] < 1.6, (k, span[k]["value"])
    nom = _recs(tmp_path, "trim", "ibw_nominal")[("tt", 27.0)]["value"]
    assert nom == pytest.approx(B.sizes_params()["wta_ibias"], rel=0.03)
    nom = _recs(tmp_path, "trim", "ibl_nominal")[("tt", 27.0)]["value"]
    assert nom == pytest.approx(B.sizes_params()["lta_ibias"], rel=0.03)


# Issue 14's budget for the bias alone: the core must give a valid decision within 2.5 us of power-up and
# needs ~1.3 us of it after the bias has settled, so IBW and IBL must be within 2 % of final 1.2 us after the
# end of any supply ramp or PD release (the old PTAT bias took 2.0-2.9 us; this test held < 5 us).
T_SETTLE = 1.2e-6
# The arrays' bias must be flat over temperature (issue 14): IBW and IBL within +-4 % of their 27 C value from
# -40 to 125 C at tt (the old PTAT bias gave 0.73x .. 1.40x), and within 8 %/V between 1.62 and 1.98 V.
FLAT = 0.04
LINE_REG = 8.0
I_OFF_BIAS = 5e-9      # A, bias block alone, PD high, tt/27


@pytest.fixture(scope="module")
def startup_short(tmp_path_factory):
    tmp = tmp_path_factory.mktemp("startup")
    _, ok = startup.run(_args(startup, tmp))
    return tmp, ok


@pytest.fixture(scope="module")
def refcurve_short(tmp_path_factory):
    from adjudo.benches import refcurve
    tmp = tmp_path_factory.mktemp("refcurve")
    refcurve.run(_args(refcurve, tmp))
    return tmp


def test_startup_short_all_corners_start(startup_short):
    tmp, ok = startup_short
    assert ok
    started = _recs(tmp, "startup", "bias_started")
    settle = _recs(tmp, "startup", "t_bias_settle")
    for k in SHORT:
        assert started[k]["value"] == 1.0, k
        assert settle[k]["value"] < T_SETTLE, (k, settle[k]["value"])
    # the short form runs the 100 us ramp at its coldest corner only (startup.FULL_ONLY)
    slow = {(r["corner"], r["temp"]) for r in json.loads((tmp / "startup.json").read_text())["records"]
            if r["row"] == "t_bias_settle_case" and r["case"] == "ramp100u"}
    assert slow == {min(SHORT, key=lambda k: k[1])}, slow


def test_startup_open_fault_dead_at_ss_m40(tmp_path):
    """The start-up branch opened (planted fault startup_open): the bench exits 1 and records the reference dead
    at ss/-40 (one run: its exit code and its records)."""
    assert startup.main(["--fault", "startup_open", "--corners", "ss/-40", "--results", str(tmp_path),
                         "--no-plots"]) == 1, "the start-up check must FAIL with the start-up branch opened"
    assert _recs(tmp_path, "startup", "bias_started")[("ss", -40.0)]["value"] == 0.0
    cases = {r["case"] for r in json.loads((tmp_path / "startup.json").read_text())["records"] if r["row"] == "t_bias_settle_case"}
    assert cases == set(startup.CASES), cases        # every case at the coldest corner, the slow ramp too
    # the design file itself is untouched
    assert "XMSK PG " in (env.DESIGN / "bias.spice").read_text()


def test_pd_off_current_tt27(tmp_path):
    offstate.run(_args(offstate, tmp_path, "--corners", "tt/27"))
    r = _recs(tmp_path, "offstate", "i_off_bias")[("tt", 27.0)]
    assert r["block"] == "bias" and "bias only" in r["note"]
    assert r["value"] < 50e-9
    # issue 14's design target for the bias block alone: a tenth of the whole core's allowance (spec row i_off,
    # held on the whole core by tests/test_core.py)
    assert r["value"] < I_OFF_BIAS
    # i_off (block core) is now the whole core: tests/test_core.py


def test_refcurve_short_runs(refcurve_short):
    lr = _recs(refcurve_short, "refcurve", "line_reg")
    assert ("tt", 27.0) in lr and abs(lr[("tt", 27.0)]["value"]) < 100


def test_bias_flat_and_fast(refcurve_short, startup_short):
    """Issue 14: IBW and IBL at -40 C and 125 C within +-4 % of 27 C at tt (code shipped, 1.8 V, the arrays
    as loads), line regulation of both within 8 %/V at tt/27, and every start-up case of the short form
    settled to 2 % within T_SETTLE."""
    pts = {}
    for r in json.loads((refcurve_short / "refcurve.json").read_text())["records"]:
        if r["row"] == "iref_vs" and abs(r["vdd"] - B.VDD) < 1e-9:
            pts[(r["corner"], r["temp"])] = r
    ref = pts[("tt", 27.0)]
    for t in (-40.0, 125.0):
        for q in ("ibw", "ibl"):
            dev = pts[("tt", t)][q] / ref[q] - 1
            assert abs(dev) < FLAT, (q, t, dev)
    for row in ("line_reg_ibw", "line_reg_ibl"):
        assert abs(_recs(refcurve_short, "refcurve", row)[("tt", 27.0)]["value"]) < LINE_REG, row
    tmp, _ = startup_short
    for k, r in _recs(tmp, "startup", "t_bias_settle").items():
        assert r["value"] < T_SETTLE, (k, r["value"], r["note"])
