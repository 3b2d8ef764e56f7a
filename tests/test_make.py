"""The main job's front door (issue 24): every target `make` and the README name exists (`make -n`), the
Makefile's bench lists agree with what the checker tells a user to re-run, a MISSING line names the result
file and the command that writes it, and the short-form plots do not touch the committed reports/."""
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from adjudo import env, spec
from adjudo.benches import common as C

ROOT = Path(__file__).resolve().parent.parent
MAKEFILE = (ROOT / "Makefile").read_text()


def _dry(target=None, makefile=None, cwd=ROOT):
    cmd = ["make", "-n", "--no-print-directory"] + (["-f", str(makefile)] if makefile else []) + ([target] if target else [])
    return subprocess.run(cmd, cwd=cwd, capture_output=True, text=True)


def _all_prereqs(text):
    m = re.search(r"^all:\s*([^#\n]*)", text, re.M)
    return m.group(1).split()


def test_make_names_only_targets_that_exist():
    """`make -n` of the main job runs to its end: every target `all` names (and each one's own prerequisites)
    has a rule."""
    p = _dry()
    assert p.returncode == 0, p.stdout[-2000:] + p.stderr
    pre = _all_prereqs(MAKEFILE)
    assert {"lut", "size", "hand", "mismatch", "arrays", "bias", "signoff", "post", "verdict"} <= set(pre), pre
    for t in pre:
        assert re.search(rf"^{re.escape(t)}:", MAKEFILE, re.M), t


def test_every_make_target_the_readme_names_exists():
    readme = (ROOT / "README.md").read_text()
    named = sorted(set(re.findall(r"`make ([a-z0-9-]+)", readme)))
    assert len(named) > 10, named
    bad = {t: _dry(t).stderr.strip() for t in named if _dry(t).returncode != 0}
    assert not bad, bad


def test_a_main_job_naming_a_missing_target_fails_make_n(tmp_path):
    """The gate's own failing case: a copy of the Makefile whose `all` names a target without a rule."""
    f = tmp_path / "Makefile"
    f.write_text(re.sub(r"^(all:\s*)", r"\1no-such-step ", MAKEFILE, count=1, flags=re.M))
    p = _dry(makefile=f)
    assert p.returncode != 0 and "no-such-step" in p.stderr


def _make_list(name):
    m = re.search(rf"^{name}\s*:=\s*(.*)$", MAKEFILE, re.M)
    return tuple(m.group(1).split())


def test_the_checker_names_the_make_target_of_every_bench():
    """spec.MAKE_TARGETS (what a MISSING line tells the user to run) is the Makefile's ARRAY_BENCHES and
    BIAS_BENCHES, and every bench that measures a row is in one of them."""
    assert spec.MAKE_TARGETS["arrays"] == _make_list("ARRAY_BENCHES")
    assert spec.MAKE_TARGETS["bias"] == _make_list("BIAS_BENCHES")
    every = {b for bs in spec.MAKE_TARGETS.values() for b in bs}
    assert spec.benches_of(spec.load_spec()) <= every


def test_a_missing_result_names_its_file_and_the_bench_to_rerun(tmp_path):
    """Delete one result file: the table's MISSING lines come with the file and the command that writes it."""
    empty = tmp_path / "results"
    empty.mkdir()
    p = subprocess.run([sys.executable, "-m", "adjudo.spec", "--results", str(empty)], cwd=ROOT, capture_output=True, text=True)
    assert p.returncode == 1
    assert f"MISSING: no {empty}/step.json: written by `python -m adjudo.benches.step --form short` (make arrays)" in p.stdout
    assert f"MISSING: no {empty}/core_decide.json: written by `python -m adjudo.benches.core_decide --form short` (make bias)" in p.stdout
    assert spec.rerun_hint("ties", "post") .startswith("`make post`")
    assert spec.rerun_hint("trim", form="full").endswith("(make bias-full)")


def test_short_form_plots_go_to_build_full_form_to_reports():
    """`make`'s short form draws into build/plots and leaves the committed PNGs alone; the full form (the runs
    the reports' figures come from) draws into reports/; a fault or another results folder draws nothing."""
    a = C.arg_parser("x").parse_args([])
    assert C.reports_dir(a) == env.BUILD / "plots"
    assert C.reports_dir(C.arg_parser("x").parse_args(["--form", "full"])) == env.REPORTS
    assert C.reports_dir(C.arg_parser("x").parse_args(["--form", "full", "--results", "/tmp/x"])) is None
    assert C.reports_dir(C.arg_parser("x").parse_args(["--reports", "/tmp/p"])) == Path("/tmp/p")
    assert C.reports_dir(C.arg_parser("x").parse_args(["--form", "full", "--no-plots"])) is None


def test_the_signoff_report_expects_the_cells_make_pex_extracts():
    """adjudo.signoff.PEX_CELLS (the cells whose PEX records the sign-off table expects) is the Makefile's
    PEX_CELLS, and `make signoff` ends by writing the table."""
    from adjudo import signoff
    assert tuple(signoff.PEX_CELLS) == _make_list("PEX_CELLS")
    assert re.search(r"^signoff:.*\n\t\$\(PY\) -m adjudo\.signoff report$", MAKEFILE, re.M)
    assert re.search(r"^\t\$\(PY\) -m adjudo\.postreport ", MAKEFILE, re.M)      # make post: the pre/post table
