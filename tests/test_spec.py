"""The frozen specification table and the checker that holds results against it."""
import json
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from adjudo import spec as S

ROOT = Path(__file__).resolve().parent.parent

# Frozen at the first milestone (issue 2): id -> (brief figure, limit). Changing a limit needs a
# written engineering reason in spec/spec.yaml AND a reviewed edit here.
FROZEN = {
    "input_range_low": ("Input range 0.5 to 1.3 V", 0.5),
    "input_range_high": ("Input range 0.5 to 1.3 V", 1.3),
    "lsb": ("6-bit precision gives an LSB of 12.5 mV", 0.0125),
    "lsb_correct": ("The correct single winner or loser must appear for a 1-LSB step", 1.0),
    "power_per_cell": ("Power at most 50 uW per cell", 50e-6),
    "delay_1lsb": ("Delay at a 1-LSB step at most 1 us", 1e-6),
    "t_valid_powerup": ("From power-up, the decision is valid within 5 us", 5e-6),
    "i_off": ("Off-state current at most 50 nA at tt, 27 C", 50e-9),
    "offset_sigma": ("Monte Carlo input-referred offset sigma at most 4 mV", 4e-3),
    "ties_multiple_winners": ("A ties bench checks for multiple-winner failure (acceptance list)", 1),
    "mc_correct_2lsb": ("A 40-run fixed-seed Monte Carlo gives winner correctness at 2 LSB (acceptance list)", 1.0),
}


def test_spec_frozen():
    doc = S.load_spec()
    rows = {r["id"]: r for r in doc["rows"]}
    for rid, (brief, limit) in FROZEN.items():
        assert rid in rows, f"brief row {rid} was removed from spec/spec.yaml"
        assert rows[rid]["brief"] == brief, f"brief figure of {rid} altered"
        assert rows[rid]["limit"] == pytest.approx(limit, rel=1e-12), f"limit of {rid} changed from frozen {limit}"
        assert rows[rid]["reason"], f"{rid} has no reason"
    assert ["tt", 27] in doc["forms"]["short"] and len(doc["forms"]["short"]) >= 3


def _all_pass_results(doc):
    by_bench = {}
    for r in doc["rows"]:
        good = r["limit"] * (0.5 if r["kind"] == "max" else 1.0)
        for block in r["blocks"]:
            for c, t in r.get("corners", doc["forms"]["short"]):
                by_bench.setdefault(r["bench"], []).append(
                    {"row": r["id"], "value": good, "corner": c, "temp": t, "block": block})
    return by_bench


def _write(d: Path, by_bench):
    d.mkdir(parents=True, exist_ok=True)
    for b, recs in by_bench.items():
        (d / f"{b}.json").write_text(json.dumps({"bench": b, "records": recs, "commit": "test"}))


def _check(d: Path, *extra):
    return subprocess.run([sys.executable, "-m", "adjudo.spec", "--results", str(d), *extra],
                          cwd=ROOT, capture_output=True, text=True)


def test_check_passes_clean_results(tmp_path):
    _write(tmp_path, _all_pass_results(S.load_spec()))
    p = _check(tmp_path)
    assert p.returncode == 0, p.stdout + p.stderr
    assert "FAIL" not in p.stdout.split("\n\n")[0].replace("PASS/FAIL", "")


def test_check_fails_on_planted_failure(tmp_path):
    """A planted failing result file must make `make check` fail."""
    res = _all_pass_results(S.load_spec())
    res["step"] = [dict(x) for x in res["step"]]
    for x in res["step"]:
        if x["row"] == "delay_1lsb" and x["corner"] == "ss":
            x["value"] = 3e-6           # 3 us > 1 us
    _write(tmp_path, res)
    p = _check(tmp_path)
    assert p.returncode == 1
    assert any("delay_1lsb" in ln and "FAIL" in ln for ln in p.stdout.splitlines())


def test_check_missing_is_not_a_pass(tmp_path):
    res = _all_pass_results(S.load_spec())
    res["power"] = [x for x in res["power"] if x["corner"] != "ff"]
    _write(tmp_path, res)
    p = _check(tmp_path)
    assert p.returncode == 1
    assert any("power_per_cell" in ln and "MISSING" in ln for ln in p.stdout.splitlines())


def test_check_rejects_malformed_spec(tmp_path):
    doc = yaml.safe_load((ROOT / "spec/spec.yaml").read_text())
    doc["rows"][0]["limit"] = "half a volt"
    bad = tmp_path / "bad.yaml"
    bad.write_text(yaml.safe_dump(doc))
    p = _check(tmp_path, "--spec", str(bad))
    assert p.returncode == 2 and "limit must be a finite number" in p.stderr
    assert "PASS" not in p.stdout


def test_check_rejects_malformed_results(tmp_path):
    (tmp_path / "step.json").write_text("{not json")
    p = _check(tmp_path)
    assert p.returncode == 2 and "step.json" in p.stderr
