"""Fresh results only (adjudo/results.py): a result whose inputs changed since its run, a bench whose
run failed and a bench killed in its run are never shown as PASS by `make check` (run here as it is), and the earlier
result file is kept (nothing is lost).

The bench is the Monte Carlo bench with two samples on the WTA (one short deck), run on a copy of
design/sizes.spice ($ADJUDO_SIZES) so that the test can change its input without touching design/; the
line held is its mc_correct_2lsb row (tt/27).
"""
import json
import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from adjudo import env, results
from adjudo import spec as S
from adjudo.benches import mc

env.require_tools("ngspice")

ROOT = Path(__file__).resolve().parent.parent
ARGS = ["--n", "2", "--blocks", "wta", "--no-plots"]


def _line(res_dir):
    """The mc_correct_2lsb line of the WTA at tt/27 as `make check` prints it (pre-layout table, results
    from `res_dir`), and the completed process."""
    p = subprocess.run(["make", "-s", "--no-print-directory", "check", f"RESULTS={res_dir}",
                        f"POST={res_dir}/no_post"], cwd=ROOT, capture_output=True, text=True)
    line = [ln for ln in p.stdout.split("== post-layout")[0].splitlines()
            if ln.startswith("mc_correct_2lsb") and " wta " in ln and "tt/27C" in ln]
    assert len(line) == 1, p.stdout + p.stderr
    return line[0], p


@pytest.fixture
def sized(tmp_path, monkeypatch):
    sizes = tmp_path / "sizes.spice"
    sizes.write_text((env.DESIGN / "sizes.spice").read_text())
    monkeypatch.setenv("ADJUDO_SIZES", str(sizes))
    res = tmp_path / "results"
    assert mc.main([*ARGS, "--results", str(res)]) == 0
    line, _ = _line(res)
    assert line.rstrip().endswith("PASS"), line
    doc = json.loads((res / "mc.json").read_text())
    assert doc["inputs"][str(sizes)] == results.sha1(sizes)
    assert "design/wta_cell.spice" in doc["inputs"] and "benches/mc.sp" in doc["inputs"]
    assert "design/bias.spice" in doc["inputs"]         # the bias block that feeds the array
    return sizes, res


def test_changed_input_is_stale(sized):
    sizes, res = sized
    sizes.write_text(sizes.read_text() + "* an edit after the run\n")
    line, p = _line(res)
    assert line.rstrip().endswith("STALE") and p.returncode != 0, line
    assert f"input {sizes} changed since the run" in p.stdout
    sizes.unlink()
    line, p = _line(res)
    assert line.rstrip().endswith("STALE") and f"input {sizes} is gone" in p.stdout


def test_failed_run_marks_the_old_result(sized):
    sizes, res = sized
    before = (res / "mc.json").read_text()
    sizes.write_text(sizes.read_text().replace(".param", ".param broken = {", 1))
    with pytest.raises(Exception):
        mc.main([*ARGS, "--results", str(res)])
    assert (res / "mc.failed").is_file() and not (res / "mc.running").exists()
    assert (res / "mc.json").read_text() == before          # the earlier result is kept
    line, p = _line(res)
    assert line.rstrip().endswith("STALE") and "the last run of mc failed" in p.stdout, line


def test_killed_run_marks_the_old_result(sized):
    """SIGKILL the bench (and its ngspice) while it runs: nothing can clean up, the marker stays."""
    sizes, res = sized
    before = (res / "mc.json").read_text()
    proc = subprocess.Popen([sys.executable, "-m", "adjudo.benches.mc", *ARGS, "--results", str(res)],
                            cwd=ROOT, start_new_session=True, stdout=subprocess.DEVNULL,
                            stderr=subprocess.DEVNULL, env=dict(os.environ))
    marker = res / "mc.running"
    for _ in range(20000):           # a count of polls, not a time limit
        if marker.exists() or proc.poll() is not None:
            break
        time.sleep(0.005)
    assert marker.exists(), "the bench never marked its run"
    os.killpg(proc.pid, signal.SIGKILL)
    proc.wait()
    assert marker.exists() and (res / "mc.json").read_text() == before
    line, p = _line(res)
    assert line.rstrip().endswith("STALE") and "killed or is still running" in p.stdout, line
    # the next good run clears the mark
    assert mc.main([*ARGS, "--results", str(res)]) == 0
    assert not marker.exists()
    assert _line(res)[0].rstrip().endswith("PASS")


def test_check_and_spec_agree_on_stale(sized):
    """The checker used in-process (as the tests use it) sees the same STALE as the command line."""
    sizes, res = sized
    sizes.write_text(sizes.read_text() + "*\n")
    r, why = S.load_results(res)
    lines = [ln for ln in S.check(S.load_spec(), r, "short", benches=["mc"], stale=why)
             if ln.row == "mc_correct_2lsb" and ln.block == "wta" and ln.corner == "tt/27C"]
    assert [ln.status for ln in lines] == ["STALE"]


def test_report_rewritten_only_when_its_figures_change(tmp_path):
    """A generated report whose only difference is the commit it names is left as it is (a clean
    clone stays clean after `make`); any other difference rewrites it."""
    f = tmp_path / "r.md"
    f.write_text("From design sizes of commit 609b4aeb945e+dirty: 1.96 mV; results of commit(s) abc1234, 1234567\n")
    assert not env.write_report(f, "From design sizes of commit 2a5f5dc50509: 1.96 mV; results of commit(s) 89abcde\n")
    assert "609b4aeb945e+dirty" in f.read_text()
    assert env.write_report(f, "From design sizes of commit 2a5f5dc50509: 1.97 mV; results of commit(s) 89abcde\n")
    assert "1.97 mV" in f.read_text()
