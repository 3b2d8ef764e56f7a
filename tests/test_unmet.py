"""The one list of unmet figures (tests/cases/known_failures.yaml, adjudo/unmet.py): it loads against
the specification, a FAIL not on it is an error, a listed figure that PASSes is an error, a listed
figure the run did not measure is printed with the figure recorded in the list."""
import json
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from adjudo import spec, unmet

ROOT = Path(__file__).resolve().parent.parent
SPEC = spec.load_spec()
ENTRY = dict(row="delay_1lsb", block="lta", corner="ff/125C", stage="post", measured=1.35e-6, issue=5,
             source="test")


def _m(status, value, **k):
    return dict(dict(row="delay_1lsb", block="lta", corner="ff/125C", stage="post"), status=status,
                measured=value, **k)


def test_the_list_loads_and_every_entry_fails_its_limit_or_target():
    """A FAIL entry (the default) misses the limit; a `status: THIN` entry meets the limit, misses the target."""
    entries = unmet.figures(unmet.load())
    for k in entries:
        r = next(x for x in SPEC["rows"] if x["id"] == k["row"])
        past_limit = (k["measured"] > r["limit"]) if r["kind"] == "max" else (k["measured"] < r["limit"])
        if k.get("status", "FAIL") == "FAIL":
            assert past_limit, k
        else:
            t = r["target"]
            assert k["status"] == "THIN" and not past_limit, k
            assert (k["measured"] > t) if r["kind"] == "max" else (k["measured"] < t), k


# a THIN entry: the core's power between the target (42.5 uW) and the limit (50 uW)
THIN = dict(row="power_per_cell", block="core", corner="tt/27C", stage="pre", measured=45e-6, issue=14,
            source="test", status="THIN")


def _t(status, value):
    return dict(row="power_per_cell", block="core", corner="tt/27C", stage="pre", status=status, measured=value)


def test_unlisted_thin_is_an_error():
    rows, errors = unmet.judge([], [_t("THIN", 44e-6)], SPEC)
    assert len(errors) == 1 and "power_per_cell core tt/27C pre: THIN" in errors[0] and "not on the list" in errors[0]


def test_listed_thin_is_held_as_thin():
    rows, errors = unmet.judge([THIN], [_t("THIN", 44e-6)], SPEC)
    assert not errors and rows[0]["value"] == 44e-6 and rows[0]["status"] == "THIN" and rows[0]["where"] == "this run"
    text = unmet.table(rows)
    assert "THIN" in text and "42.5 uW" in text and "44 uW" in text


@pytest.mark.parametrize("entry,line,what", [
    (THIN, ("PASS", 40e-6), "take it off the list"),
    (THIN, ("FAIL", 55e-6), "listed THIN (issue 14) but FAIL in this run (5.5e-05): worse than listed"),
    (dict(THIN, status="FAIL", measured=60e-6), ("THIN", 45e-6), "re-list it with status: THIN"),
])
def test_a_listed_line_that_is_not_what_its_entry_holds_is_an_error(entry, line, what):
    rows, errors = unmet.judge([dict(entry)], [_t(*line)], SPEC)
    assert len(errors) == 1 and what in errors[0], errors


def test_a_full_form_thin_entry_may_pass_the_short_cases():
    rows, errors = unmet.judge([dict(THIN, form="full")], [_t("PASS", 40e-6)], SPEC, "short")
    assert not errors and rows[0]["value"] == 45e-6 and "full form" in rows[0]["where"]
    rows, errors = unmet.judge([dict(THIN, form="full")], [_t("FAIL", 51e-6)], SPEC, "short")
    assert len(errors) == 1 and "worse than listed" in errors[0]


def test_listed_and_failing_is_printed_with_this_run():
    rows, errors = unmet.judge([ENTRY], [_m("FAIL", 1.4e-6)], SPEC)
    assert not errors and rows[0]["value"] == 1.4e-6 and rows[0]["where"] == "this run"


def test_listed_but_passing_is_an_error():
    rows, errors = unmet.judge([ENTRY], [_m("PASS", 0.99e-6)], SPEC)
    assert len(errors) == 1 and "PASSES" in errors[0] and "take it off" in errors[0]


def test_unlisted_failure_is_an_error():
    m = dict(_m("FAIL", 1.01e-6), block="wta")
    rows, errors = unmet.judge([ENTRY], [m], SPEC)
    assert len(errors) == 1 and "delay_1lsb wta ff/125C post" in errors[0] and "not on the list" in errors[0]
    # the same figure at the other stage is another entry: not covered by a post-layout listing
    m = dict(_m("FAIL", 1.01e-6), stage="pre")
    assert unmet.judge([ENTRY], [m], SPEC)[1]


def test_listed_not_measured_is_printed_from_the_list():
    rows, errors = unmet.judge([ENTRY], [], SPEC)
    assert not errors and rows[0]["value"] == 1.35e-6 and rows[0]["where"] == "listed: test"
    text = unmet.table(rows)
    assert "delay_1lsb" in text and "1.35 us" in text and "1 us" in text and "5" in text


def test_full_form_entry_may_pass_the_short_cases_but_not_the_full_ones():
    """An entry listed with `form: full` fails only with the full form's cases: a short run that PASSes
    its line prints it from the list; a full run that PASSes it is an error; a short run that FAILs it is
    printed with this run."""
    e = dict(ENTRY, form="full")
    rows, errors = unmet.judge([e], [_m("PASS", 0.9e-6)], SPEC, "short")
    assert not errors and rows[0]["value"] == 1.35e-6 and "full form" in rows[0]["where"]
    rows, errors = unmet.judge([e], [_m("PASS", 0.9e-6)], SPEC, "full")
    assert len(errors) == 1 and "take it off" in errors[0]
    rows, errors = unmet.judge([e], [_m("FAIL", 1.2e-6)], SPEC, "short")
    assert not errors and rows[0]["value"] == 1.2e-6
    assert unmet.keys([e], "post", form="short") == set() and unmet.keys([e], "post") == {("delay_1lsb", "lta", "ff/125C")}


def test_short_form_entry_may_pass_the_full_cases_but_not_the_short_ones():
    """An entry listed with an explicit `form: short` (a figure only the short form's smaller sample shows)
    is the converse: a full run that PASSes it prints it from the list; a short run that PASSes it is an
    error; a full run that FAILs it worse than listed is still an error."""
    e = dict(ENTRY, form="short")
    rows, errors = unmet.judge([e], [_m("PASS", 0.9e-6)], SPEC, "full")
    assert not errors and rows[0]["value"] == 1.35e-6 and "short form" in rows[0]["where"]
    rows, errors = unmet.judge([e], [_m("PASS", 0.9e-6)], SPEC, "short")
    assert len(errors) == 1 and "take it off" in errors[0]
    rows, errors = unmet.judge([e], [_m("FAIL", 1.2e-6)], SPEC, "full")
    assert not errors and rows[0]["value"] == 1.2e-6
    t = dict(THIN, form="short")
    rows, errors = unmet.judge([t], [_t("FAIL", 51e-6)], SPEC, "full")
    assert len(errors) == 1 and "worse than listed" in errors[0]
    assert unmet.keys([e], "post", form="short") == {("delay_1lsb", "lta", "ff/125C")}
    assert unmet.keys([e], "post", form="full") == set()


@pytest.mark.parametrize("change,what", [
    ({"form": "medium"}, "is not a form of the specification"),
    ({"row": "speed"}, "no row 'speed'"),
    ({"block": "core_x"}, "has no block 'core_x'"),
    ({"corner": "ff/125"}, "corner must read like"),
    ({"stage": "layout"}, "stage must be one of"),
    ({"issue": "five"}, "issue must be an issue number"),
    ({"measured": 0.9e-6}, "meets the limit"),
    ({"measured": None}, "measured must be a number"),
    ({"status": "MAYBE"}, "status must be one of"),
    ({"status": "THIN", "stage": "pre", "row": "lsb_correct", "measured": 0.9}, "row lsb_correct has no target"),
    ({"status": "THIN"}, "status THIN at stage post: targets hold pre-layout only"),
    ({"status": "THIN", "stage": "pre"}, "status THIN needs a figure inside the limit"),
])
def test_malformed_entry_is_a_clear_error(tmp_path, change, what):
    f = tmp_path / "known.yaml"
    f.write_text(yaml.safe_dump([dict(ENTRY, **change)]))
    with pytest.raises(spec.SpecError, match=what):
        unmet.load(f)


@pytest.mark.parametrize("change,what", [
    ({"measured": 45e-6, "status": "FAIL"}, "meets the limit .* says status: THIN"),
    ({"measured": 40e-6}, "status THIN needs a figure .* is PASS"),
])
def test_thin_entries_are_checked_against_limit_and_target(tmp_path, change, what):
    f = tmp_path / "known.yaml"
    f.write_text(yaml.safe_dump([dict(THIN, **change)]))
    with pytest.raises(spec.SpecError, match=what):
        unmet.load(f)


def test_entry_listed_twice_is_an_error(tmp_path):
    f = tmp_path / "known.yaml"
    f.write_text(yaml.safe_dump([ENTRY, ENTRY]))
    with pytest.raises(spec.SpecError, match="listed twice"):
        unmet.load(f)


def test_command_line_prints_the_list_and_its_length(tmp_path):
    """A recorded FAIL of a listed delay entry is printed with this run's figure; an unlisted one fails."""
    d = tmp_path / "lines"
    d.mkdir()
    k = next(e for e in unmet.figures(unmet.load()) if e["row"] == "delay_1lsb" and e.get("status", "FAIL") == "FAIL")   # a listed FAIL
    line = dict(row=k["row"], block=k["block"], corner=k["corner"], stage=k["stage"], status="FAIL",
                measured=7.5e-6)
    (d / "a.json").write_text(json.dumps([line]))
    p = subprocess.run([sys.executable, "-m", "adjudo.unmet", "--lines", str(d)], cwd=ROOT,
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    n, nb = len(unmet.figures(unmet.load())), len(unmet.load()) - len(unmet.figures(unmet.load()))
    assert nb > 0 and f"{n + nb} entries on the list ({n} unmet figure(s), {nb} not built)" in p.stdout and "7.5 us" in p.stdout
    assert p.stdout.count("== The list of unmet figures") == 1 and "NOT BUILT" in p.stdout
    (d / "b.json").write_text(json.dumps([dict(line, block="lta", corner="tt/27C")]))
    p = subprocess.run([sys.executable, "-m", "adjudo.unmet", "--lines", str(d)], cwd=ROOT,
                       capture_output=True, text=True)
    assert p.returncode == 1 and "not on the list" in p.stdout


# ------------------------------------------------------------------ items of the brief not built yet
NB = dict(item="tile top", status="NOT BUILT", artefact="design/adjudo_tile.spice", target="make tile", issue=18)


def test_every_brief_item_not_built_is_listed():
    """The list holds the brief's items that do not exist yet (issue 24), each naming its artefact, target and
    issue (or null), and none of their artefacts exists in the tree."""
    built = [k for k in unmet.load() if unmet.not_built(k)]
    arts = {k["artefact"] for k in built}
    for a in ("design/probe_mux.spice", "design/adjudo_tile.spice", "docs/measurement-plan.md", "views/adjudo_core.sym",
              "views/adjudo_core.lef", "views/adjudo_core.va", "docs/datasheet.md", "reports/trim-codes.md",
              "design/wta16.spice", "design/td_detect.spice", "design/trim_bank2.spice", "spec/pads.yaml"):
        assert a in arts, a
    rows, errors = unmet.judge_built(built)
    assert not errors and len(rows) == len(built)


def test_a_built_item_still_listed_is_an_error(tmp_path):
    """The artefact exists while its entry stands: an error naming it (take it off); the same entry with the
    artefact absent is printed as NOT BUILT without error."""
    rows, errors = unmet.judge_built([NB], root=tmp_path)
    assert not errors and rows[0]["artefact"] == NB["artefact"]
    (tmp_path / "design").mkdir()
    (tmp_path / "design" / "adjudo_tile.spice").write_text("* built\n")
    rows, errors = unmet.judge_built([NB, dict(NB, item="pads", artefact="spec/pads.yaml")], root=tmp_path)
    assert len(errors) == 1 and "design/adjudo_tile.spice exists" in errors[0] and "take it off" in errors[0]
    assert "NOT BUILT" in unmet.table_built(rows) and "none filed" in unmet.table_built([dict(NB, issue=None)])


@pytest.mark.parametrize("change,what", [
    ({"artefact": ""}, "names no artefact"),
    ({"artefact": None}, "names no artefact"),
    ({"artefact": "/abs/x.spice"}, "must be a path inside the repository"),
    ({"artefact": "../x.spice"}, "must be a path inside the repository"),
    ({"target": "tile"}, "must read `make <target>`"),
    ({"issue": "18"}, "issue must be an issue number or null"),
    ({"measured": 1.0}, "holds no \\['measured'\\]"),
])
def test_malformed_not_built_entry_is_a_clear_error(tmp_path, change, what):
    f = tmp_path / "known.yaml"
    f.write_text(yaml.safe_dump([dict(NB, **change)]))
    with pytest.raises(spec.SpecError, match=what):
        unmet.load(f)


def test_not_built_entry_without_artefact_key_is_an_error(tmp_path):
    f = tmp_path / "known.yaml"
    f.write_text(yaml.safe_dump([{k: v for k, v in NB.items() if k != "artefact"}]))
    with pytest.raises(spec.SpecError, match="missing \\['artefact'\\]"):
        unmet.load(f)
    f.write_text(yaml.safe_dump([NB, NB]))
    with pytest.raises(spec.SpecError, match="listed twice"):
        unmet.load(f)


def test_command_line_fails_on_a_built_item(tmp_path, monkeypatch):
    """`python -m adjudo.unmet` exits 1 when a NOT BUILT entry's artefact exists (here: a list naming a file that
    is in the tree), and counts both kinds in the list's length."""
    f = tmp_path / "known.yaml"
    f.write_text(yaml.safe_dump([dict(NB, artefact="README.md")]))
    d = tmp_path / "lines"
    d.mkdir()
    p = subprocess.run([sys.executable, "-m", "adjudo.unmet", "--lines", str(d), "--known", str(f)], cwd=ROOT,
                       capture_output=True, text=True)
    assert p.returncode == 1 and "README.md exists" in p.stdout, p.stdout + p.stderr
    assert "1 entries on the list (0 unmet figure(s), 1 not built)" in p.stdout


def test_a_listed_figure_whose_result_is_missing_says_so():
    """A listed line the run holds as MISSING (its result file deleted) is printed with the recorded figure and
    says the run's own result is missing."""
    rows, errors = unmet.judge([ENTRY], [_m("MISSING", None)], SPEC)
    assert not errors and rows[0]["value"] == ENTRY["measured"]
    assert rows[0]["where"].startswith("this run: MISSING (no figure") and "listed: test" in rows[0]["where"]
