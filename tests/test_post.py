"""Post-layout benches (issue 5 item 2, CI form): the benches held against the frozen limits on the
extracted netlists, generated here from the generators into a temporary directory (nothing extracted
is committed). `make post` runs the short form into build/results_post/, which `make check` holds as
its second table.

Which extraction each bench runs on here and at which corners is the CI pairing of the specification,
spec/spec.yaml `post_layout.ci` (read through adjudo/benches/postplan.py; `post_layout.make` is what
`make post` runs; tests/test_spec_users.py holds both against the spec):

* step bench on the extractions of wta8 and lta8 (CI: C-only at tt/27; an R+C deck takes 3-6 min,
  make post runs R+C): every step row at the CI corners PASSes, except a row listed with
  `stage: post` in tests/cases/known_failures.yaml;
* start-up bench on the extraction of the bias (CI: R+C at ss/-40): the clean layout starts, and
  with the start-up branch opened in layout (planted fault startup_open: MSK's drain not on PG) the
  extracted reference stays dead (the bench exits 1, bias_started = 0);
* the core's power-up decision on the extraction of adjudo_core (CI: C-only at tt/27; two cases:
  1 ns ramp and PD release): t_valid_powerup PASSes (the R+C core takes more than 15 min a case).

A missing magic, netgen or ngspice, or a missing kit, is an error naming it (adjudo.env), never a skip.
"""
from pathlib import Path

import pytest
from conftest import hold_lines

from adjudo import env, results, signoff, spec
from adjudo.benches import core_startup, postplan, startup, step

env.require_tools("magic", "netgen", "ngspice")

CI = postplan.plan("ci")      # bench -> extraction, mode, corners: spec/spec.yaml post_layout.ci


@pytest.fixture(scope="module")
def out(tmp_path_factory):
    return tmp_path_factory.mktemp("post")


def _pex(cell, out, mode, fault=None):
    r = signoff.layout(cell, fault, out)
    assert r.ok, r.line()
    r = signoff.pex(cell, fault, out, mode)
    assert r.ok, r.line()
    return r.detail["netlist"].replace(".pex.spice", f".pex_{mode}.spice")


def _tags(bench):
    return {f"{c}/{t:g}C" for c, t in CI[bench]["corners"]}


def _lines(res_dir, benches, tags):
    res, why = spec.load_results(res_dir)
    lines = spec.check(spec.load_spec(), res, "short", benches=benches, stale=why, stage="post")
    return [ln for ln in lines if ln.corner in tags]


def test_post_layout_step(out, tmp_path, monkeypatch):
    p = CI["step"]
    nets = {b: _pex(f"{b}8", out, mode=p["mode"]) for b in ("wta", "lta")}
    bias = _pex("bias", out, mode=p["mode"])       # the arrays' bias block, extracted alike (postplan)
    pattern = str(Path(nets["wta"]).parent.parent / "{arr}" / f"{{arr}}.{p['extraction']}.spice")
    assert Path(pattern.format(arr="lta8")).is_file()
    assert postplan.options("step", "ci")[-2:] == ["--bias-netlist", p["extraction"]]
    monkeypatch.setenv("ADJUDO_ARRAY_NETLIST", pattern)
    monkeypatch.setenv("ADJUDO_BIAS_NETLIST", bias)
    step.main([*postplan.corner_args(p), "--results", str(tmp_path), "--no-plots", "--netlist-from", pattern,
               "--bias-netlist", bias])
    hold_lines(_lines(tmp_path, ["step"], _tags("step")), "post", "post_step")


def test_post_layout_bias_starts_and_startup_open_is_dead(out, tmp_path, monkeypatch):
    p = CI["startup"]
    good = _pex("bias", out, mode=p["mode"])
    bad = _pex("bias", out, mode=p["mode"], fault="startup_open")
    assert good != bad
    corners = postplan.corner_args(p)
    monkeypatch.setenv("ADJUDO_BIAS_NETLIST", good)
    # the fast ramp and the PD release, the two ways the reference is started (the pre-layout bench runs every
    # case; issue 24: the 130 us slow ramp of the R+C bias is a long deck for CI)
    cases = ["--cases", "ramp1n", "pdrel"]
    assert startup.main([*corners, *cases, "--results", str(tmp_path / "good"), "--bias-netlist", good]) == 0
    monkeypatch.setenv("ADJUDO_BIAS_NETLIST", bad)
    assert startup.main([*corners, *cases, "--results", str(tmp_path / "bad"), "--bias-netlist", bad]) == 1
    doc = results.load_all(tmp_path / "bad")["startup"]
    started = [r["value"] for r in doc["records"] if r["row"] == "bias_started"]
    assert started == [0.0] * len(p["corners"]), started


def test_post_layout_core_powerup(out, tmp_path, monkeypatch):
    p = CI["core_startup"]
    core = _pex("adjudo_core", out, mode=p["mode"])
    monkeypatch.setenv("ADJUDO_CORE_NETLIST", core)
    core_startup.main([*postplan.corner_args(p), "--results", str(tmp_path), "--core-netlist", core,
                       "--cases", "ramp1n", "pdrel"])
    hold_lines(_lines(tmp_path, ["core_startup"], _tags("core_startup")), "post", "post_core_startup")
