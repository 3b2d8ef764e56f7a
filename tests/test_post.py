"""Post-layout benches (issue 5 item 2, CI form): the benches held against the frozen limits on the
extracted netlists, generated here from the generators into a temporary directory (nothing extracted
is committed). `make post` runs the full short form (three corners) into build/results_post/, which
`make check` holds as its second table.

* step bench at tt/27 on the C-only extractions of wta8 and lta8 (an R+C deck takes 3-6 min; make post and
  tests/test_pex.py run R+C): every step row at tt/27 PASSes, except a row listed with `stage: post` in
  tests/cases/known_failures.yaml;
* start-up bench on the R+C extraction of the bias at ss/-40: the clean layout starts, and with the
  start-up branch opened in layout (planted fault startup_open: MSK's drain not on PG) the extracted
  reference stays dead (the bench exits 1, bias_started = 0);
* the core's power-up decision on the C-only extraction of adjudo_core at tt/27 (two cases: 1 ns ramp
  and PD release): t_valid_powerup PASSes (the R+C core is too slow to simulate here: >15 min a case).
"""
import shutil
from pathlib import Path

import pytest
from conftest import known_failures

from adjudo import results, signoff, spec
from adjudo.benches import core_startup, startup, step

pytestmark = pytest.mark.skipif(
    any(shutil.which(t) is None for t in ("magic", "netgen", "ngspice"))
    or not Path(signoff.TECH).exists(),
    reason="magic/netgen/ngspice or the sky130A kit missing")


@pytest.fixture(scope="module")
def out(tmp_path_factory):
    return tmp_path_factory.mktemp("post")


def _pex(cell, out, mode="rc", fault=None):
    r = signoff.layout(cell, fault, out)
    assert r.ok, r.line()
    r = signoff.pex(cell, fault, out, mode)
    assert r.ok, r.line()
    return r.detail["netlist"].replace(".pex.spice", f".pex_{mode}.spice")


def _lines(res_dir, benches, corner):
    lines = spec.check(spec.load_spec(), results.load_all(res_dir), "short", benches=benches)
    return [ln for ln in lines if ln.corner == corner]


def test_post_layout_step_tt(out, tmp_path, monkeypatch):
    nets = {b: _pex(f"{b}8", out, mode="c") for b in ("wta", "lta")}
    pattern = str(Path(nets["wta"]).parent.parent / "{arr}" / "{arr}.pex_c.spice")
    assert Path(pattern.format(arr="lta8")).is_file()
    monkeypatch.setenv("ADJUDO_ARRAY_NETLIST", pattern)
    step.main(["--corners", "tt/27", "--results", str(tmp_path), "--no-plots", "--netlist-from", pattern])
    lines = _lines(tmp_path, ["step"], "tt/27C")
    known = known_failures("post")
    bad = [(ln.row, ln.block, ln.measured, ln.status) for ln in lines
           if ln.status != "PASS" and (ln.row, ln.block, ln.corner) not in known]
    assert lines and not bad, f"post-layout rows failing (not listed with stage: post in known_failures.yaml): {bad}"


def test_post_layout_bias_starts_and_startup_open_is_dead(out, tmp_path, monkeypatch):
    good = _pex("bias", out)
    bad = _pex("bias", out, fault="startup_open")
    assert good != bad
    monkeypatch.setenv("ADJUDO_BIAS_NETLIST", good)
    assert startup.main(["--corners", "ss/-40", "--results", str(tmp_path / "good"), "--bias-netlist", good]) == 0
    monkeypatch.setenv("ADJUDO_BIAS_NETLIST", bad)
    assert startup.main(["--corners", "ss/-40", "--results", str(tmp_path / "bad"), "--bias-netlist", bad]) == 1
    doc = results.load_all(tmp_path / "bad")["startup"]
    started = [r["value"] for r in doc["records"] if r["row"] == "bias_started"]
    assert started == [0.0], started


def test_post_layout_core_powerup_tt(out, tmp_path, monkeypatch):
    core = _pex("adjudo_core", out, mode="c")
    monkeypatch.setenv("ADJUDO_CORE_NETLIST", core)
    core_startup.main(["--corners", "tt/27", "--results", str(tmp_path), "--core-netlist", core,
                       "--cases", "ramp1n", "pdrel"])
    lines = _lines(tmp_path, ["core_startup"], "tt/27C")
    assert lines and all(ln.status == "PASS" for ln in lines), \
        [(ln.row, ln.measured, ln.status) for ln in lines]
