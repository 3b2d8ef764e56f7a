"""gm/ID tables against direct ngspice operating points at random off-grid points.

The tables are built (cached) by `adjudo.lut.build`; every check point is a fresh ngspice `op` of
one W = 5 um device at a bias and length between the grid points, compared with the interpolated
table. Tolerances: id and gm 2 %, gds 5 % (gds is the derivative that varies fastest with VDS and L
across the saturation knee; at these points it is typically well under 2 %).
"""
from __future__ import annotations

import math

import numpy as np
import pytest

from adjudo import lut as L_
from adjudo.ngspice import run_deck

TOL = {"id": 0.02, "gm": 0.02, "gds": 0.05}
CASES = [("nfet_01v8", "tt", 27), ("pfet_01v8", "tt", 27), ("nfet_01v8", "ss", -40),
         ("pfet_01v8", "ff", 125), ("nfet_01v8_lvt", "ff", 125), ("pfet_01v8_lvt", "ss", -40)]
NPOINTS = 6          # per case: 36 points in all


@pytest.fixture(scope="session", autouse=True)
def tables():
    """The tables `make test` builds (lut-used: every table the tests read); `make lut` builds the rest."""
    L_.build(progress=True, pairs=L_.used_pairs())


def _off(grid, x, frac=0.15):
    """True when x is not within frac of a grid step of any grid point."""
    g = np.asarray(grid, float)
    k = np.clip(np.searchsorted(g, x) - 1, 0, len(g) - 2)
    step = g[k + 1] - g[k]
    return min(abs(x - g[k]), abs(x - g[k + 1])) > frac * step


def random_points(lut, n, rng):
    """n off-grid points in moderate/strong inversion: (L, vgs, vds, vbs)."""
    pts = []
    vgs_grid = lut.vgs_grid
    while len(pts) < n:
        Lx = float(np.exp(rng.uniform(np.log(lut.L[0]), np.log(lut.L[-1]))))
        vds = float(rng.uniform(0.12, 1.75))
        vbs = float(rng.uniform(-0.78, -0.02))
        if not (_off(lut.L, Lx) and _off(lut.vds_grid, vds) and _off(sorted(lut.vbs_grid), vbs)):
            continue
        vth = lut.lookup("vth", Lx, 1.0, vds, vbs)
        vgs = float(rng.uniform(vth - 0.05, min(vth + 0.6, 1.75)))
        if not _off(vgs_grid, vgs) or lut.lookup("id", Lx, vgs, vds, vbs) < 1e-8:
            continue
        pts.append((round(Lx, 4), round(vgs, 4), round(vds, 4), round(vbs, 4)))
    return pts


def simulate_points(dev, corner, temp, pts):
    """Direct ngspice op of each point; returns [{id, gm, gds}] (magnitudes, per um)."""
    pol = L_.DEVICES[dev][0]
    s = 1.0 if pol == "n" else -1.0
    m = L_.model_name(dev)
    net, ctl = [], ["op"]
    for i, (Lx, vgs, vds, vbs) in enumerate(pts):
        net += [f"Vg{i} g{i} 0 {s * vgs:g}", f"Vd{i} d{i} 0 {s * vds:g}",
                f"Vb{i} b{i} 0 {s * vbs:g}",
                f"XM{i} d{i} g{i} 0 b{i} {m} W={L_.W_UM:g} L={Lx:g} nf=1"]
        for q in ("id", "gm", "gds"):
            ctl += [f"let v = @m.xm{i}.m{m}[{q}]", f'echo "@@ {q}{i} $&v"']
    saves = " ".join(f"@m.xm{i}.m{m}[{q}]" for i in range(len(pts)) for q in ("id", "gm", "gds"))
    deck = "\n".join(net) + "\n.control\nsave " + saves + "\n" + "\n".join(ctl) + \
        '\necho "@@ done 1"\n.endc\n'
    r = run_deck(deck, name=f"lut_check_{dev}", corner=corner, temp=temp)
    return [{q: abs(r[f"{q}{i}"]) / L_.W_UM for q in ("id", "gm", "gds")} for i in range(len(pts))]


@pytest.mark.parametrize("dev,corner,temp", CASES)
def test_offgrid_points_match_ngspice(dev, corner, temp):
    lut = L_.Lut.load(dev, corner, temp)
    rng = np.random.default_rng(1234 + 7 * CASES.index((dev, corner, temp)))
    pts = random_points(lut, NPOINTS, rng)
    sims = simulate_points(dev, corner, temp, pts)
    bad = []
    for p, sim in zip(pts, sims):
        for q, tol in TOL.items():
            got = lut.lookup(q, *p)
            err = got / sim[q] - 1
            if abs(err) > tol:
                bad.append(f"{q} at L={p[0]} vgs={p[1]} vds={p[2]} vbs={p[3]}: lut {got:.4g} "
                           f"ngspice {sim[q]:.4g} ({100 * err:+.2f} %)")
    assert not bad, f"{dev} [{corner}, {temp} C]:\n" + "\n".join(bad)


def test_gmid_roundtrip():
    lut = L_.Lut.load("nfet_01v8", "tt", 27)
    for g in (5, 10, 15, 20, 25):
        r = lut.at_gmid(g, 1.0, 0.9)
        assert math.isclose(r["gmid"], g, rel_tol=1e-4)
        assert math.isclose(lut.lookup("gm_id", 1.0, r["vgs"], 0.9), g, rel_tol=1e-4)
        assert math.isclose(r["gm_w"] / r["id_w"], g, rel_tol=1e-4)
    # strong side: a lower gm/ID needs a higher VGS
    assert lut.vgs_for_gmid(10, 1.0, 0.9) > lut.vgs_for_gmid(20, 1.0, 0.9)


def test_unreachable_gmid_raises():
    for dev in ("nfet_01v8", "pfet_01v8"):
        lut = L_.Lut.load(dev, "tt", 27)
        top = lut.gmid_max(1.0, 0.9)
        assert 15 < top < 40
        with pytest.raises(ValueError, match=dev):
            lut.vgs_for_gmid(top + 1, 1.0, 0.9)
        with pytest.raises(ValueError, match="unreachable"):
            lut.at_gmid(60, 1.0, 0.9)


def test_out_of_grid_raises():
    lut = L_.Lut.load("pfet_01v8_lvt", "tt", 27)
    with pytest.raises(ValueError, match="pfet_01v8_lvt"):
        lut.lookup("id", 0.2, 0.9, 0.9)            # below the lvt PMOS minimum L
    with pytest.raises(ValueError):
        lut.lookup("id", 1.0, 0.9, 2.5)
    with pytest.raises(ValueError):
        lut.lookup("gm", 1.0, 0.9, 0.9, vbs=0.3)   # forward body bias is off the grid
    with pytest.raises(ValueError):
        lut.lookup("nonsense", 1.0, 0.9, 0.9)


def test_vector_lookup():
    lut = L_.Lut.load("nfet_01v8", "tt", 27)
    v = lut.lookup("id", 1.0, np.array([0.6, 0.8, 1.0]), 0.9)
    assert v.shape == (3,) and np.all(np.diff(v) > 0)
    assert isinstance(lut.lookup("gm", 0.5, 0.7, 0.9), float)


@pytest.mark.parametrize("dev", ["nfet_01v8", "pfet_01v8"])
def test_cgg_matches_ac_gate_capacitance(dev):
    """The stored cgg (intrinsic + overlap) is the small-signal gate capacitance: compare it with
    Im(Ig)/(2 pi f) of an ac run at an off-grid point (3 %)."""
    lut = L_.Lut.load(dev, "tt", 27)
    s = 1.0 if L_.DEVICES[dev][0] == "n" else -1.0
    Lx, vgs, vds = 0.83, 0.93 if s > 0 else 1.13, 0.77
    m = L_.model_name(dev)
    deck = (f"Vg g 0 dc {s * vgs:g} ac 1\nVd d 0 {s * vds:g}\nVb b 0 0\n"
            f"XM1 d g 0 b {m} W={L_.W_UM:g} L={Lx:g} nf=1\n"
            ".control\nac lin 1 1e6 1e6\nlet c = abs(imag(vg#branch))/(2*pi*1e6)\n"
            'echo "@@ cgg $&c"\necho "@@ done 1"\n.endc\n')
    r = run_deck(deck, name=f"lut_cgg_{dev}", corner="tt", temp=27)
    got = lut.lookup("cgg", Lx, vgs, vds) * L_.W_UM
    assert abs(got / r["cgg"] - 1) < 0.03, (got, r["cgg"])


def test_missing_table_says_make_lut(tmp_path, monkeypatch):
    monkeypatch.setattr(L_, "LUT_DIR", tmp_path)
    L_._load_cached.cache_clear()
    try:
        with pytest.raises(L_.LutError, match="make lut"):
            L_.Lut.load("nfet_01v8", "tt", 27)
        (tmp_path / "nfet_01v8_tt_27.npz").write_bytes(b"not a table")
        with pytest.raises(L_.LutError, match="stale"):
            L_.Lut.load("nfet_01v8", "tt", 27)
    finally:
        L_._load_cached.cache_clear()


def test_the_tables_the_tests_read_are_the_used_ones():
    """`make test` and `make size` build only lut.used_pairs() (the short form's corners and the sizing corner):
    every table the tests here and the hand analysis read is among them."""
    from adjudo import hand
    used = set(L_.used_pairs())
    assert {(c, float(t)) for _, c, t in CASES} <= used and ("tt", 27.0) in used
    assert {(c, float(t)) for c, t in hand.CORNERS} <= used
