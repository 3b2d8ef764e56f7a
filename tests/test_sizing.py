"""Sizing as code: the paper's numbers, a round trip through ngspice, and re-dimensioning."""
import math

import pytest
import yaml

from adjudo import ngspice, sizing


@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    d = tmp_path_factory.mktemp("size")
    r = sizing.run(out_params=d / "sizes.spice", out_report=d / "sizing.md")
    return r, d


def test_gm1_and_id1(sized):
    r, _ = sized
    n, inp = r["notes"], r["inputs"]
    # the paper's point: gm1 = 2 pi 100 MHz 0.1 pF; I_D1 = gm1 / (gm/ID)_1 with the revised gm/ID
    assert n["gm1_paper"] == pytest.approx(62.83e-6, rel=1e-3)
    for arr, model in (("wta", "nfet_01v8_lvt"), ("lta", "pfet_01v8_lvt")):
        assert n["id1_paper_" + arr] == pytest.approx(62.83e-6 / inp["gmid"]["m1"][model], rel=1e-3)
        assert 2.0e-6 < n["id1_paper_" + arr] < 3.5e-6
    # the shipped point (reason in spec/sizing.yaml `design`): the drawn M1 gives its gm1
    for arr, model in (("wta", "nfet_01v8_lvt"), ("lta", "pfet_01v8_lvt")):
        gm1 = 2 * math.pi * sizing.design_gbw(inp, arr) * inp["paper"]["cl"]
        assert n["gm1_" + arr] == pytest.approx(gm1, rel=1e-9)
        assert n["id1_" + arr] == pytest.approx(gm1 / inp["gmid"]["m1"][model], rel=1e-6)
        m1 = next(d for d in r["arrays"][arr] if d.name == "m1")
        assert m1.op["gm"] == pytest.approx(gm1, rel=0.05)


def _sweep_deck(d: sizing.Device) -> str:
    """Bench-top sweep: the drain held at the sizing VDS and the body at the sizing VBS by ideal sources,
    VGS swept in 1 mV steps; the test finds the VGS that gives I_D and reads gm/ID there. pfet: every
    voltage mirrored below 0. (A VCVS servo forcing I_D was tried first: it has a second, non-physical
    operating point with the gate at -100 V, which ngspice found for the LTA's tail and input devices.)"""
    model = f"sky130_fd_pr__{d.model}"
    s = -1 if d.model.startswith("pfet") else 1
    return f"""* round trip of {d.array}.{d.name}
XM1 d g 0 b {model} W={d.W} L={d.L}
Vb b 0 {s * d.vbs}
Vd d 0 {s * d.vds}
Vg g 0 0
.control
dc Vg 0 {s * 1.2} {s * 0.001}
let idd = abs(i(Vd))
wrdata sweep.dat idd
echo "@@ done 1"
.endc
"""


@pytest.mark.parametrize("arr,dev", [("wta", "m1"), ("wta", "m8"), ("wta", "m2"), ("lta", "m1"), ("lta", "m6"),
                                     ("lta", "m2")])
def test_round_trip(sized, arr, dev):
    """Size, simulate the device at its bias in ngspice, get gm/ID back within 5 %."""
    import numpy as np
    r, _ = sized
    d = next(x for x in r["arrays"][arr] if x.name == dev)
    c, t = r["inputs"]["sizing_corner"]
    res = ngspice.run_deck(_sweep_deck(d), name=f"roundtrip_{arr}_{dev}", corner=c, temp=t)
    v, i = np.loadtxt(res.workdir / "sweep.dat", ndmin=2).T[:2]
    v = np.abs(v)
    k = int(np.searchsorted(i, d.ids))          # the current rises with |VGS|
    assert 0 < k < len(i), f"{arr}.{dev}: I_D {d.ids:.3e} A not reached in the sweep"
    vg = v[k - 1] + (v[k] - v[k - 1]) * (d.ids - i[k - 1]) / (i[k] - i[k - 1])
    gm = np.gradient(i, v)
    gmid = float(np.interp(vg, v, gm / i))
    assert vg == pytest.approx(d.op["vgs"], abs=0.02), f"{arr}.{dev}: VGS {vg:.3f} vs sized {d.op['vgs']:.3f}"
    # the gm/ID the LUT gives the drawn device: the target, or above it where the width was widened to the
    # offset area (offset_mirror with a fixed L: the WTA's M2, l_rules in spec/sizing.yaml)
    assert gmid == pytest.approx(d.op["gmid"], rel=0.05), f"{arr}.{dev}: gm/ID {gmid:.2f} vs drawn {d.op['gmid']:.2f}"
    if getattr(d, "W_offset", None) is not None:
        assert d.op["gmid"] >= 0.98 * d.gmid, f"{arr}.{dev}: widened, yet gm/ID {d.op['gmid']:.2f} < target {d.gmid}"
    else:
        assert gmid == pytest.approx(d.gmid, rel=0.05), f"{arr}.{dev}: gm/ID {gmid:.2f} vs target {d.gmid}"


def test_respecify_redimensions(tmp_path):
    """Doubling GBW doubles gm1 and I_D1, and the input device widens accordingly."""
    base = sizing.run(out_params=tmp_path / "a.spice", out_report=tmp_path / "a.md")
    inp = yaml.safe_load(open(sizing.env.SPEC / "sizing.yaml"))
    for k in [k for k in inp["design"] if k.startswith("gbw")]:
        inp["design"][k] = 2 * inp["design"][k]
    f = tmp_path / "in.yaml"
    f.write_text(yaml.safe_dump(inp))
    new = sizing.run(inputs=f, out_params=tmp_path / "b.spice", out_report=tmp_path / "b.md")
    assert new["notes"]["id1_wta"] == pytest.approx(2 * base["notes"]["id1_wta"], rel=1e-9)
    w0 = next(d.W for d in base["arrays"]["wta"] if d.name == "m1")
    w1 = next(d.W for d in new["arrays"]["wta"] if d.name == "m1")
    assert w1 > 1.5 * w0
    assert (tmp_path / "a.spice").read_text() != (tmp_path / "b.spice").read_text()


def test_malformed_inputs_are_clear_errors(tmp_path):
    inp = yaml.safe_load(open(sizing.env.SPEC / "sizing.yaml"))
    inp["design"]["gbw"] = "fast"
    f = tmp_path / "bad.yaml"
    f.write_text(yaml.safe_dump(inp))
    with pytest.raises(sizing.SizingError, match="gbw"):
        sizing.run(inputs=f, out_params=tmp_path / "x.spice", out_report=tmp_path / "x.md")
    assert not (tmp_path / "x.spice").exists()


def test_committed_sizes_are_current(sized):
    """design/sizes.spice must be what `make size` writes from spec/sizing.yaml (no hand edits)."""
    _, d = sized
    strip = lambda t: [ln for ln in t.splitlines() if not ln.startswith("*")]
    assert strip((d / "sizes.spice").read_text()) == strip((sizing.env.DESIGN / "sizes.spice").read_text())


def test_hand_analysis_runs_on_the_drawn_sizes(sized):
    """`make hand` from a clean clone (issue 24: it crashed on the VT family's L = 8 um, past the old 4 um
    tables): every figure is computed for the drawn design, the 8 um devices included."""
    from adjudo import hand
    r, _ = sized
    assert max(d.L for d in r["arrays"]["wta"]) == 8.0
    text = hand.tables(r)
    assert "Not computed" not in text and "Off-state leakage bound, both arrays, tt/27 C: **" in text
    assert hand.leakage(r) > 0


def test_hand_analysis_names_a_figure_it_cannot_compute(sized):
    """A device outside the tables (L = 50 um) does not crash the hand analysis: the figures that need it are
    written as not computed, with the reason (the table's range), and the others are still there."""
    import copy
    from adjudo import hand
    r, _ = sized
    r2 = dict(r, arrays=copy.deepcopy(r["arrays"]))
    next(d for d in r2["arrays"]["wta"] if d.name == "ms4").L = 50.0
    text = hand.tables(r2)
    assert "**Not computed: the off-state leakage bound**" in text and "L (um) = 50 is outside the table" in text
    assert "not computed (above)" in text
    assert "## Input-referred offset sigma" in text and "| WTA | tt/27 |" in text     # the rest still computed
