"""The router's channel packing (layout/route.py): stubs that meet at the same x from above and below
must not overlap. The core once shorted IN3 to WOUT2 this way (a latch output rising into the channel
under the LTA at the x of the LTA's IN3 pin descending into it); LVS caught it."""
import pytest

from layout.devices import Stub
from layout.route import _pack, _stub_order


def _overlap(stubs, slots):
    """pairs (up-net, down-net) whose stubs at the same x would overlap with these slots."""
    bad = []
    for nd, sd in stubs.items():
        for s in sd:
            if s.dir == "up":
                continue
            for nu, su in stubs.items():
                if nu != nd and any(t.dir == "up" and abs(t.x - s.x) < 100 for t in su):
                    if slots[nu] >= slots[nd]:
                        bad.append((nu, nd))
    return bad


def test_stub_order_forces_rising_stub_below():
    # B descends at x=1000, A rises at x=1000; left-edge order alone would give A (later left edge)
    # the upper slot
    stubs = {"B": [Stub("B", 1000, 0, "down"), Stub("B", 0, 0, "down")],
             "A": [Stub("A", 1000, 0, "up"), Stub("A", 3000, 0, "up")]}
    spans = {"B": (0, 1000), "A": (1000, 3000)}
    below = _stub_order(stubs, 200)
    assert below == {"B": {"A"}}
    plain = _pack(spans, set(), 200)
    assert _overlap(stubs, plain), "the unconstrained packing should reproduce the short"
    slots = _pack(spans, set(), 200, below)
    assert not _overlap(stubs, slots)
    assert slots["A"] < slots["B"]


def test_cycle_is_a_clear_error():
    stubs = {"A": [Stub("A", 0, 0, "up"), Stub("A", 5000, 0, "down")],
             "B": [Stub("B", 0, 0, "down"), Stub("B", 5000, 0, "up")]}
    with pytest.raises(ValueError, match="cyclic"):
        _pack({"A": (0, 5000), "B": (0, 5000)}, set(), 200, _stub_order(stubs, 200))
