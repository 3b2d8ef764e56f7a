"""Shared machinery of the bias-block benches (issue 4): startup, trim, offstate, refcurve.

The device under test is design/bias.spice (`bias VDD VSS PD T0 T1 T2 IBW IBL`). Its outputs drive
loads standing in for the arrays' IBIAS pins:
  * `--load array` (default): the real arrays design/wta8.spice and design/lta8.spice (with their
    cells and sizes.spice), inputs at 0.9 V except input 1 (WTA +50 mV, LTA -50 mV): IBW feeds the WTA's nfet diode VBN, IBL drains
    the LTA's pfet diode VBP, with the arrays' own gate and wiring capacitance;
  * `--load diode`: one diode-connected device of each array's bias diode size (wta M8, lta M8).
A 0 V source in series with each output (VMW, VML, bench instruments) measures IBW and IBL; the
arrays sit on their own supply so the bias block's own supply current is measured alone.

Start-up is simulated as a transient from all nodes at 0 V (`uic`), with the supply ramped by an
ideal source: an operating-point analysis could land on either state of the self-biased loop
(ngspice's DC solution at ss/-40 C is not reliable here), and a real power-up starts from zero.

Planted faults, in a copy of bias.spice written under build/variants/<fault>/, never in design/:
`startup_open`: the start-up branch opened (the kick device MSK's drain cut from PG);
`bias_mw_x2`: the WTA output mirror MW twice as wide (twice the WTA's bias current; the power row
must FAIL on it, issue 13).
"""
from __future__ import annotations

import argparse
import os

import re
from pathlib import Path

import numpy as np

from .. import env, results
from ..ngspice import SimError
from . import common as C

FAULTS = ("startup_open", "bias_mw_x2")


def _from_spec() -> tuple[int, float]:
    """(trim_code, supply) of spec/spec.yaml: the shipped default trim code and the supply."""
    from ..spec import SpecError, load_spec
    doc = load_spec()
    code = doc.get("trim_code")
    if not isinstance(code, int) or isinstance(code, bool) or not 0 <= code <= 7:
        raise SpecError(f"spec/spec.yaml: trim_code must be a 3-bit code 0..7, not {code!r}")
    return code, float(doc["supply"])


NOMINAL_CODE, VDD = _from_spec()     # spec/spec.yaml `trim_code` (T2 T1 T0) and `supply`
VIN = 0.9
VSTEP = 0.05     # input 1 of the WTA 50 mV above the rest, of the LTA 50 mV below


def sizes_params() -> dict:
    """The .param values of design/sizes.spice (wta_ibias, lta_ibias, ...)."""
    return C.params_of(env.DESIGN / "sizes.spice")


def bias_params() -> dict:
    return C.params_of(env.DESIGN / "bias.spice")


def bias_file(fault: str | None) -> Path:
    src = env.DESIGN / "bias.spice"
    if not fault:
        return src
    if fault not in FAULTS:
        raise SimError(f"unknown bias fault {fault!r} ({' | '.join(FAULTS)})")
    results.track(src)
    text = src.read_text()
    if fault == "startup_open":
        new, n = re.subn(r"^(XMSK\s+)PG(\s)", r"\1SU_OPEN\2", text, flags=re.M | re.I)
        what, line = "start-up kick MSK's drain opened", "'XMSK PG ...'"
    else:   # bias_mw_x2: the WTA output mirror MW twice as wide (twice the fingers): twice IBW
        new, n = re.subn(r"^(XMW\s.*)$", lambda m: m.group(1).replace("bias_mw", "(2*bias_mw)"), text,
                         count=1, flags=re.M | re.I)
        n = n if "(2*bias_mw)" in new else 0
        what, line = "WTA output mirror MW doubled", "'XMW ... bias_mw ...'"
    if n != 1:
        raise SimError(f"fault {fault}: no {line} line in design/bias.spice")
    d = env.BUILD / "variants" / fault
    d.mkdir(parents=True, exist_ok=True)
    out = d / "bias.spice"
    new = f"* planted fault {fault}: {what} (copy of {src})\n" + new
    return env.write_if_changed(out, new)


BIAS_PEX = {"pex_rc": "build/layout/bias/bias.pex_rc.spice", "pex_c": "build/layout/bias/bias.pex_c.spice"}


def bias_netlist_source() -> Path | None:
    """$ADJUDO_BIAS_NETLIST (bench option --bias-netlist): an extracted bias netlist (`pex_rc`, `pex_c` or a
    path, e.g. the extraction of a planted layout fault) used instead of design/bias.spice."""
    v = os.environ.get("ADJUDO_BIAS_NETLIST", "").strip()
    if not v or v == "design":
        return None
    p = Path(BIAS_PEX.get(v, v))
    p = p if p.is_absolute() else env.ROOT / p
    if not p.is_file():
        raise SimError(f"bias netlist {p} not found (ADJUDO_BIAS_NETLIST={v!r}; run `python -m adjudo.signoff pex bias`)")
    if not re.search(r"^\.subckt\s+bias\s", p.read_text(), re.M | re.I):
        raise SimError(f"{p}: no .subckt bias")
    return p


def netlist(fault: str | None, load: str) -> str:
    src = bias_netlist_source()
    if src and fault:
        raise SimError(f"fault {fault!r} applies to design/bias.spice, not to {src}")
    lines = [f'.include "{env.DESIGN / "sizes.spice"}"', f'.include "{src or bias_file(fault)}"']
    if load == "array":
        lines += C.netlist(["wta", "lta"], bias=False).splitlines()[1:]     # the arrays (design/ or extracted), sizes already in
    return "\n".join(lines)


def code_bits(code: int) -> tuple[int, int, int]:
    return code & 1, (code >> 1) & 1, (code >> 2) & 1


def dut(tag: str, vdd_node: str, pd_node: str, code: int | None, load: str,
        tnodes: tuple[str, str, str] | None = None, vdd: float = VDD) -> str:
    """One bias block instance `XB<tag>` with its trim sources (or given nodes), ammeters and loads.

    The loads' supply is `vddl_<tag>`, following the bias block's supply (a separate source so that
    the block's own supply current is measured alone)."""
    L = []
    if tnodes is None:
        b = code_bits(code)
        tnodes = tuple(f"t{i}_{tag}" for i in range(3))
        # trim inputs: 1.8 V logic, driven from the block's own supply level (ideal, bench)
        for i in range(3):
            L.append(f"ET{i}_{tag} {tnodes[i]} 0 {vdd_node} 0 {b[i]}")
    L.append(f"XB{tag} {vdd_node} 0 {pd_node} {tnodes[0]} {tnodes[1]} {tnodes[2]} ibw_{tag} ibl_{tag} bias")
    L.append(f"VMW_{tag} ibw_{tag} ibwl_{tag} 0")
    L.append(f"VML_{tag} ibll_{tag} ibl_{tag} 0")
    L.append(f"EVL_{tag} vddl_{tag} 0 {vdd_node} 0 1")
    if load == "array":
        # one clear winner / loser (input 1), not an 8-way tie whose slow drift would move the pins
        ins = " ".join(["vin_w"] + ["vin_b"] * 7)
        L.append(f"XW{tag} vddl_{tag} 0 ibwl_{tag} {ins} " + " ".join(f"w{tag}_{i}" for i in range(1, 9)) + " wta8")
        ins = " ".join(["vin_l"] + ["vin_b"] * 7)
        L.append(f"XL{tag} vddl_{tag} 0 ibll_{tag} {ins} " + " ".join(f"l{tag}_{i}" for i in range(1, 9)) + " lta8")
    elif load == "diode":
        L.append(f"XDW{tag} ibwl_{tag} ibwl_{tag} 0 0 sky130_fd_pr__nfet_01v8 W={{wta_m8_w}} L={{wta_m8_l}}")
        L.append(f"XDL{tag} ibll_{tag} ibll_{tag} vddl_{tag} vddl_{tag} sky130_fd_pr__pfet_01v8 W={{lta_m8_w}} L={{lta_m8_l}}")
    else:
        raise ValueError(f"load must be array or diode, not {load!r}")
    return "\n".join(L)


def common_sources() -> str:
    return f"VINB vin_b 0 {VIN}\nVINW vin_w 0 {VIN + VSTEP}\nVINL vin_l 0 {VIN - VSTEP}"


def arg_parser(doc: str):
    ap = C.arg_parser(doc, code=False, ideal=False)
    ap.add_argument("--load", choices=("array", "diode"), default="array",
                    help="what the outputs drive: the real arrays (default) or one diode each")
    ap.add_argument("--workers", type=int, default=None, help="parallel ngspice processes (default nproc)")
    ap.add_argument("--bias-netlist", action=_BiasFrom, default=os.environ.get("ADJUDO_BIAS_NETLIST"),
                    metavar="SRC", help="bias netlist: design (default) | pex_rc | pex_c | a path (sets $ADJUDO_BIAS_NETLIST)")
    return ap


class _BiasFrom(argparse.Action):
    def __call__(self, parser, ns, value, option_string=None):
        os.environ["ADJUDO_BIAS_NETLIST"] = value
        setattr(ns, self.dest, value)


def read_table(path: Path, ncols: int) -> np.ndarray:
    """wrdata output: columns (t, v1, t, v2, ...) -> array [t, v1, v2, ...]."""
    if not Path(path).is_file():
        raise SimError(f"no waveform file {path}")
    d = np.loadtxt(path, ndmin=2)
    if d.shape[1] != 2 * ncols:
        raise SimError(f"{path}: {d.shape[1]} columns, expected {2 * ncols}")
    return np.column_stack([d[:, 0]] + [d[:, 2 * i + 1] for i in range(ncols)])


def settle_time(t: np.ndarray, y: np.ndarray, t0: float, tol: float = 0.02,
                final_window: float = 2e-6) -> tuple[float, float]:
    """(final value, time after t0 of the last excursion beyond +-tol*|final|).

    The final value is the mean over the last `final_window` seconds."""
    fin = float(np.mean(y[t >= t[-1] - final_window]))
    bad = np.nonzero((t >= t0) & (np.abs(y - fin) > tol * abs(fin)))[0]
    if len(bad) == 0:
        return fin, 0.0
    i = bad[-1]
    if i + 1 >= len(t):
        return fin, float(t[-1] - t0)
    return fin, float(t[i + 1] - t0)
