"""gm/ID lookup tables of the sky130 1.8 V MOSFETs, swept in ngspice, with an interpolating API.

Build (cached; regenerates only the tables whose stamp is stale):

    python -m adjudo.lut build [--force]     # or `make lut`
    python -m adjudo.lut plots               # reports/lut_gmid_idw_<dev>.png, lut_gmgds_<dev>.png
    python -m adjudo.lut summary             # gm/ID ceilings and VGS at gm/ID = 25, 30

What is stored
--------------
One compressed .npz per (device, corner, temperature) in build/lut/, e.g.
build/lut/nfet_01v8_tt_27.npz. Each holds, on the grid L x VBS x VDS x VGS, the model's own
operating-point figures (`@m.xmN.m<model>[gm]` ...; never finite differences) of one device of
W = 5 um, nf = 1, divided by W, so every quantity is per um of width:

    id  A/um     gm, gds, gmb  S/um     cgg, cgs, cgd  F/um     vth, vdsat  V

The capacitances are the gate's totals: BSIM4's intrinsic figures plus its bias-dependent overlap
capacitances (cgg = cgg_i + cgso + cgdo + cgbo, cgs = -dQg/dVs + cgso, cgd = -dQg/dVd + cgdo; all
positive). Junction capacitances (which depend on the layout's AD/AS) are not included.
Per-unit-width scaling is exact only for W near 5 um (narrow-width effects); that is the usual
gm/ID-method approximation.

PMOS tables use magnitudes so the API is symmetric: `vgs` means VSG, `vds` means VSD, id, vth and
the capacitances are positive. The body argument keeps the NMOS sign convention for both types:
`vbs` = 0 .. -0.8 V is reverse body bias (NMOS: bulk below source; PMOS: bulk above source,
i.e. VSB = VS - VB = `vbs`).

Interpolation: local 4-point cubic Lagrange in 1/L inside the model's L bin (the models are
binned and not always continuous at bin edges, so a query never mixes two bins), 4-point Lagrange
along VBS, a cubic spline in sqrt(VDS), then a cubic spline along VGS (25 mV grid); id, gm, gds and
gmb are interpolated as logarithms.

Grid: VGS -0.2 .. 1.8 V in 25 mV (negative VGS so the weak-inversion plateau is inside the table),
16 VDS from 0.05 to 1.8 V, VBS 0, -0.2 .. -0.8 V, 46 lengths 0.15 .. 10 um (37 from 0.35 um for
pfet_01v8_lvt; the longest L the sizing draws is 8 um, the VT family's l_vt), corners tt/ss/ff at -40/27/125 C: 36 tables, one ngspice process each (all lengths
as parallel instances, one dc sweep of VG per (VBS, VDS), results in a binary rawfile).
Measured against direct ngspice operating points at 900 random off-grid points in moderate/strong
inversion (6 device/corner/temperature cases): id <= 0.8 %, gm <= 0.7 %, gds <= 2.1 %; weak
inversion: id, gm <= 0.5 %, gm/ID <= 0.3 %. tests/test_lut.py repeats this at 36 points.
gmid_max is the highest gm/ID for VGS >= -0.2 V; the plateau is flat to ~0.05 /V there.
The figures are the channel's: drain-bulk junction leakage (which matters at 125 C in deep weak
inversion) is not in id.
"""
from __future__ import annotations

import argparse
import concurrent.futures as cf
import functools
import hashlib
import json
import math
import re
import sys
import time
import zipfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

from . import env
from .ngspice import SimError, run_many

LUT_DIR = env.BUILD / "lut"
TEMPLATE = env.BENCHES / "lut_sweep.sp"
FORMAT_VERSION = 1

W_UM = 5.0                     # simulated width (um), nf = 1; every figure is divided by it
# The models are binned in L, and at some corners they are DIScontinuous at the bin edges (nfet_01v8
# ss -40 C: id jumps 14 % from L = 0.245 to 0.25 um). A bin holds lmin <= L < lmax, so the grid
# holds each edge (first point of the upper bin) and edge - 1 nm (last point of the lower bin), and
# >= 4 points per bin; the interpolation along L never crosses a bin edge (see model_bins()).
# Just above each lower edge the figures change fast (gds of nfet_01v8 falls 30 % from L = 0.5 to
# 0.55 um), hence the points at about 1.04 and 1.1 x each edge.
_L_STD = (0.15, 0.155, 0.16, 0.17, 0.179,
          0.18, 0.185, 0.19, 0.2, 0.22, 0.249,
          0.25, 0.26, 0.275, 0.3, 0.35, 0.4, 0.499,
          0.5, 0.52, 0.55, 0.6, 0.75, 0.999,
          1.0, 1.04, 1.1, 1.25, 1.5, 1.999,
          2.0, 2.08, 2.2, 2.5, 3.0, 3.999,
          4.0, 4.16, 4.4, 5.0, 6.0, 7.999,
          8.0, 8.32, 8.8, 10.0)
DEVICES = {
    # name: (polarity, lengths um)
    "nfet_01v8": ("n", _L_STD),
    "pfet_01v8": ("p", _L_STD),
    # The continuous models bin nfet_01v8_lvt from L = 0.15 um; pfet_01v8_lvt from 0.35 um.
    "nfet_01v8_lvt": ("n", _L_STD),
    "pfet_01v8_lvt": ("p", (0.35, 0.365, 0.385, 0.42, 0.499,
                            0.5, 0.52, 0.55, 0.6, 0.75, 0.999,
                            1.0, 1.04, 1.1, 1.25, 1.499,
                            1.5, 1.56, 1.65, 1.8, 1.999,
                            2.0, 2.08, 2.2, 2.5, 3.0, 3.999,
                            4.0, 4.16, 4.4, 5.0, 6.0, 7.999,
                            8.0, 8.32, 8.8, 10.0)),
}
CORNERS = ("tt", "ss", "ff")
TEMPS = (-40, 27, 125)
VGS_START, VGS_STOP, VGS_STEP = -0.2, 1.8, 0.025     # magnitudes for PMOS
VDS = (0.05, 0.075, 0.1, 0.15, 0.2, 0.25, 0.3, 0.4, 0.5, 0.6, 0.75, 0.9, 1.1, 1.3, 1.55, 1.8)
VBS = (0.0, -0.2, -0.4, -0.6, -0.8)
QUANTS = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "vth", "vdsat")
# Raw BSIM4 operating-point figures read per sweep point (cgso/cgdo/cgbo are the bias-dependent
# overlap capacitances, which the intrinsic cgg/cgs/cgd do not include).
RAW = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cgso", "cgdo", "cgbo", "vth", "vdsat")
LOGQ = ("id", "gm", "gds", "gmb")      # interpolated as log(|x|)
_TINY = 1e-30
DERIVED = ("gm_id", "gm_gds", "ft")


class LutError(RuntimeError):
    """A table is missing or stale."""


def model_name(dev: str) -> str:
    return f"sky130_fd_pr__{dev}"


def _vgs_grid() -> np.ndarray:
    n = int(round((VGS_STOP - VGS_START) / VGS_STEP)) + 1
    return np.round(VGS_START + VGS_STEP * np.arange(n), 6)


def sweep_definition(dev: str) -> dict:
    pol, lengths = DEVICES[dev]
    return {"format": FORMAT_VERSION, "device": dev, "pol": pol, "L": list(lengths), "W": W_UM,
            "vgs": [VGS_START, VGS_STOP, VGS_STEP], "vds": list(VDS), "vbs": list(VBS),
            "quants": list(QUANTS), "raw": list(RAW), "template": TEMPLATE.read_text()}


def model_bins(dev: str) -> tuple[float, ...]:
    """The L bin edges (um) of the device's model in the kit's continuous library."""
    f = env.combined_lib().parent / "continuous" / "models_fet.spice"
    text = f.read_text()
    m = re.search(rf"^\.subckt\s+{model_name(dev)}\s.*?^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise env.KitError(f"{model_name(dev)} not found in {f}")
    edges = set()
    for lo, hi in re.findall(r"lmin\s*=\s*([0-9.eE+-]+)\s+lmax\s*=\s*([0-9.eE+-]+)", m.group(0)):
        edges.update((round(float(lo) * 1e6, 6), round(float(hi) * 1e6, 6)))
    if not edges:
        raise env.KitError(f"no L bins found for {model_name(dev)} in {f}")
    return tuple(sorted(edges))


def kit_stamp() -> str:
    """mtimes of the kit files the tables depend on."""
    lib = env.combined_lib()
    parts = [lib, lib.parent / "continuous" / "models_fet.spice"]
    parts += sorted((lib.parent / "continuous").glob("parameters_fet_*.spice"))
    return ";".join(f"{p.name}:{p.stat().st_mtime_ns}" for p in parts if p.exists())


def stamp(dev: str, corner: str, temp: float) -> str:
    d = json.dumps(sweep_definition(dev), sort_keys=True)
    h = hashlib.sha1(d.encode()).hexdigest()[:16]
    return f"{kit_stamp()}|sweep:{h}|{corner}|{temp:g}"


def table_path(dev: str, corner: str, temp: float) -> Path:
    return LUT_DIR / f"{dev}_{corner}_{temp:g}.npz"


def _read_stamp(path: Path) -> str | None:
    try:
        with np.load(path) as z:
            return str(z["stamp"])
    except (OSError, KeyError, ValueError):
        return None


def is_fresh(dev: str, corner: str, temp: float) -> bool:
    p = table_path(dev, corner, temp)
    return p.is_file() and _read_stamp(p) == stamp(dev, corner, temp)


# ----------------------------------------------------------------------------------- building
def make_deck(dev: str, outfile: str = "lut.raw") -> str:
    pol, lengths = DEVICES[dev]
    m = model_name(dev)
    sgn = 1.0 if pol == "n" else -1.0
    inst = "\n".join(f"XM{i} d g 0 b {m} W={W_UM:g} L={L:g} nf=1" for i, L in enumerate(lengths))
    saves = "\n".join("save " + " ".join(f"@m.xm{i}.m{m}[{q}]" for q in RAW)
                      for i in range(len(lengths)))
    vb = " ".join(f"{sgn * v:g}" for v in VBS)      # NMOS: VB = VBS; PMOS: VB = -VSB (>= 0)
    vd = " ".join(f"{sgn * v:g}" for v in VDS)
    fields = {"DEVICE": m, "NL": str(len(lengths)), "INSTANCES": inst, "SAVES": saves,
              "VB_LIST": vb, "VD_LIST": vd, "VG_START": f"{sgn * VGS_START:g}",
              "VG_STOP": f"{sgn * VGS_STOP:g}", "VG_STEP": f"{sgn * VGS_STEP:g}",
              "OUTFILE": outfile}
    deck = TEMPLATE.read_text()
    for k, v in fields.items():
        deck = deck.replace(f"%%{k}%%", v)
    left = re.findall(r"%%\w+%%", deck)
    if left:
        raise RuntimeError(f"{TEMPLATE}: unfilled fields {sorted(set(left))}")
    return deck


def read_raw_plots(path: Path) -> list[tuple[list[str], np.ndarray]]:
    """The plots of an ngspice binary rawfile (real data): [(names, array[points, vars])]."""
    buf = Path(path).read_bytes()
    plots, pos = [], 0
    while pos < len(buf):
        k = buf.find(b"Binary:\n", pos)
        if k < 0:
            break
        head = buf[pos:k].decode(errors="replace")
        nv = int(re.search(r"No\. Variables:\s*(\d+)", head).group(1))
        npt = int(re.search(r"No\. Points:\s*(\d+)", head).group(1))
        if "complex" in re.search(r"Flags:\s*(.*)", head).group(1):
            raise SimError(f"{path}: complex rawfile not expected")
        names = [ln.split()[1] for ln in head.split("Variables:")[-1].strip().splitlines()]
        # the rawfile writes current/voltage vectors as i(...)/v(...)
        names = [re.sub(r"^[iv]\((@.*)\)$", r"\1", x) for x in names]
        if len(names) != nv:
            raise SimError(f"{path}: {len(names)} variable names for {nv} variables")
        start = k + len(b"Binary:\n")
        n = nv * npt
        data = np.frombuffer(buf, dtype="<f8", count=n, offset=start).reshape(npt, nv)
        plots.append((names, data))
        pos = start + 8 * n
    return plots


def parse_sweep(path: Path, dev: str) -> dict:
    """Read the sweep's rawfile into {quantity: array[L, VBS, VDS, VGS]} (per um, magnitudes)."""
    pol, lengths = DEVICES[dev]
    m = model_name(dev)
    vg = _vgs_grid()
    nL, nb, nd, ng = len(lengths), len(VBS), len(VDS), len(vg)
    plots = read_raw_plots(path)
    if len(plots) != nb * nd or any(p[1].shape[0] != ng for p in plots):
        raise SimError(f"LUT sweep {dev}: {path} holds {len(plots)} sweeps of "
                       f"{sorted({p[1].shape[0] for p in plots})} points, expected {nb * nd} of {ng}")
    header = plots[0][0]
    if any(p[0] != header for p in plots):
        raise SimError(f"LUT sweep {dev}: the sweeps in {path} differ in their vectors")
    a = np.concatenate([p[1] for p in plots], axis=0)
    col = {h: i for i, h in enumerate(header)}
    sweep = a[:, 0].reshape(nb, nd, ng)
    sgn = 1.0 if pol == "n" else -1.0
    if not np.allclose(sweep * sgn, vg[None, None, :], atol=1e-6):
        raise SimError(f"LUT sweep {dev}: VG sweep points differ from the grid")
    raw = {}
    for q in RAW:
        arr = np.empty((nL, nb, nd, ng))
        for i in range(nL):
            key = f"@m.xm{i}.m{m}[{q}]"
            if key not in col:
                raise SimError(f"LUT sweep {dev}: column {key} missing in {path}")
            arr[i] = a[:, col[key]].reshape(nb, nd, ng)
        raw[q] = arr
    out = {
        "id": np.abs(raw["id"]) if pol == "p" else raw["id"],
        "gm": raw["gm"], "gds": raw["gds"], "gmb": raw["gmbs"],
        # total gate capacitances = intrinsic (BSIM4 reports cgs, cgd as -dQg/dV) + overlap
        "cgg": raw["cgg"] + raw["cgso"] + raw["cgdo"] + raw["cgbo"],
        "cgs": -raw["cgs"] + raw["cgso"],
        "cgd": -raw["cgd"] + raw["cgdo"],
        "vth": np.abs(raw["vth"]) if pol == "p" else raw["vth"],
        "vdsat": np.abs(raw["vdsat"]) if pol == "p" else raw["vdsat"],
    }
    for q in out:
        if q not in ("vth", "vdsat"):
            out[q] = out[q] / W_UM
    return out


def _save_npz(path: Path, **arrays) -> None:
    """np.savez_compressed at zlib level 1 (4x faster, 7 % larger), written atomically."""
    tmp = path.with_name(path.name + ".tmp")
    with zipfile.ZipFile(tmp, "w", compression=zipfile.ZIP_DEFLATED, compresslevel=1) as zf:
        for k, v in arrays.items():
            with zf.open(k + ".npy", "w", force_zip64=True) as f:
                np.lib.format.write_array(f, np.asanyarray(v), allow_pickle=False)
    tmp.replace(path)


def _quantize(a: np.ndarray) -> np.ndarray:
    """float32 with the mantissa rounded to 12 bits (relative precision 1.2e-4, far below the
    interpolation error): the zeroed low bits compress."""
    b = np.ascontiguousarray(a, dtype=np.float32).view(np.uint32)
    b = (b + np.uint32(0x400)) & np.uint32(0xFFFFF800)
    return b.view(np.float32)


def used_pairs() -> list[tuple[str, float]]:
    """The (corner, temp) tables the flow's own steps and the tests read: the short form's corners
    (spec/spec.yaml: the hand analysis, the Pareto search) and the sizing corner (spec/sizing.yaml).
    `make lut` builds every table (tt/ss/ff x -40/27/125); `make size` and `make test` only these
    (`build --used`), and a step that asks for another table gets the error naming `make lut`."""
    import yaml
    from .spec import load_spec
    out = [(str(c), float(t)) for c, t in load_spec()["forms"]["short"]]
    c, t = yaml.safe_load((env.SPEC / "sizing.yaml").read_text())["sizing_corner"]
    out.append((str(c), float(t)))
    bad = [p for p in out if p[0] not in CORNERS or p[1] not in [float(x) for x in TEMPS]]
    if bad:
        raise LutError(f"corners {bad} of spec/ have no gm/ID table (tables: {CORNERS} x {TEMPS} C)")
    return sorted(set(out))


def build(force: bool = False, devices=None, corners=None, temps=None, workers: int | None = None,
          progress: bool = True, pairs=None) -> dict:
    """(Re)build every stale table (or those of `pairs`, (corner, temp)); returns {'built': n, 'fresh': n,
    'seconds': s}."""
    env.pdk_root()
    devices = devices or tuple(DEVICES)
    corners = corners or CORNERS
    temps = temps or TEMPS
    pairs = list(pairs) if pairs else [(c, float(t)) for c in corners for t in temps]
    todo = [(d, c, t) for d in devices for c, t in pairs
            if force or not is_fresh(d, c, t)]
    for d in devices:
        lengths = DEVICES[d][1]
        edges = [e for e in model_bins(d) if lengths[0] - 1e-9 <= e <= lengths[-1] + 1e-9]
        missing = [x for e in edges for x in (e, round(e - 0.001, 6))
                   if not any(abs(x - y) < 1e-9 for y in lengths)
                   and lengths[0] - 1e-9 <= x <= lengths[-1] + 1e-9]
        if lengths[0] < model_bins(d)[0] - 1e-9 or missing:
            raise RuntimeError(f"LUT grid of {d} must start at or above the model's minimum L "
                               f"{model_bins(d)[0]} um and hold every bin edge (missing {missing})")
    t0 = time.time()
    nfresh = len(devices) * len(pairs) - len(todo)
    if progress:
        print(f"lut: {len(todo)} table(s) to build, {nfresh} fresh, in {LUT_DIR}", file=sys.stderr)
    if not todo:
        return {"built": 0, "fresh": nfresh, "seconds": 0.0}
    LUT_DIR.mkdir(parents=True, exist_ok=True)
    jobs = []
    for d, c, t in todo:
        wd = env.BUILD / "runs" / f"lut_{d}" / f"{c}_{t:g}"
        (wd / "lut.raw").unlink(missing_ok=True)       # the deck appends to it
        jobs.append(dict(deck=make_deck(d), name=f"lut_{d}", corner=c, temp=float(t),
                         workdir=wd))
    results = run_many(jobs, workers=workers, progress=progress)

    def store(job):
        (d, c, t), r = job
        f = r.workdir / "lut.raw"
        data = parse_sweep(f, d)
        f.unlink()
        pol, lengths = DEVICES[d]
        _save_npz(table_path(d, c, t), stamp=np.array(stamp(d, c, t)), device=np.array(d),
                  corner=np.array(c), temp=np.array(float(t)), pol=np.array(pol),
                  W=np.array(W_UM), L=np.array(lengths, float),
                  lbins=np.array(model_bins(d), float), vbs=np.array(VBS, float),
                  vds=np.array(VDS, float), vgs=_vgs_grid(),
                  **{q: _quantize(v) for q, v in data.items()})

    with cf.ThreadPoolExecutor(max_workers=workers or env.nworkers()) as ex:
        list(ex.map(store, zip(todo, results)))     # zlib releases the GIL
    dt = time.time() - t0
    if progress:
        print(f"lut: built {len(todo)} table(s) in {dt:.1f} s", file=sys.stderr)
    return {"built": len(todo), "fresh": nfresh, "seconds": dt}


# ------------------------------------------------------------------------------ interpolation
def _lagrange_weights(grid: np.ndarray, x: float, lo: int = 0,
                      hi: int | None = None) -> tuple[int, np.ndarray]:
    """Start index and weights of the (up to) 4-point Lagrange interpolant around x, using only
    grid[lo:hi]."""
    if hi is not None or lo:
        s, w = _lagrange_weights(grid[lo:hi], x)
        return s + lo, w
    n = len(grid)
    if n == 1:
        return 0, np.ones(1)
    k = int(np.searchsorted(grid, x, side="right")) - 1
    k = min(max(k, 0), n - 2)
    if n >= 4:
        s = min(max(k - 1, 0), n - 4)
        pts = grid[s:s + 4]
    else:
        s = 0
        pts = grid
    hit = np.isclose(pts, x, rtol=0, atol=1e-12)
    if hit.any():
        w = hit.astype(float)
        return s, w / w.sum()
    w = np.ones(len(pts))
    for j in range(len(pts)):
        for m in range(len(pts)):
            if m != j:
                w[j] *= (x - pts[m]) / (pts[j] - pts[m])
    return s, w


@dataclass
class _Curves:
    vgs: np.ndarray
    splines: dict


class Lut:
    """One device at one corner and temperature; see the module docstring."""

    def __init__(self, path: Path):
        with np.load(path) as z:
            self.device = str(z["device"])
            self.corner = str(z["corner"])
            self.temp = float(z["temp"])
            self.pol = str(z["pol"])
            self.W = float(z["W"])
            self.L = np.array(z["L"], float)
            self.vbs_grid = np.array(z["vbs"], float)
            self.vds_grid = np.array(z["vds"], float)
            self.vgs_grid = np.array(z["vgs"], float)
            z_bins = np.array(z["lbins"], float)
            self.data = {}
            for q in QUANTS:
                a = np.array(z[q], float)
                if q in LOGQ:
                    a = np.log(np.maximum(np.abs(a), _TINY))
                self.data[q] = a
        # interpolate along L in 1/L (the BSIM binning variable), inside one model bin at a time
        self._invL = 1.0 / self.L[::-1]          # ascending
        self._bins = [e for e in np.array(z_bins, float)]
        # VBS grid ascending for searchsorted
        # along VDS: a not-a-knot cubic spline in sqrt(VDS), as linear weights on the grid
        self._vds_spline = CubicSpline(np.sqrt(self.vds_grid), np.eye(len(self.vds_grid)))
        self._vb_order = np.argsort(self.vbs_grid)
        self._vb_sorted = self.vbs_grid[self._vb_order]
        self._curves = functools.lru_cache(maxsize=4096)(self._curves_uncached)

    def __repr__(self):
        return f"Lut({self.device}, {self.corner}, {self.temp:g} C)"

    # -- loading
    @classmethod
    def load(cls, device: str, corner: str = "tt", temp: float = 27) -> "Lut":
        dev = device.removeprefix("sky130_fd_pr__")
        if dev not in DEVICES:
            raise ValueError(f"no LUT for device {device!r}; known: {', '.join(DEVICES)}")
        if corner not in CORNERS or float(temp) not in [float(t) for t in TEMPS]:
            raise ValueError(f"no LUT for {dev} at corner {corner!r}, {temp} C; tables exist for "
                             f"corners {CORNERS} and temperatures {TEMPS} C")
        return _load_cached(dev, corner, float(temp))

    # -- helpers
    def _where(self) -> str:
        return f"{self.device} [{self.corner}, {self.temp:g} C]"

    def _check(self, what: str, x: float, lo: float, hi: float) -> float:
        x = float(x)
        if not math.isfinite(x) or x < lo - 1e-9 or x > hi + 1e-9:
            raise ValueError(f"{self._where()}: {what} = {x:g} is outside the table "
                             f"[{lo:g}, {hi:g}]")
        return min(max(x, lo), hi)

    def _L_weights(self, L: float) -> tuple[int, np.ndarray]:
        """Weights along L from the grid points of the model bin that holds L (lmin <= L < lmax)
        only, Lagrange in 1/L (the BSIM binning variable)."""
        lo_e = max([e for e in self._bins if e <= L + 1e-9], default=self.L[0])
        hi_e = min([e for e in self._bins if e > L + 1e-9], default=np.inf)
        inbin = np.nonzero((self.L >= lo_e - 1e-9) & (self.L < hi_e - 1e-9))[0]
        n = len(self.L)
        rlo, rhi = n - 1 - inbin[-1], n - inbin[0]          # on the reversed (ascending 1/L) axis
        s, w = _lagrange_weights(self._invL, 1.0 / L, rlo, rhi)
        return n - (s + len(w)), w[::-1]

    def _curves_uncached(self, L: float, vds: float, vbs: float) -> _Curves:
        iL, wL = self._L_weights(L)
        ib, wb = _lagrange_weights(self._vb_sorted, vbs)
        ib_idx = self._vb_order[ib:ib + len(wb)]
        idd, wd = 0, self._vds_spline(np.sqrt(vds))
        spl = {}
        for q, a in self.data.items():
            blk = a[iL:iL + len(wL)][:, ib_idx][:, :, idd:idd + len(wd)]
            c = np.einsum("i,j,k,ijkg->g", wL, wb, wd, blk)
            spl[q] = CubicSpline(self.vgs_grid, c)
        return _Curves(self.vgs_grid, spl)

    def _point(self, L, vds, vbs) -> _Curves:
        L = self._check("L (um)", L, self.L[0], self.L[-1])
        vds = self._check("VDS" if self.pol == "n" else "VSD", vds, self.vds_grid[0],
                          self.vds_grid[-1])
        vbs = self._check("VBS" if self.pol == "n" else "VSB", vbs, self._vb_sorted[0],
                          self._vb_sorted[-1])
        return self._curves(round(L, 12), round(vds, 12), round(vbs, 12))

    def _eval(self, cv: _Curves, name: str, vgs):
        if name in QUANTS:
            v = cv.splines[name](vgs)
            return np.exp(v) if name in LOGQ else v
        if name == "gm_id":
            return np.exp(cv.splines["gm"](vgs) - cv.splines["id"](vgs))
        if name == "gm_gds":
            return np.exp(cv.splines["gm"](vgs) - cv.splines["gds"](vgs))
        if name == "ft":
            return np.exp(cv.splines["gm"](vgs)) / (2 * math.pi * cv.splines["cgg"](vgs))
        raise ValueError(f"unknown LUT quantity {name!r}; known: {', '.join(QUANTS + DERIVED)}")

    # -- public API
    def lookup(self, name: str, L, vgs, vds, vbs=0.0):
        """Per-um quantity `name` at (L um, VGS, VDS, VBS); PMOS: VSG, VSD, VSB (see module doc).

        Names: id (A/um), gm, gds, gmb (S/um), cgg, cgs, cgd (F/um), vth, vdsat (V),
        gm_id (1/V), gm_gds, ft (Hz). Scalars give a float; arrays broadcast.
        """
        if name not in QUANTS and name not in DERIVED:
            raise ValueError(f"unknown LUT quantity {name!r}; known: {', '.join(QUANTS + DERIVED)}")
        args = np.broadcast_arrays(*(np.asarray(x, float) for x in (L, vgs, vds, vbs)))
        out = np.empty(args[0].shape)
        for idx in np.ndindex(out.shape):
            l_, g_, d_, b_ = (a[idx] for a in args)
            cv = self._point(l_, d_, b_)
            g_ = self._check("VGS" if self.pol == "n" else "VSG", g_, self.vgs_grid[0],
                             self.vgs_grid[-1])
            out[idx] = self._eval(cv, name, g_)
        return float(out) if out.ndim == 0 else out

    def _gmid_curve(self, cv: _Curves, n: int = 2001):
        vg = np.linspace(self.vgs_grid[0], self.vgs_grid[-1], n)
        return vg, self._eval(cv, "gm_id", vg)

    def gmid_max(self, L, vds, vbs=0.0) -> float:
        """Highest gm/ID reachable at (L, VDS, VBS): the weak-inversion ceiling (1/V)."""
        cv = self._point(L, vds, vbs)
        vg, g = self._gmid_curve(cv)
        return float(g.max())

    def vgs_for_gmid(self, gmid, L, vds, vbs=0.0) -> float:
        """VGS (PMOS: VSG) giving gm/ID = gmid on the strong-inversion side of the weak-inversion
        peak, where gm/ID falls with VGS (the highest VGS that still reaches gmid).

        Close to the ceiling the weak-inversion plateau is flat and VGS is ill-conditioned."""
        gmid = float(gmid)
        cv = self._point(L, vds, vbs)
        vg, g = self._gmid_curve(cv)
        k = int(np.argmax(g))
        if not math.isfinite(gmid) or gmid > g[k]:
            raise ValueError(f"{self._where()}: gm/ID = {gmid:g} /V is unreachable at L = {L:g} um,"
                             f" VDS = {vds:g}, VBS = {vbs:g} (ceiling {g[k]:.2f} /V)")
        if gmid < g[-1]:
            raise ValueError(f"{self._where()}: gm/ID = {gmid:g} /V is below the table's strongest "
                             f"inversion ({g[-1]:.2f} /V at VGS = {vg[-1]:g} V), L = {L:g} um")
        # the highest VGS that still gives gmid: robust to the flat, slightly rippled
        # weak-inversion plateau (its VGS is ill-defined within ~0.5 /V of the ceiling)
        j = int(np.nonzero(g >= gmid)[0][-1])
        if j == len(g) - 1:
            return float(vg[j])
        a, b = vg[j], vg[j + 1]
        return float(brentq(lambda v: float(self._eval(cv, "gm_id", v)) - gmid, a, b,
                            xtol=1e-7))

    def at_gmid(self, gmid, L, vds, vbs=0.0) -> dict:
        """All per-um figures at gm/ID = gmid (strong side), with the VGS that gives it."""
        vgs = self.vgs_for_gmid(gmid, L, vds, vbs)
        cv = self._point(L, vds, vbs)
        e = lambda q: float(self._eval(cv, q, vgs))
        return {"vgs": vgs, "id_w": e("id"), "gm_w": e("gm"), "gds_w": e("gds"),
                "gmb_w": e("gmb"), "cgg_w": e("cgg"), "cgs_w": e("cgs"), "cgd_w": e("cgd"),
                "vth": e("vth"), "vdsat": e("vdsat"), "gm_gds": e("gm_gds"), "ft": e("ft"),
                "gmid": e("gm_id")}


@functools.lru_cache(maxsize=64)
def _load_cached(dev: str, corner: str, temp: float) -> Lut:
    p = table_path(dev, corner, temp)
    if not p.is_file():
        raise LutError(f"gm/ID table for {dev} [{corner}, {temp:g} C] is missing ({p}): "
                       f"run `make lut` (python -m adjudo.lut build)")
    if _read_stamp(p) != stamp(dev, corner, temp):
        raise LutError(f"gm/ID table {p} is stale (kit or sweep definition changed): "
                       f"run `make lut` (python -m adjudo.lut build)")
    return Lut(p)


# ------------------------------------------------------------------------------------ reports
PLOT_L = (0.15, 0.25, 0.5, 1.0, 2.0, 4.0)


def plots(devices=("nfet_01v8", "pfet_01v8"), vds=0.9) -> list[Path]:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    env.REPORTS.mkdir(parents=True, exist_ok=True)
    out = []
    for dev in devices:
        lut = Lut.load(dev, "tt", 27)
        vg = np.linspace(0.0, 1.8, 721)
        vlab = "VDS" if lut.pol == "n" else "VSD"
        curves = []
        for L in PLOT_L:
            if L < lut.L[0]:
                continue
            cv = lut._point(L, vds, 0.0)
            curves.append((L, lut._eval(cv, "id", vg), lut._eval(cv, "gm_id", vg),
                           lut._eval(cv, "gm_gds", vg)))
        fig, ax = plt.subplots(figsize=(6, 4.2))
        for L, idw, gmid, _ in curves:
            ax.semilogx(idw * 1e6, gmid, label=f"L = {L:g} um")
        ax.set_xlabel("ID/W (uA/um)")
        ax.set_ylabel("gm/ID (1/V)")
        ax.set_title(f"{dev}, tt 27 C, {vlab} = {vds} V, VBS = 0")
        ax.set_xlim(1e-5, None)
        ax.grid(True, which="both", alpha=0.3)
        ax.legend(fontsize=8)
        fig.tight_layout()
        p = env.REPORTS / f"lut_gmid_idw_{dev}.png"
        fig.savefig(p, dpi=100)
        plt.close(fig)
        out.append(p)
        fig, ax = plt.subplots(figsize=(6, 4.2))
        for L, idw, gmid, gmgds in curves:
            sel = np.arange(len(gmid)) >= int(np.argmax(gmid))    # strong side of the peak only
            ax.semilogy(gmid[sel], gmgds[sel], label=f"L = {L:g} um")
        ax.set_xlabel("gm/ID (1/V)")
        ax.set_ylabel("gm/gds")
        ax.set_title(f"{dev}, tt 27 C, {vlab} = {vds} V, VBS = 0")
        ax.grid(True, which="both", alpha=0.3)
        ax.legend(fontsize=8)
        fig.tight_layout()
        p = env.REPORTS / f"lut_gmgds_{dev}.png"
        fig.savefig(p, dpi=100)
        plt.close(fig)
        out.append(p)
    return out


def summary(L=1.0, vds=0.9) -> str:
    lines = [f"gm/ID ceiling (1/V), L = {L:g} um, VDS = {vds:g} V, VBS = 0, tt:"]
    lines.append(f"  {'device':16s}" + "".join(f"{t:>9g} C" for t in TEMPS))
    for dev in DEVICES:
        vals = [Lut.load(dev, "tt", t).gmid_max(L, vds) for t in TEMPS]
        lines.append(f"  {dev:16s}" + "".join(f"{v:11.2f}" for v in vals))
    lines.append(f"VGS (|VGS| PMOS) at gm/ID = 25 and 30, L = {L:g} um, VDS = {vds:g} V, VBS = 0:")
    pts = (("ss", -40), ("tt", 27), ("ff", 125))
    lines.append(f"  {'device':16s}" + "".join(f"{c + '/' + str(t):>26s}" for c, t in pts))
    for dev in DEVICES:
        row = f"  {dev:16s}"
        for c, t in pts:
            lut = Lut.load(dev, c, t)
            cells = []
            for g in (25, 30):
                try:
                    cells.append(f"{lut.vgs_for_gmid(g, L, vds):.3f}")
                except ValueError:
                    cells.append("  -  ")
            cells.append(f"(max {lut.gmid_max(L, vds):.1f})")
            row += f"{' / '.join(cells[:2]) + ' ' + cells[2]:>26s}"
        lines.append(row)
    return "\n".join(lines)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m adjudo.lut", description=__doc__.split("\n")[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    b = sub.add_parser("build", help="(re)build stale tables")
    b.add_argument("--force", action="store_true", help="rebuild every table")
    b.add_argument("--used", action="store_true", help="only the tables the flow's steps and the tests read "
                   "(the short form's corners and the sizing corner: used_pairs)")
    sub.add_parser("plots", help="write reports/lut_*.png")
    sub.add_parser("summary", help="print gm/ID ceilings and VGS at gm/ID = 25, 30")
    a = ap.parse_args(argv)
    try:
        if a.cmd == "build":
            r = build(force=a.force, pairs=used_pairs() if a.used else None)
            total = sum(p.stat().st_size for p in LUT_DIR.glob("*.npz"))
            print(f"lut: {r['built']} built, {r['fresh']} already fresh, {r['seconds']:.1f} s; "
                  f"{total / 1e6:.1f} MB in {LUT_DIR}")
        elif a.cmd == "plots":
            for p in plots():
                print(p)
        elif a.cmd == "summary":
            print(summary())
    except (LutError, SimError, env.KitError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
