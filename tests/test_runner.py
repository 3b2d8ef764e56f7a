"""The ngspice runner: failures are clear errors naming deck and corner, never figures."""
from pathlib import Path

import pytest

from adjudo import env, ngspice, results

CASES = Path(__file__).parent / "cases"


def test_good_deck_gives_figures():
    r = ngspice.run_deck("V1 a 0 1.5\nR1 a 0 1k\n.control\nop\necho \"@@ i $&v1#branch\"\necho \"@@ done 1\"\n.endc\n",
                         name="t_good", corner="ss", temp=-40)
    assert r.figures["i"] == pytest.approx(-1.5e-3)


@pytest.mark.parametrize("case", ["broken_deck.sp", "nonconverge_deck.sp"])
def test_bad_deck_raises_and_writes_nothing(case, tmp_path):
    deck = (CASES / case).read_text()
    with pytest.raises(ngspice.SimError) as e:
        fig = ngspice.run_deck(deck, name=f"t_{case}", corner="ff", temp=125)
        results.write("t_broken", [results.record("x", fig["v"], "ff", 125)], directory=tmp_path)
    msg = str(e.value)
    assert f"t_{case}" in msg and "ff" in msg and "125" in msg
    assert not (tmp_path / "t_broken.json").exists()


def test_deck_that_stops_early_is_an_error():
    with pytest.raises(ngspice.SimError, match="did not reach its end"):
        ngspice.run_deck("V1 a 0 1\nR1 a 0 1k\n.control\nop\necho \"@@ v 1\"\n.endc\n", name="t_early")


# A transient of 1500 accepted points (1 us steps over 1.5 ms of a 1 kHz sine).
LONG = "V1 a 0 SIN(0 1 1k)\nR1 a 0 1k\n.control\ntran 1u 1.5m\nlet n = length(time)\necho \"@@ n $&n\"\n" \
       "echo \"@@ done 1\"\n.endc\n"


def test_count_limit_stops_a_long_analysis():
    """Limits are counts, not seconds: an analysis past its point count is stopped by ngspice itself
    (`stop after N`, put at the head of every .control block) and the run is an error."""
    with pytest.raises(ngspice.SimError, match="count limit of 1000 points"):
        ngspice.run_deck(LONG, name="t_count", max_points=1000)


def test_count_limit_just_inside():
    r = ngspice.run_deck(LONG, name="t_count_in", max_points=2000)
    assert 1000 < r.figures["n"] < 2000
    assert "stop after 2000" in (r.workdir / "deck.sp").read_text()


def test_every_control_block_gets_the_limit():
    deck = ".control\nop\n.endc\n.CONTROL\nop\n.endc\n"
    assert ngspice.limit_points(deck, 7).count("stop after 7") == 2


def test_missing_kit_is_a_clear_error(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nonexistent")
    with pytest.raises(env.KitError, match="PDK_ROOT"):
        ngspice.run_deck("V1 a 0 1\n", name="t_nokit")


def test_wrong_kit_is_a_clear_error(monkeypatch):
    """A kit this project is not drawn in: the error names it (the made-up kit `nokit`)."""
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(env.KitError, match="nokit"):
        ngspice.run_deck("V1 a 0 1\n", name="t_wrongkit")
    with pytest.raises(env.KitError, match="nokit"):
        env.require_tools("ngspice")


def test_wrong_kit_stops_make(tmp_path):
    """`make` on a machine whose PDK names another kit stops at once with the kit's name."""
    import subprocess
    p = subprocess.run(["make", "-s", "--no-print-directory", f"VENV={tmp_path / 'venv'}", "install"],
                       cwd=env.ROOT, capture_output=True, text=True, env=dict(__import__("os").environ, PDK="nokit"))
    assert p.returncode != 0 and "nokit" in p.stderr, p.stdout + p.stderr


def test_missing_tool_is_a_clear_error(monkeypatch):
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(env.ToolMissing, match="magic"):
        env.require_tools("magic")


def test_results_refuse_non_finite():
    with pytest.raises(ValueError):
        results.record("x", float("nan"), "tt", 27)


def test_results_write_is_atomic(tmp_path):
    p = results.write("b", [results.record("x", 1.0, "tt", 27)], directory=tmp_path)
    assert p.exists() and not list(tmp_path.glob(".*.tmp"))


def test_failed_continuation_step_is_fatal_only_without_a_later_success():
    """ngspice tries dynamic gmin, true gmin, then source stepping: the operating point is valid once
    one of them completes; a failure with no later completion is a failed run."""
    from adjudo.ngspice import SimError, _check_output
    ok = "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n" \
         "Note: Starting true gmin stepping\nNote: True gmin stepping completed\n@@ done 1\n"
    _check_output(ok, "deck", "ss", -40.0)
    bad = "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n" \
          "Warning: source stepping failed\n"
    with pytest.raises(SimError, match="stepping failed"):
        _check_output(bad, "deck", "ss", -40.0)


def test_failed_newton_try_is_fatal_only_without_a_continuation_right_after():
    """A singular matrix (offset seed 5004) or a kit model's source out of range (mc seed 7031) at Newton's
    first try is recovered when ngspice starts a continuation step right after it and one completes;
    otherwise it is fatal."""
    from adjudo.ngspice import SimError, _check_output
    ok = "Warning: singular matrix:  check node xb_wta.n4b\n\nNote: Starting dynamic gmin stepping\n" \
         "Note: Dynamic gmin stepping completed\n@@ done 1\n"
    _check_output(ok, "deck", "tt_mm", 27.0)
    ok = "Error: -5.54978e+156, 2 out of range for ^\n    in line b.xb_lta.xrt2.x0.brbody\n\n" \
         "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n@@ done 1\n"
    _check_output(ok, "deck", "tt_mm", 27.0)          # mc run 30 (seed 7031)
    with pytest.raises(SimError, match="singular matrix"):
        _check_output("Warning: singular matrix:  check node x\n@@ done 1\n", "deck", "tt_mm", 27.0)
    with pytest.raises(SimError, match="singular matrix"):
        _check_output("Note: Dynamic gmin stepping completed\nWarning: singular matrix:  check node x\n",
                      "deck", "tt_mm", 27.0)
    with pytest.raises(SimError, match="out of range"):      # no continuation right after it: fatal
        _check_output("Error: 1e+200, 2 out of range for ^\n    in line b.x\n\n\n\n\nNote: Starting dynamic gmin stepping\n"
                      "Note: Dynamic gmin stepping completed\n", "deck", "tt_mm", 27.0)
    with pytest.raises(SimError, match="out of range"):      # a continuation that never completes: fatal
        _check_output("Error: 1e+200, 2 out of range for ^\n    in line b.x\nNote: Starting dynamic gmin stepping\n"
                      "Warning: Dynamic gmin stepping failed\n", "deck", "tt_mm", 27.0)


# Every device kind our circuits use, in a few operating points (both pnp sizes as diodes and as a
# transistor with its base current, the poly resistor, the MiM cap's charge, nfet/pfet and their _lvt).
DEVICES_DECK = """I1 0 e 1u
X1 0 0 e sky130_fd_pr__pnp_05v5_W3p40L3p40
I2 0 e2 10u
X2 0 0 e2 sky130_fd_pr__pnp_05v5_W0p68L0p68
V3 e3 0 1.0
VB b3 0 0.3
X3 0 b3 e3 sky130_fd_pr__pnp_05v5_W3p40L3p40
V4 a4 0 0.1
XR4 a4 0 0 sky130_fd_pr__res_xhigh_po_0p69 L=10
V5 d 0 0.9
XN d d 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=2
XNL d d 0 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=1
V6 s 0 1.8
XP g g s s sky130_fd_pr__pfet_01v8 W=2 L=0.5
RG g 0 20k
XPL gl gl s s sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5
RGL gl 0 20k
VC c 0 PWL(0 0 1n 1)
XC c 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
.control
set numdgt=10
foreach t -40 27 125
set temp=$t
op
echo "@@ ve $&v(e)"
echo "@@ ve2 $&v(e2)"
echo "@@ ic $&v3#branch"
echo "@@ ib $&vb#branch"
echo "@@ ir $&v4#branch"
echo "@@ in $&v5#branch"
echo "@@ vg $&v(g)"
echo "@@ vgl $&v(gl)"
end
tran 10p 1n
meas tran q integ vc#branch from=0 to=1n
echo "@@ q $&q"
echo "@@ done 1"
.endc
"""


@pytest.mark.parametrize("corner", ["ss", "ff", "ss_mm"])
def test_fast_lib_equals_the_kit_library_for_our_devices(corner, monkeypatch):
    """The trimmed library (ngspice.fast_lib: the kit's combined library less its legacy corners/ includes,
    with only the FET subcircuits of ngspice.FET_MODELS) gives the kit library's figures bit for bit for every device kind our circuits use, the pnp included,
    at a non-tt corner and in a mismatch section (seeded): every deck may load it. The kit library itself
    is what runs at the process Monte Carlo section `mc`."""
    got, fast, kit = {}, str(ngspice.fast_lib()), str(env.combined_lib())
    for which in ("fast", "kit"):
        if which == "kit":
            monkeypatch.setattr(ngspice, "fast_lib", env.combined_lib)
        hdr = ".option seed=11\n" if corner.endswith("_mm") else ""
        r = ngspice.run_deck(hdr + DEVICES_DECK, name=f"t_fastlib_{which}", corner=corner, temp=27)
        got[which] = (r.figures, r.workdir / "deck.sp")
    assert fast not in got["kit"][1].read_text() and kit in got["kit"][1].read_text()
    assert fast in got["fast"][1].read_text()
    assert got["fast"][0] == got["kit"][0] and len(got["fast"][0]) == 9 and len(got["fast"][0]["ve"]) == 3
    monkeypatch.undo()
    assert kit in ngspice.lib_line("mc") and fast in ngspice.lib_line("ss", "X1 0 0 e sky130_fd_pr__pnp_05v5_W3p40L3p40")
