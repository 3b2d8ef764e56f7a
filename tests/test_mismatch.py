"""Mismatch bench (adjudo.mismatch): sigma against the measured Pelgrom fit, seeding, zero spread.

Needs ngspice and the sky130A kit (PDK_ROOT); about 10 s on 8 cores.
"""
import math

import numpy as np
import pytest

from adjudo import env
from adjudo import mismatch as mm

env.require_tools("ngspice")     # a missing tool or kit is an error naming it, never a skip

# A_VT of the constant-current dVGS at J1 (mV*um), measured with `python -m adjudo.mismatch`
# (tt_mm, 27 C, 1000 samples per size; reports/mismatch.md). nfet_01v8: the W*L >= 2 fit (its
# small devices are worse, see the report).
A_VT = {"nfet_01v8": 3.56, "pfet_01v8": 5.82, "pfet_01v8_lvt": 9.67, "nfet_01v8_lvt": 5.35}
N = 40


@pytest.fixture(scope="module")
def setup():
    sizes = [(2, 1)]
    vnom = mm.nominal_vgs(list(mm.DEVICES), sizes)
    return sizes, vnom


@pytest.mark.parametrize("dev", ["nfet_01v8", "pfet_01v8"])
def test_sigma_matches_pelgrom(setup, dev):
    sizes, vnom = setup
    data = mm.sample(dev, sizes, vnom[dev], first=0, n=N)
    nom = mm.sample(dev, sizes, vnom[dev], first=0, n=1, mmf=0, tag="_nom")
    st = mm.analyse(dev, sizes, data, nom)[0]
    pred = A_VT[dev] / math.sqrt(2 * 1)
    assert st["n"] == N
    assert abs(st["sigma_dvgs1"] / pred - 1) < 0.30, (st["sigma_dvgs1"], pred)
    assert abs(st["sigma_dvth_op"] / pred - 1) < 0.30
    # a pure threshold shift: dVGS tracks d[vth] and the mean shift is small
    assert 0.95 < st["slope_vgs1_vth"] < 1.05
    assert abs(st["mean_dvgs1"]) < 3 * st["sigma_dvgs1"] / math.sqrt(N) + 0.5


def test_same_seed_reproduces(setup):
    sizes, vnom = setup
    v = vnom["nfet_01v8"]
    a = mm.sample("nfet_01v8", sizes, v, first=5, n=3, tag="_a")      # seeds base+5..base+7
    b = mm.sample("nfet_01v8", sizes, v, first=6, n=1, tag="_b")      # seed base+6 alone
    assert a["seed"][1] == b["seed"][0]
    for k in b:
        assert a[k][1] == b[k][0], k                                 # bit-identical replay
    assert len(set(a["vgs1_0"])) == 3                                # different seeds differ


def test_mismatch_factor_zero_gives_no_spread(setup):
    sizes, vnom = setup
    v = vnom["pfet_01v8"]
    z = mm.sample("pfet_01v8", sizes, v, first=0, n=4, mmf=0, tag="_z")
    one = mm.sample("pfet_01v8", sizes, v, first=0, n=4, mmf=1, tag="_one")
    for k in ("vgs1_0", "vgs2_0", "idf_0", "vth1_0"):
        assert np.ptp(z[k]) == 0, k
        assert np.ptp(one[k]) > 0, k
    assert z["vgs1_0"][0] == pytest.approx(v[0], abs=2e-6)


def test_invalid_seed_refused():
    with pytest.raises(ValueError):
        mm.make_deck("nfet_01v8", [(1, 1)], seed0=0, n=1, vgs_nom=None)


def test_fit_pelgrom_recovers_a():
    area = np.array([0.25, 1, 2, 8, 20, 40])
    sig = 5.0 / np.sqrt(area)
    f = mm.fit_pelgrom(area, sig, 0.03 * sig)
    assert f["A"] == pytest.approx(5.0) and f["chi2_dof"] == pytest.approx(0, abs=1e-12)
