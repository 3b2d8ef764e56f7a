"""The sign-off table of reports/signoff.md (`python -m adjudo.signoff report`), from hand-written result
records in a temporary folder: no tool runs.

Each test builds build/layout/<cell>/ in tmp_path for every cell of signoff_cells(): a GDS drawn here
with gdstk (one rectangle of a known size in the top cell <cell>) and the records the steps write
(signoff_<step>.json: cell, step, name, ok, detail, commit, gds_sha256), all passing; then breaks one
thing. The recording side (main() writing, replacing and removing records) runs with fake steps.
"""
import hashlib
import json
from decimal import ROUND_HALF_UP, Decimal
from pathlib import Path

import gdstk
import pytest

from adjudo import signoff

CELLS = signoff.signoff_cells()
COMMIT = "0123456789ab"
BEGIN, END = signoff.BEGIN, signoff.END

PASS_DETAIL = {
    "layout": {"gds": "x.gds"},
    "rules": {"missing_guard_ring": []},
    "drc_magic": {"errors": 0, "rules": []},
    "drc_klayout": {"errors": 0, "rules": {}},
    "lvs": {"match": True, "property_errors": False, "pins_matched": True, "bad": {}, "mos_tolerance": 1e-6,
            "report": "x.lvs.txt", "devices": {"layout": 19, "layout_extracted": 62, "reference": 19}},
    "pex_rc": {"mode": "rc", "R": 7334, "C": 4355, "devices": 525, "wrapped": False, "ports": 19},
    "pex_c": {"mode": "c", "R": 0, "C": 823, "devices": 525, "wrapped": False, "ports": 19},
}


def size_of(i: int) -> tuple[float, float]:
    """The drawn size (um) of the i-th cell: distinct per cell, on the 5 nm grid, some on a half of
    the table's 0.1 um (x.x5: rounded up, whatever the float the GDS gives back)."""
    return 100.0 + 10.25 * i, 50.0 + 3.55 * i


def half_up(v: float, q: str) -> Decimal:
    return Decimal(f"{v:.6f}").quantize(Decimal(q), ROUND_HALF_UP)


def write_gds(d: Path, cell: str, w: float, h: float) -> Path:
    lib = gdstk.Library(unit=1e-6, precision=5e-9)
    c = lib.new_cell(cell)
    c.add(gdstk.rectangle((0, 0), (w, h), layer=68, datatype=20))
    d.mkdir(parents=True, exist_ok=True)
    g = d / f"{cell}.gds"
    lib.write_gds(str(g))
    return g


def sha(f: Path) -> str:
    return hashlib.sha256(Path(f).read_bytes()).hexdigest()


def write_rec(layout: Path, cell: str, key: str, ok=True, detail=None, **extra) -> Path:
    f = layout / cell / f"signoff_{key}.json"
    rec = {"cell": cell, "step": key, "name": "pex" if key.startswith("pex_") else key, "ok": ok,
           "detail": PASS_DETAIL[key] if detail is None else detail, "commit": COMMIT,
           "gds_sha256": sha(layout / cell / f"{cell}.gds"), **extra}
    f.write_text(json.dumps(rec, indent=1))
    return f


@pytest.fixture
def tree(tmp_path):
    """tmp_path/layout: every cell's GDS and passing records; tmp_path/signoff.md: text around the markers."""
    layout = tmp_path / "layout"
    for i, cell in enumerate(CELLS):
        write_gds(layout / cell, cell, *size_of(i))
        for key in signoff.RECORD_STEPS:
            if not key.startswith("pex_") or cell in signoff.PEX_CELLS:
                write_rec(layout, cell, key)
    rep = tmp_path / "signoff.md"
    rep.write_text(f"# Sign-off\n\nbefore the table\n\n{BEGIN}\nOLD TABLE 1039 x 594\n{END}\n\nafter the table\n")
    return layout, rep


def run(layout: Path, rep: Path) -> int:
    return signoff.main(["report", "--layout", str(layout), "--report", str(rep)])


def row(rep: Path, cell: str) -> list[str]:
    """The cells of `cell`'s table row (block first)."""
    ln = next(ln for ln in rep.read_text().splitlines() if ln.startswith(f"| {cell} |"))
    return [c.strip() for c in ln.strip().strip("|").split(" | ")]


def test_all_pass_gives_sizes_counts_and_exit_0(tree, capsys):
    layout, rep = tree
    assert run(layout, rep) == 0, capsys.readouterr().err
    text = rep.read_text()
    sec = text[text.index(BEGIN):text.index(END)]
    assert sec.splitlines()[1] == f"Sign-off results of commit(s) {COMMIT}"
    assert "Not passed" not in sec and "not run" not in sec.split("|---|")[1]
    for i, cell in enumerate(CELLS):
        w, h = size_of(i)
        r = row(rep, cell)
        assert r[1] == f"{half_up(w, '0.1')} x {half_up(h, '0.1')}", r
        assert r[2] == f"{int(half_up(w * h, '1')):,}".replace(",", " "), r
        assert r[3:6] == ["0", "0", "closed ring"], r
        assert r[6] == "match uniquely, pins matched, no property errors" and r[7] == "19 / 62", r
        if cell in signoff.PEX_CELLS:
            assert r[8:] == ["7 334 / 4 355", "823"], r
        else:
            assert r[8:] == ["-", "-"], r


def test_missing_step_is_not_run_and_exit_1(tree, capsys):
    """(a) no record of wta8's KLayout DRC, and a cell with no record at all: "not run", exit 1 naming them."""
    layout, rep = tree
    (layout / "wta8" / "signoff_drc_klayout.json").unlink()
    for f in (layout / "dlatch").glob("signoff_*.json"):
        f.unlink()
    assert run(layout, rep) == 1
    err = capsys.readouterr().err
    assert "wta8 drc_klayout: not run" in err and "wta8/signoff_drc_klayout.json" in err, err
    assert "dlatch layout: not run" in err and "dlatch lvs: not run" in err, err
    r = row(rep, "wta8")
    assert r[4] == "not run" and r[3] == "0", r
    assert row(rep, "dlatch")[1:7] == ["not run"] * 6 and row(rep, "dlatch")[7] == "-"   # no LVS: no count
    assert "- wta8 drc_klayout: not run" in rep.read_text()


def test_missing_pex_of_a_pex_cell_is_not_run(tree, capsys):
    layout, rep = tree
    (layout / "adjudo_core" / "signoff_pex_c.json").unlink()
    assert run(layout, rep) == 1
    assert "adjudo_core pex_c: not run" in capsys.readouterr().err
    assert row(rep, "adjudo_core")[8:] == ["7 334 / 4 355", "not run"]


@pytest.mark.parametrize("content, why", [
    ("{", "not JSON"),
    ('{"cell": "bias", "step": "lvs", "name": "lvs", "ok": "yes", "detail": {}, "commit": "x", "gds_sha256": null}',
     "ok is not true/false"),
    ("[]", "not an object"),
])
def test_malformed_record_is_exit_2_naming_the_file(tree, capsys, content, why):
    """(b) a malformed record: exit 2, the file named, the report left as it was."""
    layout, rep = tree
    f = layout / "bias" / "signoff_lvs.json"
    f.write_text(content)
    before = rep.read_bytes()
    assert run(layout, rep) == 2
    err = capsys.readouterr().err
    assert str(f) in err and why in err, err
    assert rep.read_bytes() == before


def test_record_of_another_cell_or_count_not_a_count_is_malformed(tree, capsys):
    layout, rep = tree
    write_rec(layout, "wta8", "drc_magic", detail={"errors": -1, "rules": []}, ok=False)
    assert run(layout, rep) == 2
    assert "wta8/signoff_drc_magic.json" in capsys.readouterr().err
    write_rec(layout, "wta8", "drc_magic")
    f = layout / "lta8" / "signoff_rules.json"
    f.write_text((layout / "wta8" / "signoff_rules.json").read_text())     # a copy of wta8's
    assert run(layout, rep) == 2
    assert str(f) in capsys.readouterr().err


def test_failed_step_shows_the_failure_and_count(tree, capsys):
    """(c) Magic DRC with 3 errors, KLayout with 2, LVS without a match: FAIL with the counts, exit 1."""
    layout, rep = tree
    write_rec(layout, "restore_w", "drc_magic", ok=False,
              detail={"errors": 3, "rules": ["Metal2 spacing < 0.14um (met2.2)"]})
    write_rec(layout, "restore_w", "drc_klayout", ok=False, detail={"errors": 2, "rules": {"m2.2": 2}})
    write_rec(layout, "lta_cell", "lvs", ok=False,
              detail={**PASS_DETAIL["lvs"], "match": False, "bad": {"badnets": 2}})
    assert run(layout, rep) == 1
    err = capsys.readouterr().err
    assert "restore_w drc_magic: FAIL: 3" in err and "restore_w drc_klayout: FAIL: 2" in err, err
    r = row(rep, "restore_w")
    assert r[3] == "**FAIL** 3 (Metal2 spacing < 0.14um (met2.2))" and r[4] == "**FAIL** 2 (m2.2 x2)", r
    assert row(rep, "lta_cell")[6] == "**FAIL** no match, pins matched, no property errors, netgen badnets 2"


def test_tool_failure_record_shows_tool_failed(tree, capsys):
    layout, rep = tree
    write_rec(layout, "bias", "lvs", ok=False, detail={}, error="TOOL FAILED: netgen: no report (log x)")
    assert run(layout, rep) == 1
    assert "bias lvs: TOOL FAILED: netgen: no report" in capsys.readouterr().err
    assert row(rep, "bias")[6] == "**TOOL FAILED**" and row(rep, "bias")[7] == "-"


def test_changed_gds_makes_the_records_stale(tree, capsys):
    """A record judged another GDS than the present one is "stale", never its old PASS."""
    layout, rep = tree
    write_gds(layout / "wta_cell", "wta_cell", 90.0, 40.0)
    assert run(layout, rep) == 1
    assert "wta_cell drc_magic: stale" in capsys.readouterr().err
    assert row(rep, "wta_cell")[1:7] == ["stale"] * 6


def test_only_the_section_between_the_markers_is_replaced(tree):
    """(d) the text before and after the markers is kept byte for byte; the old section is gone."""
    layout, rep = tree
    before = rep.read_text()
    head, tail = before[:before.index(BEGIN)], before[before.index(END):]
    assert run(layout, rep) == 0
    after = rep.read_text()
    assert after.startswith(head + BEGIN + "\nSign-off results of commit(s) ") and after.endswith(tail)
    assert "OLD TABLE" not in after and after.count(BEGIN) == after.count(END) == 1


def test_report_without_markers_gets_the_section_appended_and_half_markers_are_an_error(tree, capsys):
    layout, rep = tree
    rep.write_text("# Sign-off\n\nprose\n")
    assert run(layout, rep) == 0
    text = rep.read_text()
    assert text.startswith("# Sign-off\n\nprose\n\n") and text.rstrip().endswith(END)
    rep.write_text(f"# Sign-off\n{BEGIN}\nno end marker\n")
    assert run(layout, rep) == 2
    assert "markers" in capsys.readouterr().err


def test_twice_gives_the_same_bytes(tree):
    """(e) the same records give the same bytes (nothing timed or random in the section)."""
    layout, rep = tree
    assert run(layout, rep) == 0
    first = rep.read_bytes()
    assert run(layout, rep) == 0
    assert rep.read_bytes() == first
    assert b" s |" not in first and b"seconds" not in first


# ---- the recording side: main() with fake steps (no tool runs)

@pytest.fixture
def fake_root(tmp_path, monkeypatch):
    """signoff.ROOT in tmp_path (records under tmp_path/build/layout) and the GDS of wta8 there."""
    monkeypatch.setattr(signoff, "ROOT", tmp_path)
    write_gds(tmp_path / "build" / "layout" / "wta8", "wta8", 10.0, 5.0)
    return tmp_path / "build" / "layout"


def _fake(name, ok=True, detail=None):
    def step(cell, fault, out, *mode):
        return signoff.Result(name, ok, detail if detail is not None else {"errors": 0, "rules": []}, 12.5)
    return step


def test_main_records_each_step_without_seconds(fake_root, monkeypatch):
    monkeypatch.setitem(signoff.STEPS, "drc_magic", _fake("drc_magic"))
    monkeypatch.setitem(signoff.STEPS, "drc_klayout", _fake("drc_klayout", False, {"errors": 4, "rules": {"m1.1": 4}}))
    assert signoff.main(["drc", "wta8"]) == 1
    m = json.loads((fake_root / "wta8" / "signoff_drc_magic.json").read_text())
    k = json.loads((fake_root / "wta8" / "signoff_drc_klayout.json").read_text())
    assert m["ok"] is True and k["ok"] is False and k["detail"]["errors"] == 4
    assert m["gds_sha256"] == sha(fake_root / "wta8" / "wta8.gds") and m["commit"]
    assert "seconds" not in m and "12.5" not in json.dumps(m)
    monkeypatch.setitem(signoff.STEPS, "pex", _fake("pex", True, {"mode": "c", "R": 0, "C": 9}))
    assert signoff.main(["pex", "wta8", "--mode", "c"]) == 0
    assert json.loads((fake_root / "wta8" / "signoff_pex_c.json").read_text())["detail"]["C"] == 9
    assert not (fake_root / "wta8" / "signoff_pex_rc.json").exists()


def test_main_tool_failure_records_failed_and_drops_the_unreached(fake_root, monkeypatch):
    """An old PASS never outlives a failed run: the failing step's record says TOOL FAILED and the
    group's steps after it lose theirs."""
    for key in ("drc_magic", "drc_klayout"):
        write_rec(fake_root, "wta8", key)

    def broken(cell, fault, out):
        raise signoff.ToolError("magic drc: no count (log x)")
    monkeypatch.setitem(signoff.STEPS, "drc_magic", broken)
    monkeypatch.setitem(signoff.STEPS, "drc_klayout", _fake("drc_klayout"))
    assert signoff.main(["drc", "wta8"]) == 2
    rec = json.loads((fake_root / "wta8" / "signoff_drc_magic.json").read_text())
    assert rec["ok"] is False and "no count" in rec["error"]
    assert not (fake_root / "wta8" / "signoff_drc_klayout.json").exists()


def test_main_records_nothing_for_a_fault_or_another_out(fake_root, monkeypatch, tmp_path):
    monkeypatch.setitem(signoff.STEPS, "rules", _fake("rules", True, {"missing_guard_ring": []}))
    write_rec(fake_root, "wta8", "rules")
    before = (fake_root / "wta8" / "signoff_rules.json").read_bytes()
    assert signoff.main(["rules", "wta8", "--fault", "no_guard"]) == 0
    assert signoff.main(["rules", "wta8", "--out", str(tmp_path / "elsewhere")]) == 0
    assert (fake_root / "wta8" / "signoff_rules.json").read_bytes() == before
    assert not list((tmp_path / "elsewhere").rglob("signoff_*.json"))
