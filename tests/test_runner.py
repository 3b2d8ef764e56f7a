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


def test_timeout_is_an_error():
    deck = "V1 a 0 SIN(0 1 1k)\nR1 a 0 1k\n.control\ntran 1n 1\necho \"@@ done 1\"\n.endc\n"
    with pytest.raises(ngspice.SimError, match="timed out"):
        ngspice.run_deck(deck, name="t_timeout", timeout=2)


def test_missing_kit_is_a_clear_error(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nonexistent")
    with pytest.raises(env.KitError, match="PDK_ROOT"):
        ngspice.run_deck("V1 a 0 1\n", name="t_nokit")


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
