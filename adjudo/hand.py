"""Hand analysis figures of the first milestone, computed from the sized devices and our LUTs.

    python -m adjudo.hand            # writes reports/hand-figures.md, which reports/hand-analysis.md quotes

This is a designer's spreadsheet, not a simulator: square-law-free estimates built from the
operating points that ngspice gave the LUT (VGS at a current, gm/ID, gds) and from the measured
mismatch coefficients. The benches measure the real figures.
"""
from __future__ import annotations

import math
import sys

from . import sizing
from .benches.common import LSB, form_corners
from .lut import Lut, LutError

CORNERS = form_corners("short")     # spec/spec.yaml forms.short
K_Q = 8.617e-5          # Boltzmann / q, V/K


def _lut(model, c, t, cache={}):
    k = (model, c, t)
    if k not in cache:
        cache[k] = Lut.load(model, corner=c, temp=t)
    return cache[k]


def vgs_at(d: sizing.Device, ids: float, c: str, t: float, vds: float, vbs: float) -> float:
    lut = _lut(d.model, c, t)
    return sizing._vgs_for_idw(lut, ids / d.W, d.L, vds, max(-0.8, min(0.0, vbs)))


def gmid_at(d: sizing.Device, ids: float, c: str, t: float, vds: float, vbs: float) -> float:
    lut = _lut(d.model, c, t)
    vbs = max(-0.8, min(0.0, vbs))
    v = sizing._vgs_for_idw(lut, ids / d.W, d.L, vds, vbs)
    return lut.lookup("gm", d.L, v, vds, vbs) / lut.lookup("id", d.L, v, vds, vbs)


def headroom(r: dict, vdd: float = 1.8) -> list[dict]:
    """Input-range margins per corner at the two ends of the range (fixed nominal bias current)."""
    out = []
    for arr in ("wta", "lta"):
        dv = {d.name: d for d in r["arrays"][arr]}
        i1 = r["notes"]["id1_" + arr]
        m1, m6, m2, m4 = dv["m1"], dv["m6"], dv["m2"], dv["m4"]
        for c, t in CORNERS:
            vdsat6 = max(2.0 / gmid_at(m6, i1, c, t, 0.2, 0.0), 4 * K_Q * (t + 273.15))
            vdsat1 = max(2.0 / gmid_at(m1, i1, c, t, 0.3, 0.0), 4 * K_Q * (t + 273.15))
            vdsat4 = max(2.0 / gmid_at(m4, i1, c, t, 0.3, 0.0), 4 * K_Q * (t + 273.15))
            if arr == "wta":
                # low end: CN = vin - VGS1 (body at VSS: VBS = -CN) must leave the tail its Vdsat
                cn = 0.0
                for _ in range(5):
                    cn = 0.5 - vgs_at(m1, i1, c, t, 0.6, -cn)
                low = cn - vdsat6
                # high end: A = VDD - VSG2 - Vdsat4 must stay above CN + Vdsat1
                cnh = 0.0
                for _ in range(5):
                    cnh = 1.3 - vgs_at(m1, i1, c, t, 0.3, -cnh)
                a = vdd - vgs_at(m2, i1, c, t, 0.25, 0.0) - vdsat4
                high = a - cnh - vdsat1
            else:
                # high end: CN = vin + VSG1 (n-well on VDD: VSB = VDD - CN, reverse) must leave the
                # pfet tail its Vdsat
                def cn_at(vin, vds):
                    cn = vin + 0.4
                    for _ in range(5):
                        cn = vin + vgs_at(m1, i1, c, t, vds, -min(max(vdd - cn, 0.0), 0.8))
                    return cn
                cn = cn_at(1.3, 0.6)
                high = vdd - cn - vdsat6
                cnl = cn_at(0.5, 0.3)
                a = vgs_at(m2, i1, c, t, 0.25, 0.0) + vdsat4
                low = cnl - a - vdsat1
            out.append({"array": arr, "corner": f"{c}/{t:g}", "margin_low": low, "margin_high": high,
                        "vdsat_tail": vdsat6})
    return out


def offset(r: dict, avt: dict) -> list[dict]:
    """Pelgrom input-referred offset sigma of a pair of cells: M1, the mirror (M2/M3) and the sink M7."""
    out = []
    for arr in ("wta", "lta"):
        dv = {d.name: d for d in r["arrays"][arr]}
        g1 = dv["m1"].op["gmid"]

        def sv(d):
            return avt[d.model] * 1e-3 / math.sqrt(d.W * d.L)

        parts = {"M1": sv(dv["m1"]),
                 "M2/M3 mirror": sv(dv["m2"]) * dv["m2"].op["gmid"] / g1,
                 "M7 sink": sv(dv["m7"]) * dv["m7"].op["gmid"] / g1 * dv["m7"].ids / dv["m1"].ids}
        # a pair of cells: each device appears twice (sqrt 2); the mirror twice per cell (in and out)
        tot = math.sqrt(2 * (parts["M1"] ** 2 + 2 * parts["M2/M3 mirror"] ** 2 + parts["M7 sink"] ** 2))
        out.append({"array": arr, **{k: v for k, v in parts.items()}, "sigma": tot})
    return out


def delay(r: dict, vdd: float = 1.8, cl: float = 0.1e-12) -> list[dict]:
    """1-LSB delay estimate: the current difference one LSB makes among 8 cells sharing CN slews the
    output over 90 % of the supply; the steering removes s*I of the tail once the winner is high."""
    out = []
    for arr in ("wta", "lta"):
        dv = {d.name: d for d in r["arrays"][arr]}
        i1 = r["notes"]["id1_" + arr]
        s = r["inputs"]["ratios"][arr]["steer"]
        for c, t in CORNERS:
            g = gmid_at(dv["m1"], i1, c, t, 0.6, -0.3 if arr == "wta" else 0.0)
            ratio = math.exp(g * LSB)
            itot = max(8 * i1 - s * i1, 0.5 * i1)
            di = itot * (ratio - 1) / (7 + ratio)
            di0 = 8 * i1 * (ratio - 1) / (7 + ratio)
            c_out = cl * 1.15
            out.append({"array": arr, "corner": f"{c}/{t:g}", "gmid1": g, "dI_before": di0, "dI_after": di,
                        "t_lo": c_out * 0.9 * vdd / di0, "t_hi": c_out * 0.9 * vdd / di})
    return out


def power(r: dict, vdd: float = 1.8) -> list[dict]:
    out = []
    for arr in ("wta", "lta"):
        i1 = r["notes"]["id1_" + arr]
        q = r["inputs"]["ratios"][arr]
        # per cell: tail 1, sink alpha, bias diode d (IBIAS/8), cascode-bias branch d/8, keep-alive,
        # the steering current s of the one high cell shared by 8 cells, and the tail-tracking copies
        # (copy x the tail: by KCL at CN the copies of the M1 and steering currents sum to copy x T0)
        dio = float(q.get("diode", 1.0))
        copy = float(r["inputs"].get("steering", {}).get(arr, {}).get("copy", 0.0))
        per = i1 * (1 + q["alpha"] + dio + dio / 8 + q["keep"] + q["steer"] / 8 + copy)
        out.append({"array": arr, "i_cell": per, "p_cell": per * vdd})
    return out


BIAS_GATED = ("m6", "m7", "ms4", "ms5", "mb2")   # current sources whose gate is the bias rail


def leakage(r: dict, vdd: float = 1.8) -> float:
    """Off-state bound: with PD the bias rail (VBN / VBP) sits at its supply rail, and every path from
    VDD to VSS in an array runs through one of the bias-gated current sources (tail, sink, steering
    tail, keep-alive, cascode-bias feed). Bound: each at VGS = 0 with the full supply across it."""
    tot = 0.0
    for arr in ("wta", "lta"):
        for d in r["arrays"][arr]:
            if d.name not in BIAS_GATED:
                continue
            lut = _lut(d.model, "tt", 27)
            n = 1 if d.name.startswith("mb") else 8
            tot += n * d.W * lut.lookup("id", d.L, 0.0, vdd, 0.0)
    return tot


def _figure(L: list, what: str, fn, *args) -> list:
    """fn(*args) as a list of rows; a figure our tables cannot give (a device outside the LUT's grid, a
    gm/ID out of reach) is written into the report as not computed, with the reason, and named on stderr:
    the rest of the hand analysis still runs."""
    try:
        return list(fn(*args))
    except (ValueError, LutError) as e:
        L.append(f"**Not computed: {what}** ({e}).")
        print(f"hand: {what} not computed: {e}", file=sys.stderr)
        return []


def tables(r: dict) -> str:
    avt = r["inputs"]["avt_mv_um"]
    c, t = r["inputs"]["sizing_corner"]
    L = [f"# Hand-analysis figures (generated by `make hand`)", "",
         f"From design sizes of commit {sizing.env.git_commit()} (sizing corner {c}/{t} C), our LUTs and the "
         "measured A_VT. Estimates, not measurements: the benches measure.", "",
         "## Input-range headroom at the ends of the range (fixed nominal bias current)", "",
         "WTA: at 0.5 V, CN = 0.5 - VGS1 (body effect included) minus the tail's saturation voltage; at 1.3 V, "
         "the mirror node A = VDD - VSG2 - Vdsat4 minus CN + Vdsat1. LTA: the duals. Vdsat = max(2/(gm/ID), 4 kT/q). "
         "Negative = the device leaves saturation.", "",
         "| array | corner | margin at 0.5 V | margin at 1.3 V | tail Vdsat |", "|---|---|---|---|---|"]
    for h in _figure(L, "the input-range headroom", headroom, r):
        L.append(f"| {h['array'].upper()} | {h['corner']} | {h['margin_low'] * 1e3:+.0f} mV | "
                 f"{h['margin_high'] * 1e3:+.0f} mV | {h['vdsat_tail'] * 1e3:.0f} mV |")
    L += ["", "## Input-referred offset sigma of two cells (Pelgrom, tt)", "",
          "| array | M1 | mirror device (referred) | sink (referred) | pair sigma |", "|---|---|---|---|---|"]
    for o in _figure(L, "the offset sigma", offset, r, avt):
        L.append(f"| {o['array'].upper()} | {o['M1'] * 1e3:.2f} mV | {o['M2/M3 mirror'] * 1e3:.2f} mV | "
                 f"{o['M7 sink'] * 1e3:.2f} mV | **{o['sigma'] * 1e3:.2f} mV** |")
    L += ["", "## 1-LSB delay estimate", "",
          "The current difference 1 LSB makes between the winner and a loser sharing CN, exp((gm/ID)_1 LSB) "
          "in weak inversion, slews 1.15 x C_L over 90 % of VDD; before and after the steering removes s I_D1.", "",
          "| array | corner | (gm/ID)_1 | dI before / after steering | delay estimate |", "|---|---|---|---|---|"]
    for d in _figure(L, "the 1-LSB delay estimate", delay, r):
        L.append(f"| {d['array'].upper()} | {d['corner']} | {d['gmid1']:.1f} | {d['dI_before'] * 1e9:.0f} / "
                 f"{d['dI_after'] * 1e9:.0f} nA | {d['t_lo'] * 1e9:.0f} .. {d['t_hi'] * 1e9:.0f} ns |")
    L += ["", "## Power per cell (branch currents at balance, IBIAS included)", "",
          "| array | current per cell | power per cell |", "|---|---|---|"]
    for p in _figure(L, "the power per cell", power, r):
        L.append(f"| {p['array'].upper()} | {p['i_cell'] * 1e6:.2f} uA | {p['p_cell'] * 1e6:.1f} uW |")
    leak = _figure(L, "the off-state leakage bound", lambda x: [leakage(x)], r)
    L += ["", "## Off-state leakage bound, both arrays, tt/27 C: "
          + (f"**{leak[0] * 1e9:.2f} nA**" if leak else "not computed (above)"), "",
          "Every VDD-to-VSS path of an array runs through a bias-gated current source (tail, sink, steering "
          "tail, keep-alive, cascode-bias feed); with PD their gates sit at the rail. Bound: each at VGS = 0 "
          "with the full supply across it, channel current from our LUT (junction leakage not included).", ""]
    return "\n".join(L)


def main() -> int:
    r = sizing.run(out_params=sizing.env.BUILD / "hand_sizes.spice", out_report=sizing.env.BUILD / "hand_sizing.md")
    text = tables(r)
    sizing.env.write_report(sizing.env.REPORTS / "hand-figures.md", text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
