"""Device mismatch of the sky130 1.8 V MOSFETs: sigma(Vth) and current factor vs area (Pelgrom).

    python -m adjudo.mismatch [--quick] [--samples N]

Runs Monte Carlo at the kit's `tt_mm` corner (mismatch only, process nominal) with the bench
`benches/mismatch_vth.sp`: one ngspice process per chunk of samples, each a seeded loop
(`setseed S; mc_source; op`) with seed S = base(device) + sample index, several processes in
parallel (`run_many`). Per sample and size it measures

* dVGS at constant current density J1 (moderate inversion) and J2 = 10 J1 (strong inversion) on a
  diode-connected device -- the constant-current threshold shift an input pair sees;
* the BSIM4 operating-point `[vth]` of the same device (at J1);
* dId/Id of a second device held at the nominal VGS(J1) (VDS = VGS);
* the current factor d(beta)/beta, separated from dVth by the two currents:
  dVGS(J) = dVth - (Id/gm)(J) * dbeta/beta  =>  dbeta/beta = (dVGS1 - dVGS2) / (a2 - a1), a = Id/gm.

It fits sigma = A / sqrt(W L) (through the origin, weighted by each sigma's sampling error) over the
main sizes, checks two off-aspect sizes (narrow, short) of about 1 um^2 against the fit, checks that
the seed is honoured (a replay of the first samples in a separate process is bit-identical, every
sample differs) and that mismatch_factor=0 gives zero spread, and writes
build/results/mismatch.json, reports/mismatch.md and reports/mismatch_pelgrom.png.
"""
from __future__ import annotations

import argparse
import json
import math
import re
import sys
import time
from pathlib import Path

import numpy as np

from . import results, env
from .ngspice import SimError, run_deck, run_many

BENCH = env.BENCHES / "mismatch_vth.sp"
CORNER = "tt_mm"
TEMP = 27.0

# Main sizes for the Pelgrom fit (W, L in um): W*L from 0.25 to 40 um^2.
SIZES = [(0.5, 0.5), (1, 1), (2, 1), (4, 2), (5, 4), (8, 4), (10, 4)]
# Off-aspect sizes of about 1 um^2, compared with the fit (narrow/short deviation), not fitted.
ASPECT = [(0.42, 2.4), (2.5, 0.4)]

# Device: (seed base, polarity, J1 in A per square W/L). J1 puts gm/Id at about 12-16 (moderate
# inversion, measured tt 27 C); J2 = 10*J1 (gm/Id 4-8).
DEVICES = {
    "nfet_01v8": dict(seed=10001, p=False, j1=1.0e-6),
    "nfet_01v8_lvt": dict(seed=20001, p=False, j1=1.0e-6),
    "pfet_01v8": dict(seed=30001, p=True, j1=0.25e-6),
    "pfet_01v8_lvt": dict(seed=40001, p=True, j1=0.1e-6),
}
J2_OVER_J1 = 10.0
CHUNK = 100   # samples per ngspice process


def model_avt(dev: str) -> float:
    """The kit's mismatch coefficient sw_mm_vth0_<dev> (V*um) read from models_global.spice."""
    f = env.combined_lib().parent / "continuous" / "models_global.spice"
    m = re.search(rf"sw_mm_vth0_sky130_fd_pr__{dev}\s*=\s*([-+0-9.eE]+)", f.read_text())
    if not m:
        raise SimError(f"sw_mm_vth0_sky130_fd_pr__{dev} not found in {f}")
    return float(m.group(1))


def model_geom(dev: str, w: float, l: float) -> float:
    """Geometry factor the kit multiplies the mismatch term by (copied from models_fet.spice):
    only nfet_01v8 has one (its delvto = swx_vth * (...)(...)(...), mismatch term inside swx_vth)."""
    if dev == "nfet_01v8":
        return (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)
    return 1.0


def _op(dev: str, inst: str, q: str) -> str:
    return f"@m.{inst}.msky130_fd_pr__{dev}[{q}]"


def make_deck(dev: str, sizes: list, *, seed0: int, n: int, vgs_nom: list | None,
              mismatch_factor: float | None = None) -> str:
    """Fill the bench template. vgs_nom None: diode instances only (for the nominal VGS)."""
    d = DEVICES[dev]
    lines, e1, e2, alt = [], [], [], []
    for k, (w, l) in enumerate(sizes):
        i1 = d["j1"] * w / l
        src = f"ID{k} d{k} 0" if d["p"] else f"ID{k} 0 d{k}"
        lines.append(f"{src} DC {i1:.6e}")
        lines.append(f"XD{k} d{k} d{k} 0 0 sky130_fd_pr__{dev} W={w} L={l} nf=1")
        if vgs_nom is not None:
            v = vgs_nom[k]
            lines.append(f"VG{k} g{k} 0 {v:.6f}")
            lines.append(f"VD{k} f{k} 0 {v:.6f}")
            lines.append(f"XF{k} f{k} g{k} 0 0 sky130_fd_pr__{dev} W={w} L={l} nf=1")
        e1.append(f'  echo "@@ vgs1_{k} $&v(d{k})"')
        e1.append(f'  echo "@@ vth1_{k} $&{_op(dev, f"xd{k}", "vth")}"')
        e1.append(f'  let gmid = {_op(dev, f"xd{k}", "gm")} / abs({_op(dev, f"xd{k}", "id")})')
        e1.append(f'  echo "@@ gmid1_{k} $&gmid"')
        if vgs_nom is not None:
            e1.append(f'  echo "@@ idf_{k} $&{_op(dev, f"xf{k}", "id")}"')
            e1.append(f'  echo "@@ vthf_{k} $&{_op(dev, f"xf{k}", "vth")}"')
        alt.append(f"  alter id{k} dc = {i1 * J2_OVER_J1:.6e}")
        e2.append(f'  echo "@@ vgs2_{k} $&v(d{k})"')
        e2.append(f'  let gmid = {_op(dev, f"xd{k}", "gm")} / abs({_op(dev, f"xd{k}", "id")})')
        e2.append(f'  echo "@@ gmid2_{k} $&gmid"')
    params = "" if mismatch_factor is None else f".param mismatch_factor={mismatch_factor:g}"
    rep = {"PARAMS": params, "DEVICES": "\n".join(lines), "SEED0": str(int(seed0)), "N": str(int(n)),
           "ECHO_J1": "\n".join(e1), "ALTER_J2": "\n".join(alt), "ECHO_J2": "\n".join(e2)}
    text = BENCH.read_text()
    for k, v in rep.items():
        text = text.replace(f"%%{k}%%", v)
    if re.search(r"%%[A-Z0-9_]+%%", text):
        raise ValueError("unfilled placeholder in " + str(BENCH))
    if seed0 < 1:
        raise ValueError("ngspice ignores seeds < 1 (the run would be random)")
    return text


def _arr(figs: dict, key: str) -> np.ndarray:
    v = figs[key]
    return np.atleast_1d(np.asarray(v, dtype=float))


def _check_seed_log(res) -> None:
    """ngspice ignores an invalid seed with only a warning: refuse such a run."""
    log = (res.workdir / "ngspice.log").read_text(errors="replace")
    if re.search(r"cannot use .* as seed|setseed.*ignored", log, re.I):
        raise SimError(f"{res.name}: ngspice ignored a seed (see {res.workdir / 'ngspice.log'})")


def _job(dev, sizes, *, seed0, n, vgs_nom, mmf=None, tag=""):
    return dict(deck=make_deck(dev, sizes, seed0=seed0, n=n, vgs_nom=vgs_nom, mismatch_factor=mmf),
                name=f"mismatch_{dev}{tag}", corner=CORNER, temp=TEMP)


def nominal_vgs(devs: list, sizes: list) -> dict:
    """Nominal VGS(J1) of each size (tt_mm with mismatch_factor=0, i.e. the tt model exactly)."""
    jobs = [_job(dev, sizes, seed0=1, n=1, vgs_nom=None, mmf=0, tag="_nomvgs") for dev in devs]
    res = run_many(jobs, label="mismatch nominal VGS", progress=False)
    return {dev: [float(_arr(r.figures, f"vgs1_{k}")[0]) for k in range(len(sizes))]
            for dev, r in zip(devs, res)}


def sample(dev: str, sizes: list, vgs_nom: list, *, first: int, n: int, mmf=None, tag="") -> dict:
    """Run samples first..first+n-1 of one device in one process (for tests and replays)."""
    r = run_deck(**_job(dev, sizes, seed0=DEVICES[dev]["seed"] + first, n=n, vgs_nom=vgs_nom,
                        mmf=mmf, tag=tag))
    _check_seed_log(r)
    return _collect([r], len(sizes))


def _collect(results: list, nsizes: int) -> dict:
    keys = ["seed"] + [f"{q}_{k}" for k in range(nsizes)
                       for q in ("vgs1", "vth1", "gmid1", "idf", "vthf", "vgs2", "gmid2")]
    return {key: np.concatenate([_arr(r.figures, key) for r in results]) for key in keys}


def sigma_ci(x: np.ndarray) -> tuple[float, float]:
    """Sample std (ddof=1) and its standard error for a normal population."""
    n = len(x)
    s = float(np.std(x, ddof=1))
    return s, s / math.sqrt(2 * (n - 1))


def fit_pelgrom(area: np.ndarray, sig: np.ndarray, err: np.ndarray) -> dict:
    """Weighted LSQ of sig = A / sqrt(area) through the origin; A, its error, chi2/dof, residuals."""
    x = 1 / np.sqrt(area)
    wgt = 1 / err ** 2
    a = float(np.sum(wgt * x * sig) / np.sum(wgt * x * x))
    a_err = float(1 / math.sqrt(np.sum(wgt * x * x)))
    res = sig - a * x
    dof = max(1, len(sig) - 1)
    chi2 = float(np.sum(res ** 2 * wgt) / dof)
    return dict(A=a, A_err=a_err, chi2_dof=chi2, rel_resid=[float(v) for v in res / (a * x)])


def analyse(dev: str, sizes: list, data: dict, nom: dict) -> list:
    """Per-size statistics; nom is the same run with mismatch_factor=0 (one sample)."""
    out = []
    for k, (w, l) in enumerate(sizes):
        g = lambda q: data[f"{q}_{k}"]
        n0 = lambda q: float(nom[f"{q}_{k}"][0])
        dv1 = g("vgs1") - n0("vgs1")
        dv2 = g("vgs2") - n0("vgs2")
        dvth = g("vth1") - n0("vth1")
        dvthf = g("vthf") - n0("vthf")
        did = g("idf") / n0("idf") - 1
        a1, a2 = 1 / n0("gmid1"), 1 / n0("gmid2")
        dbeta = (dv1 - dv2) / (a2 - a1)
        if DEVICES[dev]["p"]:   # report shifts of |VGS|; ngspice already prints a pmos [vth] as |Vth|
            dv1, dv2 = -dv1, -dv2
        row = dict(W=w, L=l, WL=w * l, n=len(dv1),
                   vgs1_nom=n0("vgs1"), vgs2_nom=n0("vgs2"), vth_nom=n0("vth1"),
                   gmid1=n0("gmid1"), gmid2=n0("gmid2"), id1=abs(n0("idf")))
        for name, x, scale in (("dvgs1", dv1, 1e3), ("dvgs2", dv2, 1e3), ("dvth_op", dvth, 1e3),
                               ("dvth_op_f", dvthf, 1e3), ("did_id", did, 100), ("dbeta", dbeta, 100)):
            s, e = sigma_ci(x * scale)
            row[f"sigma_{name}"] = s
            row[f"sigma_{name}_err"] = e
            row[f"mean_{name}"] = float(np.mean(x * scale))
        # consistency: dId/Id at fixed VGS ~ -(gm/Id) dVth
        row["did_pred"] = row["gmid1"] * row["sigma_dvth_op_f"] / 10  # mV * 1/V -> %
        row["corr_vgs_vth"] = float(np.corrcoef(dv1, dvth)[0, 1])
        # dVGS(J1) per unit of d[vth] (1 for a pure threshold shift) and how much of the apparent
        # dbeta/beta is tied to dVth (|corr| ~ 1: a Vth-dependent effect, not an independent term)
        row["slope_vgs1_vth"] = float(np.polyfit(dvth, dv1, 1)[0])
        row["slope_vgs2_vth"] = float(np.polyfit(dvth, dv2, 1)[0])
        row["corr_beta_vth"] = float(np.corrcoef(dbeta, dvth)[0, 1])
        out.append(row)
    return out


def run(quick: bool = False, samples: int | None = None, progress: bool = True) -> dict:
    env.pdk_root()
    t0 = time.time()
    n = samples or (30 if quick else 1000)
    sizes = SIZES + ASPECT
    devs = list(DEVICES)
    vnom = nominal_vgs(devs, sizes)
    nw = env.nworkers()
    # chunks of at most CHUNK samples, at least enough to keep the workers busy
    nchunks = max(1, min(math.ceil(n / 5), max(math.ceil(n / CHUNK), math.ceil(nw * 2 / len(devs)))))
    bounds = np.linspace(0, n, nchunks + 1).astype(int)
    jobs, meta = [], []
    for dev in devs:
        base = DEVICES[dev]["seed"]
        jobs.append(_job(dev, sizes, seed0=base, n=3, vgs_nom=vnom[dev], mmf=0, tag="_mmf0"))
        meta.append((dev, "mmf0"))
        jobs.append(_job(dev, sizes, seed0=base, n=2, vgs_nom=vnom[dev], tag="_replay"))
        meta.append((dev, "replay"))
        for a, b in zip(bounds[:-1], bounds[1:]):
            jobs.append(_job(dev, sizes, seed0=base + a, n=b - a, vgs_nom=vnom[dev], tag=f"_{a}"))
            meta.append((dev, "mc"))
    res = run_many(jobs, label="mismatch MC", progress=progress)
    for r in res:
        _check_seed_log(r)
    out = dict(corner=CORNER, temp=TEMP, samples=n, quick=quick, commit=env.git_commit(),
               j2_over_j1=J2_OVER_J1, method=__doc__.strip().splitlines()[0], devices={})
    for dev in devs:
        rs = [r for r, m in zip(res, meta) if m[0] == dev]
        kinds = [m[1] for m in meta if m[0] == dev]
        nom = _collect([rs[kinds.index("mmf0")]], len(sizes))
        rep = _collect([rs[kinds.index("replay")]], len(sizes))
        mc = _collect([r for r, kd in zip(rs, kinds) if kd == "mc"], len(sizes))
        seeds = mc["seed"].astype(int)
        assert list(seeds) == list(range(DEVICES[dev]["seed"], DEVICES[dev]["seed"] + n)), "seed order"
        # checks: mismatch_factor=0 -> no spread and equal to nominal VGS; replay identical; all differ
        zero_spread = max(float(np.ptp(nom[k])) for k in nom if k != "seed")
        zero_vs_nom = max(abs(float(nom[f"vgs1_{k}"][0]) - vnom[dev][k]) for k in range(len(sizes)))
        replay_diff = max(float(np.max(np.abs(rep[k] - mc[k][:2]))) for k in rep)
        # every sample differs (rows of all sizes' VGS: one 6-digit figure alone can collide)
        rows = np.stack([mc[f"vgs1_{k}"] for k in range(len(sizes))], axis=1)
        distinct = len(np.unique(rows, axis=0)) == n
        stats = analyse(dev, sizes, mc, nom)
        main = [s for s in stats if (s["W"], s["L"]) in SIZES]
        fits = {}
        for q in ("dvgs1", "dvgs2", "dvth_op", "did_id", "dbeta"):
            fits[q] = fit_pelgrom(np.array([s["WL"] for s in main]),
                                  np.array([s[f"sigma_{q}"] for s in main]),
                                  np.array([s[f"sigma_{q}_err"] for s in main]))
        big = [s for s in main if s["WL"] >= 2]
        fits["dvgs1_wl_ge_2"] = fit_pelgrom(np.array([s["WL"] for s in big]),
                                            np.array([s["sigma_dvgs1"] for s in big]),
                                            np.array([s["sigma_dvgs1_err"] for s in big]))
        a = fits["dvgs1"]["A"]
        for s in stats:
            s["pelgrom_pred_dvgs1"] = a / math.sqrt(s["WL"])
            s["dev_from_fit"] = s["sigma_dvgs1"] / s["pelgrom_pred_dvgs1"] - 1
            s["model_sigma_vth"] = 1e3 * model_avt(dev) * model_geom(dev, s["W"], s["L"]) / math.sqrt(s["WL"])
        # independence of the instances' draws: largest |correlation| of dVGS1 between sizes
        m = np.array([mc[f"vgs1_{k}"] for k in range(len(sizes))])
        c = np.corrcoef(m)
        maxcorr = float(np.max(np.abs(c[~np.eye(len(sizes), dtype=bool)])))
        out["devices"][dev] = dict(
            seed_first=int(seeds[0]), seed_last=int(seeds[-1]), j1_per_sq=DEVICES[dev]["j1"],
            kit_sw_mm_vth0_mV_um=1e3 * model_avt(dev), sizes=stats, fits=fits,
            checks=dict(mmf0_max_spread=zero_spread, mmf0_vs_nominal=zero_vs_nom,
                        replay_max_diff=replay_diff, all_samples_distinct=bool(distinct),
                        max_abs_corr_between_instances=maxcorr))
    out["seconds"] = time.time() - t0
    out["workers"] = nw
    return out


def write_outputs(out: dict) -> None:
    # a characterisation, not a spec row: no records, the figures ride in `info`
    results.write("mismatch", [], form="quick" if out.get("quick") else "full", info=out)
    env.REPORTS.mkdir(parents=True, exist_ok=True)
    plot(out, env.REPORTS / "mismatch_pelgrom.png")
    env.write_report(env.REPORTS / "mismatch.md", report_md(out))


def plot(out: dict, path: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axs = plt.subplots(1, 2, figsize=(11, 4.6))
    colors = dict(zip(out["devices"], ["C0", "C1", "C2", "C3"]))
    for dev, d in out["devices"].items():
        c = colors[dev]
        main = [s for s in d["sizes"] if (s["W"], s["L"]) in [tuple(x) for x in SIZES]]
        asp = [s for s in d["sizes"] if s not in main]
        for ax, q, unit in ((axs[0], "dvgs1", "mV"), (axs[1], "did_id", "%")):
            x = np.array([1 / math.sqrt(s["WL"]) for s in main])
            y = np.array([s[f"sigma_{q}"] for s in main])
            e = np.array([s[f"sigma_{q}_err"] for s in main])
            f = d["fits"][q]
            ax.errorbar(x, y, e, fmt="o", color=c, ms=4, capsize=2,
                        label=f"{dev}: A={f['A']:.2f} {unit}·µm")
            xx = np.linspace(0, x.max() * 1.05, 20)
            ax.plot(xx, f["A"] * xx, "-", color=c, lw=1)
            xa = [1 / math.sqrt(s["WL"]) for s in asp]
            ax.plot(xa, [s[f"sigma_{q}"] for s in asp], "x", color=c, ms=7)
    axs[0].set_ylabel("σ(ΔVGS) at constant Id = J1·W/L  [mV]")
    axs[1].set_ylabel("σ(ΔId/Id) at fixed VGS(J1)  [%]")
    for ax in axs:
        ax.set_xlabel("1/√(W·L)  [1/µm]")
        ax.set_xlim(left=0)
        ax.set_ylim(bottom=0)
        ax.grid(alpha=0.3)
        ax.legend(fontsize=8, loc="upper left")
    fig.suptitle(f"sky130 mismatch, {out['corner']} {out['temp']:g} °C, {out['samples']} samples/size "
                 f"(o fitted sizes, x off-aspect ~1 µm²)", fontsize=10)
    fig.tight_layout()
    fig.savefig(path, dpi=100)
    plt.close(fig)


def report_md(out: dict) -> str:
    L = ["# Device mismatch (Pelgrom) — sky130 1.8 V MOSFETs", "",
         f"Generated by `python -m adjudo.mismatch{' --quick' if out['quick'] else ''}` "
         f"(commit {out['commit']}); figures in `build/results/mismatch.json`, plot "
         f"`reports/mismatch_pelgrom.png`.",
         f"Corner `{out['corner']}` (mismatch only), {out['temp']:g} °C, {out['samples']} samples per size, "
         f"seed = base + sample index (one `setseed; mc_source; op` loop per process, processes in "
         f"parallel: their number does not change a figure; run time and workers in the JSON).", "",
         "Constant-current ΔVGS: diode-connected device at Id = J1·W/L (moderate inversion) and "
         f"{out['j2_over_j1']:g}·J1 (strong). `[vth]` is the BSIM4 operating-point threshold "
         "(`von`: includes DIBL/body effect at the bias, and the mismatch `delvto`), so its *spread* equals "
         "the model's ΔVth; its nominal value depends on VDS. ΔId/Id: a second instance at the nominal "
         "VGS(J1), VDS = VGS. Δβ/β from the two currents: Δβ/β = (ΔVGS1 − ΔVGS2)/(Id/gm|2 − Id/gm|1). "
         "Fits: σ = A/√(WL) through the origin, weighted, over the main sizes (W·L 0.25–40 µm²).", "",
         "## Pelgrom coefficients", "",
         "| device | J1 (A/sq) | gm/Id @J1 (1 µm²) | A_VT ΔVGS@J1 (mV·µm) | χ²/dof | A_VT, W·L ≥ 2 (χ²/dof) | A ΔVGS@10·J1 | "
         "A_VT [vth] | kit sw_mm_vth0 | A ΔId/Id @VGS(J1) (%·µm) | A_β (%·µm) | W·L for σ(pair) = 4 mV |",
         "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for dev, d in out["devices"].items():
        f = d["fits"]
        fb = f["dvgs1_wl_ge_2"]
        s1 = next(s for s in d["sizes"] if s["W"] == 1 and s["L"] == 1)
        L.append(f"| {dev} | {d['j1_per_sq']:.2g} | {s1['gmid1']:.1f} | "
                 f"**{f['dvgs1']['A']:.2f} ± {f['dvgs1']['A_err']:.2f}** | {f['dvgs1']['chi2_dof']:.1f} | "
                 f"{fb['A']:.2f} ({fb['chi2_dof']:.1f}) | "
                 f"{f['dvgs2']['A']:.2f} | {f['dvth_op']['A']:.2f} | {d['kit_sw_mm_vth0_mV_um']:.2f} | "
                 f"{f['did_id']['A']:.1f} | {f['dbeta']['A']:.3f} | {2 * (max(f['dvgs1']['A'], fb['A']) / 4) ** 2:.1f} µm² |")
    L += ["", "## Per size (σ of ΔVGS at J1 in mV; dev = deviation from the fit; model = kit formula)", "",
          "| device | W/L | W·L | σ ΔVGS@J1 | σ ΔVGS@10J1 | σ Δ[vth] | model σVth | dev from fit | "
          "σ ΔId/Id (%) | gm/Id·σVth (%) | ΔVGS@J1/Δ[vth] | σ Δβ/β (%) | corr(Δβ, ΔVth) |",
          "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for dev, d in out["devices"].items():
        for s in d["sizes"]:
            tag = "" if (s["W"], s["L"]) in [tuple(x) for x in SIZES] else " *"
            L.append(f"| {dev} | {s['W']:g}/{s['L']:g}{tag} | {s['WL']:.3g} | "
                     f"{s['sigma_dvgs1']:.2f} ± {s['sigma_dvgs1_err']:.2f} | {s['sigma_dvgs2']:.2f} | "
                     f"{s['sigma_dvth_op']:.2f} | {s['model_sigma_vth']:.2f} | {100 * s['dev_from_fit']:+.0f} % | "
                     f"{s['sigma_did_id']:.2f} | {s['did_pred']:.2f} | {s['slope_vgs1_vth']:.3f} | "
                     f"{s['sigma_dbeta']:.3f} | {s['corr_beta_vth']:+.2f} |")
    L += ["", "`*` off-aspect (narrow 0.42/2.4, short 2.5/0.4), not in the fit.", "", "## Checks", "",
          "| device | seeds | mmf=0 spread (V/A) | replay max diff | all samples distinct | "
          "max \\|corr\\| between instances |", "|---|---|---|---|---|---|"]
    for dev, d in out["devices"].items():
        c = d["checks"]
        L.append(f"| {dev} | {d['seed_first']}–{d['seed_last']} | {c['mmf0_max_spread']:.1e} | "
                 f"{c['replay_max_diff']:.1e} | {c['all_samples_distinct']} | "
                 f"{c['max_abs_corr_between_instances']:.2f} |")
    L += ["", NOTES, ""]
    return "\n".join(L)


NOTES = """## Notes

- The kit models mismatch of the 1.8 V devices as a threshold shift only: `delvto` gets
  `sw_mm_vth0_<dev> * mismatch_factor * AGAUSS(0,1,1) / sqrt(l*w*mult)` (models_fet.spice); there is no
  mobility/current-factor mismatch term. The measured Δβ/β is therefore not an independent term: it
  is ~100 % correlated with ΔVth (last column), i.e. the Vth-dependence of the mobility model, and
  ΔId/Id at a fixed VGS equals gm/Id · ΔVGS. Treat A_β as 0 for hand analysis.
- pfet_01v8_lvt: a constant-current ΔVGS is only ~0.88-0.90 of its Δ[vth] (0.82-0.84 at the short
  and smallest devices, less again at 10·J1), so the offset an input pair sees follows A ≈ 9.7 mV·µm,
  not the kit's 10.9. The other three have ΔVGS/Δ[vth] = 0.98-1.01.
- nfet_01v8 multiplies its mismatch term by the geometry factor
  (0.008·8/L+0.992)(0.035·7/W+0.965)(0.001·56/(WL)+0.999) (1.99 at 0.5/0.5, 1.35 at 1/1, 1.00 at 8/4):
  its σ is not Pelgrom (large χ²): small and narrow devices are worse (`dev from fit`; 0.42/2.4 is
  +52 %), and the `model σVth` column (kit formula) matches the measurement at every size. For
  nfet_01v8 use σ = 3.36 mV·µm × factor / √(WL); the plain fits give 3.8 (all sizes) and 3.6 (W·L ≥ 2).
  The other three follow A/√(WL) within the sampling error (χ² ≈ 1-2), narrow/short included
  (pfet_01v8_lvt short 2.5/0.4: −8 %, from its lower ΔVGS/Δ[vth]).
- The last table column is W·L per device for σ(ΔVGS) = 4 mV of a *pair* (two devices:
  σ = √2·A/√(WL)), with the larger of the two fits; the offset of the whole WTA is out of scope here.
- ngspice silently ignores `setseed 0` and negative seeds (warning "Cannot use 0 as seed!") and the
  run is random: the module refuses such logs.
"""


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--quick", action="store_true", help="30 samples per size")
    ap.add_argument("--samples", type=int, help="samples per size (default 1000, quick 30)")
    a = ap.parse_args(argv)
    out = run(quick=a.quick, samples=a.samples)
    write_outputs(out)
    for dev, d in out["devices"].items():
        f = d["fits"]
        print(f"{dev:15s} A_VT(dVGS@J1) = {f['dvgs1']['A']:.2f} +- {f['dvgs1']['A_err']:.2f} mV*um "
              f"(chi2/dof {f['dvgs1']['chi2_dof']:.1f}), A([vth]) = {f['dvth_op']['A']:.2f}, "
              f"A_beta = {f['dbeta']['A']:.3f} %*um, kit {d['kit_sw_mm_vth0_mV_um']:.2f}")
    print(f"{out['seconds']:.0f} s; wrote {env.RESULTS / 'mismatch.json'}, {env.REPORTS / 'mismatch.md'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
