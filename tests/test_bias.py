"""The bias block (issue 4): short benches run, trim monotonic, start-up, planted start-up fault, PD off."""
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
        assert 1.5 < span[k]["value"] < 2.2, (k, span[k]["value"])
    nom = _recs(tmp_path, "trim", "ibw_nominal")[("tt", 27.0)]["value"]
    assert nom == pytest.approx(B.sizes_params()["wta_ibias"], rel=0.03)
    nom = _recs(tmp_path, "trim", "ibl_nominal")[("tt", 27.0)]["value"]
    assert nom == pytest.approx(B.sizes_params()["lta_ibias"], rel=0.03)


def test_startup_short_all_corners_start(tmp_path):
    recs, ok = startup.run(_args(startup, tmp_path))
    assert ok
    started = _recs(tmp_path, "startup", "bias_started")
    settle = _recs(tmp_path, "startup", "t_bias_settle")
    for k in SHORT:
        assert started[k]["value"] == 1.0, k
        assert settle[k]["value"] < 5e-6, (k, settle[k]["value"])


def test_startup_open_fault_dead_at_ss_m40(tmp_path):
    a = _args(startup, tmp_path, "--fault", "startup_open", "--corners", "ss/-40")
    recs, ok = startup.run(a)
    assert not ok, "the start-up check must FAIL with the start-up branch opened"
    assert _recs(tmp_path, "startup", "bias_started")[("ss", -40.0)]["value"] == 0.0
    assert startup.main(["--fault", "startup_open", "--corners", "ss/-40", "--results", str(tmp_path),
                         "--no-plots"]) == 1
    # the design file itself is untouched
    assert "XMSK PG " in (env.DESIGN / "bias.spice").read_text()


def test_pd_off_current_tt27(tmp_path):
    offstate.run(_args(offstate, tmp_path, "--corners", "tt/27"))
    r = _recs(tmp_path, "offstate", "i_off_bias")[("tt", 27.0)]
    assert r["block"] == "bias" and "bias only" in r["note"]
    assert r["value"] < 50e-9
    # i_off (block core) is now the whole core: tests/test_core.py


def test_refcurve_short_runs(tmp_path):
    from adjudo.benches import refcurve
    refcurve.run(_args(refcurve, tmp_path))
    lr = _recs(tmp_path, "refcurve", "line_reg")
    assert ("tt", 27.0) in lr and abs(lr[("tt", 27.0)]["value"]) < 100
