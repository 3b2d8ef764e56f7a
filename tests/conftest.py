import json
import os
import shutil
from pathlib import Path

os.environ.setdefault("PDK_ROOT", "/opt/pdk")
os.environ.setdefault("PDK", "sky130A")

ROOT = Path(__file__).resolve().parent.parent
LINES = Path(os.environ.get("ADJUDO_TEST_LINES") or ROOT / "build" / "test-lines")


def pytest_configure(config):
    """The controller (not an xdist worker) starts the session with an empty folder of recorded
    specification lines; `make test` judges the list of unmet figures against it at the end
    (python -m adjudo.unmet)."""
    if not hasattr(config, "workerinput"):
        shutil.rmtree(LINES, ignore_errors=True)
        LINES.mkdir(parents=True, exist_ok=True)


def known_failures(stage: str = "pre") -> set:
    """(row, block, corner) triples listed in tests/cases/known_failures.yaml for `stage` ('pre': the
    design/ netlists, the default; 'post': the extracted netlists), each owned by an open issue."""
    from adjudo import unmet
    return unmet.keys(unmet.load(), stage)


def record_lines(lines, stage: str, tag: str) -> None:
    """Keep the specification lines a test measured (not a planted fault's) for the list of unmet
    figures printed at the end of `make test`."""
    from adjudo import unmet
    LINES.mkdir(parents=True, exist_ok=True)
    f = LINES / f"{tag}-{stage}-{os.getpid()}.json"
    f.write_text(json.dumps(unmet.as_dicts(list(lines), stage)))


def hold_lines(lines, stage: str, tag: str) -> None:
    """Record the lines (record_lines) and hold them against the list: every line PASSes except those
    listed for `stage` in tests/cases/known_failures.yaml (a FAIL, or a THIN: inside the limit, past the
    design target), no listed one PASSes (the list only shrinks by fixing: take it off), and each listed
    line is what its entry says it holds (FAIL, or `status: THIN`)."""
    lines = list(lines)
    record_lines(lines, stage, tag)
    known = known_failures(stage)
    bad = [(ln.row, ln.block, ln.corner, ln.measured, ln.status) for ln in lines
           if ln.status != "PASS" and (ln.row, ln.block, ln.corner) not in known]
    assert lines and not bad, f"{stage}-layout rows failing, not listed with stage: {stage} in known_failures.yaml: {bad}"
    from adjudo import spec, unmet
    entries = unmet.load()
    short = unmet.keys(entries, stage, form="short")     # a `form: full` entry may pass the short cases
    fixed = [(ln.row, ln.block, ln.corner) for ln in lines
             if ln.status == "PASS" and (ln.row, ln.block, ln.corner) in short]
    assert not fixed, f"listed with stage: {stage} in known_failures.yaml but PASS now (take them off the list): {fixed}"
    _, errors = unmet.judge(entries, unmet.as_dicts(lines, stage), spec.load_spec(), "short")
    assert not errors, "the list of unmet figures disagrees with these lines:\n  " + "\n  ".join(errors)


# The longest modules first (issue 24): `make test` runs pytest-xdist with --dist loadfile, which hands whole
# modules to the workers in collection order; starting the long ones first leaves the short ones to fill in
# at the end instead of one long module running alone on one worker. Measured wall times on 2 cores (clean
# clone, commit 43464d1): test_core ~1600 s, test_arrays ~1500 s, test_post ~450 s, test_bias ~300 s; the
# rest follow in file order.
FIRST = ("test_core.py", "test_arrays.py", "test_post.py", "test_bias.py", "test_pareto.py", "test_window.py",
         "test_core_layout.py", "test_pex.py")


def pytest_collection_modifyitems(session, config, items):
    rank = {name: i for i, name in enumerate(FIRST)}
    items.sort(key=lambda it: rank.get(Path(str(it.fspath)).name, len(FIRST)))    # stable: file order otherwise
