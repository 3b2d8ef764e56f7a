"""gm/ID sizing as code (`make size`): the paper's method on our own SKY130 lookup tables.

Reads spec/sizing.yaml, dimensions every device of the WTA cell (M1..M8), its steering cell
(Ms1..Ms5), the array bias branch, and the full NMOS/PMOS dual for the LTA, and writes
design/sizes.spice (.param lines the netlists use) and reports/sizing.md.

Method (reference 000, section 4.3): GBW and C_L fix gm1; gm/ID of M1 fixes I_D1; the topology fixes
every other current as a multiple of I_D1; each device's gm/ID and L then give ID/W from the LUT and
so W. L is not taken from the paper's 3 um SOI W/L ratios (shown for comparison only) but from:
  - 'tail':   the tail mirror family (tail, sink, steering tail, bias diode), L from l_tail in
              spec/sizing.yaml: headroom at the ends of the input range (Early voltage reported);
  - 'offset': the input and mirror devices, shortest L whose area meets the offset budget (Pelgrom);
  - a number: fixed (cascodes, switches);
  - 'same:<dev>': matched to another device (mirrors share L);
and W of a mirror output is 'ratio:<dev>' times its input's W, as a designer draws it.
"""
from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from . import env
from .lut import Lut

# Paper's W/L for comparison only (3 um SOI): Tables 2, 3 and 5.
PAPER_WL = {
    "wta": {"m1": 128, "m2": 85, "m3": 85, "m4": 85, "m5": 85, "m6": 35, "m7": 35, "m8": 35,
            "ms1": 200, "ms2": 85, "ms3": 85, "ms4": 170, "ms5": 35},
    "lta": {"m1": 300, "m2": 35, "m3": 35, "m4": 35, "m5": 35, "m6": 85, "m7": 85, "m8": 85},
}

# Our reading of the cascoded WTA cell (paper Fig. 3) and its steering cell (Fig. 2); connections in
# design/wta_cell.spice and design/lta_cell.spice (the N/P dual). `cur` is the drain current in units
# of I_D1 (the per-cell tail current, M1's current at balance): a number, or a key of `ratios` in
# spec/sizing.yaml. vds is a magnitude; vbs is signed as for an nfet (reverse bias < 0) for both types,
# the LUT's convention ('input': derived from the input level).
# L rules: 'knob:<dev>' (per array, l_rules in sizing.yaml), 'tail' (l_tail in sizing.yaml), 'offset'/'offset_mirror' (Pelgrom budget), a number, 'same:<dev>'.
# W rules: 'lut' (from ID/W at the device's gm/ID and L), 'ratio:<dev>:<k>' (a mirror leg, k a number
# or a key of `ratios`), as a designer draws mirrors from one unit.
DEVICES = [
    # name  WTA model        LTA model        role                                     gmid     cur      vds   vbs      L                W
    ("m1", "nfet_01v8_lvt", "pfet_01v8_lvt", "input (LTA: n-well on VDD)", "m1",   1.0,     0.6,  "input", "knob:m1",     "lut"),
    ("m6", "nfet_01v8",     "pfet_01v8",     "tail on CN (low-Vdsat: works at |VDS| ~ 0.05 V)", "other", 1.0, 0.1, 0.0,    "tail",          "lut"),
    ("m8", "nfet_01v8",     "pfet_01v8",     "bias diode VBN/VBP (takes IBIAS/8)",     "other", "diode", 0.6, 0.0,     "same:m6",       "ratio:m6:diode"),
    ("m7", "nfet_01v8",     "pfet_01v8",     "output sink (source, LTA): alpha + b",   "vt", "alpha_b", 0.9, 0.0,   "vt",       "vt:alpha_b"),
    ("m9", "nfet_01v8",     "pfet_01v8",     "mirror bias b on A (fast mirror node)",  "vt", "b",     1.2, 0.0,     "vt",       "vt:b"),
    ("mb2", "nfet_01v8",    "pfet_01v8",     "feeds the cascode-bias diode MB1",       "other", "diode", 0.9, 0.0,     "same:m6",       "ratio:m6:diode"),
    ("ms4", "nfet_01v8",    "pfet_01v8",     "steering tail on SN (steer / nsteer: Ms3 multiplies by nsteer)", "vt", "steer_n", 0.6, 0.0, "vt", "vt:steer_n"),
    ("ms5", "nfet_01v8",    "pfet_01v8",     "steering keep-alive on P (keep / nsteer)", "vt", "keep_n", 0.6, 0.0,     "vt",       "vt:keep_n"),
    ("m2", "pfet_01v8_lvt", "nfet_01v8_lvt", "mirror input (low-headroom cascode)",    "other", 1.0,    0.25, 0.0,     "offset_mirror", "lut"),
    ("m3", "pfet_01v8_lvt", "nfet_01v8_lvt", "mirror output",                          "other", 1.0,    0.25, 0.0,     "same:m2",       "ratio:m2:1"),
    ("m4", "pfet_01v8_lvt", "nfet_01v8_lvt", "cascode, mirror input side",             "other", 1.0,    0.4,  -0.25,    1.0,             "lut"),
    ("m5", "pfet_01v8_lvt", "nfet_01v8_lvt", "cascode, output side",                   "other", 1.0,    0.6,  -0.25,    "same:m4",       "ratio:m4:1"),
    ("mb1", "pfet_01v8_lvt", "nfet_01v8_lvt", "cascode-bias diode: VCP = VDD - VSG",   "vcp",   "diode",    0.9,  0.0,     4.0,             "lut"),
    ("ms1", "nfet_01v8_lvt", "pfet_01v8_lvt", "steering input (gate OUT; stability, steering.yaml)", "other", "steer_n", 0.6, -0.3, "fixed:ms1", "fixed:ms1"),
    ("mr",  "nfet_01v8_lvt", "pfet_01v8",     "Ms1 degeneration, triode (gate VDD / VSS)", "other", "steer_n", 0.2, -0.3,  "fixed:mr",    "fixed:mr"),
    ("ms2", "pfet_01v8_lvt", "nfet_01v8_lvt", "steering mirror diode (small: fast P node)", "other", "steer_n", 0.6, 0.0,   "fixed:ms23",  "fixed:ms23"),
    ("ms3", "pfet_01v8_lvt", "nfet_01v8_lvt", "steering mirror output into CN (nsteer x Ms2)", "other", "steer", 0.9, 0.0, "same:ms2",      "ratio:ms2:nsteer"),
    # tail-tracking bias: 1/4 copies of the output branch and of the steering current into the diode MT
    ("m3b", "pfet_01v8_lvt", "nfet_01v8_lvt", "copy of the output mirror into VT",     "other", "copy", 0.25, 0.0,     "same:m3",       "ratio:m3:copy"),
    ("m5b", "pfet_01v8_lvt", "nfet_01v8_lvt", "cascode of the copy (replica of M5)",   "other", "copy", 0.6,  -0.25,   "same:m5",       "ratio:m5:copy"),
    ("ms3b", "pfet_01v8_lvt", "nfet_01v8_lvt", "copy of the steering current into VT", "other", "copy", 0.9, 0.0,      "same:ms3",      "ratio:ms3:copy"),
    ("mt", "nfet_01v8",     "pfet_01v8",     "tail-tracking diode VT (one per array)", "vt", "mt",   0.6,  0.0,     "vt",       "vt:mt"),
]

SWAP = {"nfet_01v8": "pfet_01v8", "pfet_01v8": "nfet_01v8",
        "nfet_01v8_lvt": "pfet_01v8_lvt", "pfet_01v8_lvt": "nfet_01v8_lvt"}


@dataclass
class Device:
    array: str
    name: str
    model: str
    role: str
    gmid: float
    ids: float
    vds: float
    vbs: float
    L: float = 0.0
    W: float = 0.0
    nf: int = 1
    op: dict = field(default_factory=dict)
    why_l: str = ""

    @property
    def param(self) -> str:
        return f"{self.array}_{self.name}"


class SizingError(RuntimeError):
    pass


def load_inputs(path: Path | None = None) -> dict:
    path = Path(path or env.SPEC / "sizing.yaml")
    try:
        d = yaml.safe_load(path.read_text())
        p = d["paper"]
        g = d["design"]["gbw"]
        if not (isinstance(g, (int, float)) and g > 0):
            raise SizingError(f"{path}: design.gbw must be a positive number, not {g!r}")
        for k in ("gbw", "cl", "gmid_m1", "gmid_other"):
            if not (isinstance(p[k], (int, float)) and p[k] > 0):
                raise SizingError(f"{path}: paper.{k} must be a positive number, not {p[k]!r}")
        corner, temp = d["sizing_corner"]
        float(temp)
        for k in ("supply", "vin_mid", "bits", "gain_margin", "offset_sigma"):
            float(d[k])
        for k in ("m1", "other", "vcp"):
            v = d["gmid"][k]
            for x in (v.values() if isinstance(v, dict) else [v]):
                if not float(x) > 0:
                    raise SizingError(f"{path}: gmid.{k} must be positive, not {x!r}")
        for arr in ("wta", "lta"):
            for k in ("alpha", "steer", "keep", "diode"):
                if not float(d["ratios"][arr][k]) > 0:
                    raise SizingError(f"{path}: ratios.{arr}.{k} must be positive")
            float(d["l_tail"][arr])
            st = d["steering"][arr]
            for k in ("ms1", "mr", "ms23"):
                w, l = (float(x) for x in st[k])
                if not (w > 0 and l > 0):
                    raise SizingError(f"{path}: steering.{arr}.{k} needs a positive [W, L] in um")
            for k in ("cc", "copy", "mt", "b"):
                if not float(st[k]) > 0:
                    raise SizingError(f"{path}: steering.{arr}.{k} must be positive")
        d["l_grid"] = sorted(float(x) for x in d["l_grid"])
    except (OSError, yaml.YAMLError, KeyError, TypeError, ValueError) as e:
        raise SizingError(f"{path}: malformed sizing inputs: {e!r}") from e
    return d


def design_gbw(inp: dict, array: str) -> float:
    """The design GBW of an array: design.gbw, or design.gbw_<array> where one is given (the two arrays
    sit at different points of their power-delay fronts, reports/pareto_<array>.md)."""
    return float(inp["design"].get(f"gbw_{array}", inp["design"]["gbw"]))


def _round_w(w: float) -> float:
    return max(0.42, math.ceil(w * 200.0 - 1e-6) / 200.0)   # 5 nm grid, kit minimum 0.42 um


def size_array(inp: dict, array: str, luts: dict) -> tuple[list[Device], dict]:
    p = inp["paper"]
    gm1 = 2 * math.pi * design_gbw(inp, array) * p["cl"]
    def gmid_of(key, model):
        v = inp["gmid"].get(key, inp["gmid"]["other"])
        return float(v[model] if isinstance(v, dict) else v)

    m1_model = DEVICES[0][1 if array == "wta" else 2]
    gm1_m1 = gmid_of("m1", m1_model)
    id1 = gm1 / gm1_m1
    vdd = float(inp["supply"])
    swing = 0.9 * vdd
    a_need = inp["gain_margin"] * 2 ** inp["bits"] * swing / (inp["input_range"][1] - inp["input_range"][0])
    devs: dict[str, Device] = {}
    gm1_paper = 2 * math.pi * p["gbw"] * p["cl"]
    notes = {"gm1": gm1, "id1": id1, "a_need": a_need, "gm1_paper": gm1_paper, "id1_paper": gm1_paper / gm1_m1}

    def lut_of(model):
        if model not in luts:
            corner, temp = inp["sizing_corner"]
            luts[model] = Lut.load(model, corner=corner, temp=float(temp))
        return luts[model]

    ratios = {k: float(v) for k, v in inp["ratios"][array].items()}
    ratios["copy"] = float(inp["steering"][array]["copy"])
    ratios["b"] = float(inp["steering"][array]["b"])
    ratios["alpha_b"] = ratios["alpha"] + ratios["b"]
    # steering mirror gain: Ms3 = nsteer x Ms2, so the sensing branch (Ms2, Ms1, MR, Ms4, Ms5) carries
    # 1/nsteer of the current Ms3 steers into CN (steer + keep tail units)
    ratios["nsteer"] = float(inp["steering"][array].get("nsteer", 1))
    ratios["steer_n"] = ratios["steer"] / ratios["nsteer"]
    ratios["keep_n"] = ratios["keep"] / ratios["nsteer"]
    # the copies carry copy x (T0 + 8 b u) with u = the VT unit: MT is (2 + 2b)/2 x the calibrated width
    # mt: MT's width in tail widths at copy = 1/4 (calibrated: the copies' gain at their drain voltage);
    # the copies carry 8 copy (T0/8)(1 + b), so MT scales with copy / (1/4)
    # MT carries the copies: 8 copy (T0/8)(1 + b) = 8 copy (1 + b) tail units; mt: calibration gain
    ratios["mt"] = float(inp["steering"][array]["mt"]) * (1 + ratios["b"]) * 8 * ratios["copy"]

    def factor(k):
        return ratios[k] if isinstance(k, str) and k in ratios else float(k)

    for (name, wmodel, lmodel, role, gk, cur, vds, vbs, lrule, wrule) in DEVICES:
        model = wmodel if array == "wta" else lmodel
        ids = id1 * factor(cur)
        d = Device(array, name, model, role, gmid_of(gk, model), ids, vds, 0.0)
        lut = lut_of(model)
        # body bias of the input: the nfet input sits on CN = vin - vgs (body at VSS); the LTA's pfet
        # input on CN = vin + vsg with its n-well on VDD (VSB = CN - VDD, reverse, lta_cell.spice).
        if vbs == "input":
            v = 0.0
            for _ in range(4):
                vgs = lut.vgs_for_gmid(d.gmid, 1.0, vds, -v)
                v = (vdd - inp["vin_mid"] - vgs) if model.startswith("pfet") else (inp["vin_mid"] - vgs)
                v = min(max(0.0, v), 0.8)     # the LUT's body-bias grid ends at 0.8 V
            d.vbs = -v   # LUT convention: reverse body bias is negative (nfet sense; pfet VSB)
        else:
            d.vbs = float(vbs)
        # channel length ('knob:<dev>': per-array rule from l_rules in spec/sizing.yaml)
        if isinstance(lrule, str) and lrule.startswith("knob:"):
            lrule = inp["l_rules"][lrule[5:]][array]
        if isinstance(lrule, str) and lrule.startswith("fixed:"):
            d.L = float(inp["steering"][array][lrule[6:]][1])
            d.why_l = "fixed (steering.yaml: loop stability, reports/steering.md)"
        elif isinstance(lrule, (int, float)):
            d.L, d.why_l = float(lrule), "fixed (cascode/steering: speed over gain)"
        elif lrule.startswith("same:"):
            ref = devs[lrule[5:]]
            d.L, d.why_l = ref.L, f"matched to {ref.name.upper()}"
        elif lrule == "vt":
            # the VT family (MT and the devices it biases: sink M7, M9, steering tail Ms4, keep-alive Ms5)
            # works in moderate/strong inversion at gm/ID `gmid.vt` and L `l_vt`: their ratios to MT then
            # hold at any drain voltage (in weak inversion DIBL makes the current exponential in VDS: Ms4
            # on SN at 0.38 V against MT at 0.62 V carried 21 % less than drawn at ss/-40 C)
            d.L = float(inp.get("l_vt", inp["l_tail"])[array])
            d.why_l = "l_vt (VT family)"
        elif lrule == "tail":
            # the tail group (tail, sink, steering tail, bias diodes: one mirror family, one L) takes
            # the L set per array in spec/sizing.yaml (l_tail): the tail must stay saturated at
            # |VDS| ~ 0.05 V (CN at the ends of the input range, ss/-40 C), which wants weak inversion
            # and a long L (low DIBL). Its Early voltage against the precision need is reported.
            d.L = float(inp["l_tail"][array])
            vea_need = a_need / (gm1_m1 * 7 / 8)
            o = lut.at_gmid(d.gmid, d.L, 0.9, d.vbs)
            vea = o["gm_gds"] / o["gmid"]
            d.why_l = (f"l_tail (headroom); V_ea {vea:.1f} V "
                       f"{'>=' if vea >= vea_need else '<'} {vea_need:.1f} V of the uncascoded-sink gain estimate")
        elif lrule in ("offset", "offset_mirror"):
            # Offset between two cells: sigma^2 = 2 (s1^2 + 2 sm^2 + s7^2), s1 of M1, sm of each mirror
            # device (M2, M3) referred by gm2/gm1, s7 of the sink referred by gm7/gm1. Budget: M1 half
            # of the per-cell variance (s1 = sigma/2), each mirror device a tenth (sm = sigma/sqrt(10)),
            # the sink what is left (checked in reports/hand-analysis.md).
            avt = inp["avt_mv_um"][model] * 1e-3
            sig = inp["offset_sigma"]
            need = sig / 2 if lrule == "offset" else sig / math.sqrt(10) * gm1_m1 / d.gmid
            area_need = (avt / need) ** 2
            fixed_l = (inp.get("l_rules", {}).get(name) or {}).get(array) if lrule == "offset_mirror" else None
            if fixed_l is not None:
                # a fixed L (l_rules) and W widened to the offset area where the LUT's W falls short:
                # the mirror node's capacitance is what the offset needs and no more (the grid of L
                # would otherwise overshoot the area by up to 1.5x)
                d.L = float(fixed_l)
                o = lut.at_gmid(d.gmid, d.L, vds, d.vbs)
                w = max(ids / o["id_w"], area_need / d.L)
                d.why_l = f"l_rules ({d.L:g} um); W*L {w * d.L:.1f} um^2 >= {area_need:.1f} needed (offset)"
                d.W_offset = w
            for L in ([] if fixed_l is not None else inp["l_grid"]):
                o = lut.at_gmid(d.gmid, L, vds, d.vbs)
                w = ids / o["id_w"]
                if w * L >= area_need and w >= 0.42:
                    d.L, d.why_l = L, f"offset: W*L {w * L:.1f} um^2 >= {area_need:.1f} needed"
                    break
            else:
                if fixed_l is None:
                    raise SizingError(f"{array}.{name}: no L in {inp['l_grid']} meets the offset area {area_need:.1f} um^2")
        else:
            raise SizingError(f"unknown L rule {lrule!r}")
        # width
        if wrule == "lut" and getattr(d, "W_offset", None):
            d.W = _round_w(d.W_offset)
        elif wrule == "lut":
            o = lut.at_gmid(d.gmid, d.L, vds, d.vbs)
            d.W = _round_w(ids / o["id_w"])
        elif wrule.startswith("vt:"):
            # the VT family's width rule: current density read at L = 4 um and W scaled by L/4 (I ~ W/L in
            # strong inversion). The rule the drawn sizes were made with; the tables reach 10 um (issue 24,
            # for the hand analysis) but the rule is kept so that design/sizes.spice does not move.
            lq = min(d.L, VT_L_RULE)
            o = lut.at_gmid(d.gmid, lq, 0.6, 0.0)
            w = id1 * factor(wrule[3:]) / o["id_w"] * d.L / lq
            if w < 0.42:
                # narrower than the kit allows: the minimum width and a longer L in proportion (strong
                # inversion: I ~ W/L); the small keep-alive and mirror-bias currents need no better
                d.L = round(d.L * 0.42 / w, 2)
                d.why_l += f"; L x{0.42 / w:.2f} for a W of 0.42 um"
                w = 0.42
            d.W = _round_w(w)
        elif wrule.startswith("fixed:"):
            d.W = _round_w(float(inp["steering"][array][wrule[6:]][0]))
        else:
            _, ref, k = wrule.split(":")
            d.W = _round_w(devs[ref].W * factor(k))
        d.nf = max(1, math.ceil(d.W / 8.0 - 1e-9))
        devs[name] = d
    _match_fingers(devs, float(inp["steering"][array]["copy"]), array, ratios["nsteer"])
    _drawable(devs)
    for d in devs.values():
        # operating point at the drawn size: the gm/ID the drawn W actually gives at I_D
        lut = lut_of(d.model)
        lq = min(d.L, VT_L_RULE)    # as the width rule above: a longer device is reported at 4 um x W 4/L
        idw = d.ids / (d.W * lq / d.L)
        vg = _vgs_for_idw(lut, idw, lq, d.vds, d.vbs)
        q = {k: lut.lookup(k, lq, vg, d.vds, d.vbs) for k in ("id", "gm", "gds", "cgg", "vth")}
        d.op = {"vgs": vg, "gm": q["gm"] * d.W * lq / d.L, "gds": q["gds"] * d.W * lq / d.L, "gmid": q["gm"] / q["id"],
                "ft": q["gm"] / (2 * math.pi * q["cgg"]), "vth": q["vth"], "gm_gds": q["gm"] / q["gds"],
                "ceiling": lut.gmid_max(lq, d.vds, d.vbs)}
    return list(devs.values()), notes


VT_L_RULE = 4.0    # um: the L the VT family's width rule reads the tables at (see size_array)
DRAW_GRID = 0.01    # um: Magic's device generator centres each finger, so it draws widths and lengths on
#                     2 x the 5 nm manufacturing grid (it rounds 7.995 -> 8.000, L 1.105 -> 1.110)


def _on_draw_grid(x: float) -> float:
    return math.ceil(x / DRAW_GRID - 1e-6) * DRAW_GRID


def _drawable(devs: dict) -> None:
    """Sizes the layout draws exactly: every finger W/nf and every L on the generator's 10 nm grid
    (rounded up), W = nf x finger; a copy keeps its master's finger. What is simulated is what is
    drawn, so LVS can hold sizes to far less than one grid step (layout/netgen_setup.tcl)."""
    finger = {}
    for name, d in devs.items():
        if name not in COPIES:
            finger[name] = _on_draw_grid(d.W / d.nf)
    for name, d in devs.items():
        f = finger[COPIES[name]] if name in COPIES else finger[name]
        d.W = round(f * d.nf, 6)
        d.L = round(_on_draw_grid(d.L), 6)


# a copy is the same finger as its master, drawn fewer times; a mirror pair shares its finger count
COPIES = {"m3b": "m3", "m5b": "m5", "ms3b": "ms3"}
PAIRS = {"m3": "m2", "m5": "m4", "ms3": "ms2"}


def _match_fingers(devs: dict, copy: float, array: str, nsteer: float = 1.0) -> None:
    """Finger counts such that every copy (M3B, M5B, MS3B) is its master's finger drawn copy x nf
    times and every mirror pair has equal fingers. Layout draws fingers of W/nf and the netlists pass
    nf: a copy of narrower fingers than its master is a different device (narrow-width threshold
    shift; the first extraction of the copies showed the decided WTA output 0.3 V lower than the
    schematic, which had simulated single wide devices)."""
    for c, m in COPIES.items():
        dc, dm = devs[c], devs[m]
        k = dc.nf / copy
        if abs(k - round(k)) > 1e-6:
            raise SizingError(f"{array}.{c}: copy {copy} x nf of {m.upper()} is not a whole number of fingers "
                              f"({dc.nf} / {copy}); choose copy = 1/n")
        dm.nf = max(dm.nf, int(round(k)))
        while dm.W / dm.nf > 8.0 + 1e-9:         # keep fingers <= 8 um: grow both
            dc.nf += 1
            dm.nf = int(round(dc.nf / copy))
        dc.W = _round_w(dm.W / dm.nf * dc.nf)
        devs[PAIRS[m]].nf = dm.nf
    # the steering mirror Ms2:Ms3 = 1:nsteer is drawn as fingers of one width, Ms3 having nsteer x as many
    n = nsteer
    if abs(n - round(n)) > 1e-9 or n < 1:
        raise SizingError(f"{array}: nsteer {n} must be a whole number >= 1 (Ms3 = nsteer fingers of Ms2's)")
    n = int(round(n))
    d3, d2, d3b = devs["ms3"], devs["ms2"], devs["ms3b"]
    while d3.nf % n or abs(d3.nf * copy - round(d3.nf * copy)) > 1e-6:
        d3.nf += 1
    d3b.nf = int(round(d3.nf * copy))
    d3b.W = _round_w(d3.W / d3.nf * d3b.nf)
    d2.nf = d3.nf // n
    if n > 1 and d2.W / d2.nf < 0.42:
        raise SizingError(f"{array}: Ms2 finger {d2.W / d2.nf:.3f} um < 0.42 um (nsteer {n}, nf {d2.nf})")


def _vgs_for_idw(lut, idw: float, L: float, vds: float, vbs: float) -> float:
    lo, hi = 0.0, 1.8
    for _ in range(60):
        m = 0.5 * (lo + hi)
        if lut.lookup("id", L, m, vds, vbs) < idw:
            lo = m
        else:
            hi = m
    return 0.5 * (lo + hi)


def region(d: Device) -> str:
    r = d.op["gmid"] / max(d.op["ceiling"], 1e-9)
    return "weak" if r > 0.8 else ("moderate" if r > 0.35 else "strong")


def write_params(arrays: dict, notes: dict, inp: dict, path: Path) -> None:
    lines = ["* Device sizes generated by `make size` (adjudo/sizing.py) from spec/sizing.yaml and our",
             "* gm/ID lookup tables. Do not edit: change spec/sizing.yaml and re-run `make size`.",
             f"* sizing corner {inp['sizing_corner'][0]} {inp['sizing_corner'][1]} C; "
             "gm1 = " + ", ".join(f"{a.upper()} {notes['gm1_' + a] * 1e6:.2f} uS" for a in arrays),
             ]
    for arr, devs in arrays.items():
        lines.append(f"* {arr.upper()}")
        for d in devs:
            lines.append(f".param {d.param}_w = {d.W:.3f} {d.param}_l = {d.L:.3f} {d.param}_nf = {d.nf}")
        lines.append(f".param {arr}_id1 = {notes['id1_' + arr]:.6e} {arr}_ibias = {notes['ibias_' + arr]:.6e}")
        lines.append(f".param {arr}_cl_w = {inp['cl_mim'][0]} {arr}_cl_l = {inp['cl_mim'][1]}")
        cc = float(inp["steering"][arr]["cc"])
        lines.append(f".param {arr}_cc_w = {cc:g} {arr}_cc_l = {cc:g}")
    path.write_text("\n".join(lines) + "\n")


def write_report(arrays: dict, notes: dict, inp: dict, path: Path) -> None:
    p = inp["paper"]
    c, t = inp["sizing_corner"]
    out = ["# Sizing (generated by `make size`)", "",
           f"Commit {env.git_commit()}, sizing corner **{c}, {t} C**, supply {inp['supply']} V, "
           f"common input level {inp['vin_mid']} V.", "",
           f"- The paper's point: GBW = {p['gbw'] / 1e6:g} MHz, C_L = {p['cl'] * 1e12:g} pF -> gm1 = 2 pi GBW C_L = "
           f"**{notes['gm1_paper'] * 1e6:.2f} uS**, I_D1 = gm1 / (gm/ID)_1 = " + ", ".join(
               f"{a.upper()} **{notes['id1_paper_' + a] * 1e6:.3f} uA**" for a in arrays) +
           f" (with the paper's gm/ID {p['gmid_m1']:g}: {notes['gm1_paper'] / p['gmid_m1'] * 1e6:.2f} uA)",
           "- The shipped design point: " + ", ".join(
               f"{a.upper()} GBW = {design_gbw(inp, a) / 1e6:g} MHz -> gm1 = **{notes['gm1_' + a] * 1e6:.2f} uS**"
               for a in arrays) + " (why: spec/sizing.yaml `design`)",
           "- I_D1 = gm1 / (gm/ID)_1, the per-cell tail current: " + ", ".join(
               f"{a.upper()} **{notes['id1_' + a] * 1e6:.3f} uA**" for a in arrays) +
           " (the paper's gm/ID " + f"{p['gmid_m1']:g} would give " + ", ".join(
               f"{notes['gm1_' + a] / p['gmid_m1'] * 1e6:.2f} uA" for a in arrays) + ")",
           f"- precision gain needed (paper eq. 1, {inp['bits']} bits, margin {inp['gain_margin']}): "
           f"A_v0 >= {notes['a_need']:.0f}",
           f"- gm/ID used at the sizing corner (the paper's {p['gmid_m1']:g} / {p['gmid_other']:g} mapped onto "
           f"SKY130, why in spec/sizing.yaml): M1 {inp['gmid']['m1']}, others {inp['gmid']['other']}",
           f"- current ratios to I_D1 (sink alpha, steering tail s, keep-alive k, bias diode d): "
           + "; ".join(f"{a.upper()} {r['alpha']}/{r['steer']}/{r['keep']}/{r['diode']}" for a, r in inp['ratios'].items()),
           "- IBIAS per array = 8 d I_D1: " + ", ".join(f"{a.upper()} {notes['ibias_' + a] * 1e6:.2f} uA" for a in arrays), ""]
    for arr, devs in arrays.items():
        out += [f"## {arr.upper()}", "",
                "| device | model | role | gm/ID target | gm/ID drawn | I_D (uA) | W (um) | L (um) | nf | "
                "gm (uS) | gds (nS) | gm/gds | fT (MHz) | VGS (V) | region | L chosen by | paper W/L |",
                "|" + "---|" * 17]
        for d in devs:
            out.append(
                f"| {d.name.upper()} | {d.model} | {d.role} | {d.gmid:.1f} | {d.op['gmid']:.1f} | "
                f"{d.ids * 1e6:.3f} | {d.W:.2f} | {d.L:.2f} | {d.nf} | {d.op['gm'] * 1e6:.2f} | "
                f"{d.op['gds'] * 1e9:.2f} | {d.op['gm_gds']:.0f} | {d.op['ft'] / 1e6:.0f} | {d.op['vgs']:.3f} | "
                f"{region(d)} | {d.why_l} | {PAPER_WL.get(arr, {}).get(d.name, '-')} |")
        out.append("")
    out += ["The paper's W/L belong to a 3 um SOI process and are shown for comparison only.",
            "VGS is |VGS| for pfets; gm, gds, fT are read from our LUT at the drawn W and I_D.", ""]
    env.write_report(path, "\n".join(out))


def run(inputs: Path | None = None, out_params: Path | None = None, out_report: Path | None = None) -> dict:
    inp = load_inputs(inputs)
    luts: dict = {}
    arrays, notes = {}, {}
    for arr in ("wta", "lta"):
        arrays[arr], n = size_array(inp, arr, luts)
        notes.update({"gm1_" + arr: n["gm1"], "a_need": n["a_need"], "id1_" + arr: n["id1"],
                      "gm1_paper": n["gm1_paper"], "id1_paper_" + arr: n["id1_paper"],
                      "ibias_" + arr: 8 * float(inp["ratios"][arr]["diode"]) * n["id1"]})
    out_params = Path(out_params or env.DESIGN / "sizes.spice")
    out_report = Path(out_report or env.REPORTS / "sizing.md")
    write_params(arrays, notes, inp, out_params)
    write_report(arrays, notes, inp, out_report)
    return {"arrays": arrays, "notes": notes, "inputs": inp}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="gm/ID sizing")
    ap.add_argument("--inputs", type=Path)
    ap.add_argument("--params", type=Path)
    ap.add_argument("--report", type=Path)
    a = ap.parse_args(argv)
    try:
        r = run(a.inputs, a.params, a.report)
    except (SizingError, ValueError, FileNotFoundError, RuntimeError) as e:
        print(f"size: ERROR: {e}", file=sys.stderr)
        return 1
    n = r["notes"]
    print(f"paper point: gm1 = {n['gm1_paper'] * 1e6:.2f} uS, I_D1 = {n['id1_paper_wta'] * 1e6:.3f} uA (WTA), "
          f"{n['id1_paper_lta'] * 1e6:.3f} uA (LTA); shipped: gm1 = {n['gm1_wta'] * 1e6:.2f} / {n['gm1_lta'] * 1e6:.2f} uS, "
          f"I_D1 = {n['id1_wta'] * 1e6:.3f} / {n['id1_lta'] * 1e6:.3f} uA; "
          f"{sum(len(v) for v in r['arrays'].values())} devices sized -> design/sizes.spice, reports/sizing.md")
    return 0


if __name__ == "__main__":
    sys.exit(main())
