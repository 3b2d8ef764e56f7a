"""Issue 6: the tiny seeded NSGA-II search proves the Pareto machinery (the full search is `make pareto`)."""
import pytest

from adjudo import pareto

CORNERS = [("tt", 27.0)]
LEVELS = [0.5]
# a deliberately failing candidate: the shipped sizing with the output sink alpha = 1.5 tail units, far
# more than any cell's share of the tail: no output rises, so the 1-LSB decision is wrong (measured; with
# the tail-tracking bias even steer 0.5 .. 8 and alpha 0.6 still decide correctly at tt/27 0.5 V)
BAD = [320e6, 25.0, 3.6, 1.5, 8.0, 0.05, 1.0]


@pytest.fixture(scope="module")
def tiny(tmp_path_factory):
    root = tmp_path_factory.mktemp("pareto")
    pareto.set_block("wta")
    # the shipped sizing is the known-good candidate (four random candidates of one generation are
    # usually infeasible under the loop phase-margin and ties constraints)
    extra = [pareto.shipped_x(), BAD]
    first = pareto.search(4, 1, 7, CORNERS, LEVELS, root, workers=2, extra=extra)
    again = pareto.search(4, 1, 7, CORNERS, LEVELS, root, workers=2, extra=extra)
    return root, first, again


def test_front_not_empty(tiny, tmp_path):
    _, first, _ = tiny
    assert first["sims"] >= 1
    fr = pareto.front(first["records"])
    assert fr, "no feasible candidate in the tiny search"
    for r in fr:
        assert r["lsb_correct"] == 1 and r["offset_sigma"] <= pareto.OFFSET_LIMIT
        assert 0 < r["delay"] < 6e-6 and r["power"] > 0
    pareto.plot(first, tmp_path / "pareto.png")
    pareto.report(first, tmp_path / "pareto.md", tmp_path / "pareto.png")
    assert (tmp_path / "pareto.png").stat().st_size > 0
    assert "knee" in (tmp_path / "pareto.md").read_text()


def test_cache_reuse(tiny):
    root, first, again = tiny
    assert (root / "cache.json").is_file()
    assert again["sims"] == 0 and again["new_evals"] == 0
    assert {r["key"] for r in again["records"]} == {r["key"] for r in first["records"]}


def test_failing_candidate_infeasible(tiny):
    _, first, _ = tiny
    k = pareto.key_of(BAD, CORNERS, LEVELS)
    bad = next(r for r in first["records"] if r["key"] == k)
    assert bad["lsb_correct"] < 1 and not pareto.feasible(bad)
    assert bad["key"] not in {r["key"] for r in pareto.front(first["records"])}
