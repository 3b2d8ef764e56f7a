"""Shared machinery of the core-level benches (issue 4): core_startup, core_step, sequence, offstate.

The device under test is design/adjudo_core.spice (`adjudo_core VDD VSS PD T0 T1 T2 IN1..IN8
WOUT1..WOUT8 LOUT1..LOUT8 STB`), included as it is (its own relative includes), or, with a planted
fault, a copy under build/variants/<fault>/ whose includes point at design/ except the faulted
file (biasdeck's `startup_open`: bias.spice with the start-up kick opened).

Instruments (ideal, bench-top): the supply VDD, PD, STB, trim bits (1.8 V logic following VDD) and
the eight input sources. The WOUT/LOUT pins are rail-to-rail: a pin is judged high above 90 % and
low below 10 % of the supply (the restoring buffers' own threshold is ~0.81 V, design/restore.spice).
"""
from __future__ import annotations

import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import env, results
from ..ngspice import SimError
from . import biasdeck as B
from . import common as C

CORE = env.DESIGN / "adjudo_core.spice"
TEMPLATE = env.BENCHES / "core.sp"
VDD = 1.8
VIN = 0.9
LSB = C.LSB
HI, LO = 0.9, 0.1      # fractions of VDD for a valid logic level at the pins
FAULTS = B.FAULTS


CORE_PEX = {"pex_rc": "build/layout/adjudo_core/adjudo_core.pex_rc.spice",
            "pex_c": "build/layout/adjudo_core/adjudo_core.pex_c.spice"}


def core_netlist_source() -> Path | None:
    """$ADJUDO_CORE_NETLIST (bench option --core-netlist): the extracted core (`pex_rc`, `pex_c` or a path)
    instead of design/adjudo_core.spice."""
    v = os.environ.get("ADJUDO_CORE_NETLIST", "").strip()
    if not v or v == "design":
        return None
    p = Path(CORE_PEX.get(v, v))
    p = p if p.is_absolute() else env.ROOT / p
    if not p.is_file():
        raise SimError(f"core netlist {p} not found (ADJUDO_CORE_NETLIST={v!r}; run `python -m adjudo.signoff pex adjudo_core`)")
    if not re.search(r"^\.subckt\s+adjudo_core\s", p.read_text(), re.M | re.I):
        raise SimError(f"{p}: no .subckt adjudo_core")
    return p


def core_file(fault: str | None) -> Path:
    src = core_netlist_source()
    if src:
        if fault:
            raise SimError(f"fault {fault!r} applies to design/, not to {src}")
        return src
    if not fault:
        return CORE
    if fault not in FAULTS:
        raise SimError(f"unknown core fault {fault!r} ({' | '.join(FAULTS)})")
    results.track(CORE)
    text = CORE.read_text()
    bias = B.bias_file(fault)

    def inc(m):
        name = m.group(1)
        p = bias if name == "bias.spice" else (CORE.parent / name).resolve()
        return f'.include "{p}"'
    new, n = re.subn(r'^\.include\s+"([^"]+)"', inc, text, flags=re.M | re.I)
    if "bias.spice" not in text or n == 0:
        raise SimError("adjudo_core.spice does not include bias.spice")
    d = env.BUILD / "variants" / fault
    d.mkdir(parents=True, exist_ok=True)
    out = d / "adjudo_core.spice"
    new = f"* planted fault {fault}: copy of {CORE} with the faulted bias\n" + new
    return env.write_if_changed(out, new)


def netlist(fault: str | None) -> str:
    return f'.include "{core_file(fault)}"'


def pattern(win: int, lose: int, dv: float = LSB, level: float = VIN) -> list[float]:
    """Inputs at `level`, input `win` (0-based) dv above, input `lose` dv below."""
    v = [level] * 8
    v[win] = level + dv
    v[lose] = level - dv
    return v


def sources(before: list[float], after: list[float] | None = None, t_step: float = 0.0,
            code: int | None = None, vdd_node: str = "vdd", all_pwl: bool = False) -> str:
    """Trim bits (the bench's --code, default the shipped code), the eight inputs (PWL when they step; with
    `all_pwl` every input a PWL, so that a sequence deck can alter it)."""
    code = C.bias_code() if code is None else code
    L = []
    b = B.code_bits(code)
    for i in range(3):
        L.append(f"ET{i} t{i} 0 {vdd_node} 0 {b[i]}")
    for i, pts in enumerate(_input_pwl(before, after, t_step)):
        v0 = before[i]
        v1 = v0 if after is None else after[i]
        if abs(v1 - v0) < 1e-12 and not all_pwl:
            L.append(f"VI{i + 1} in{i + 1} 0 {v0:.6f}")
        else:
            L.append(f"VI{i + 1} in{i + 1} 0 PWL({pts})")
    return "\n".join(L)


def dut(tag: str = "core") -> str:
    ins = " ".join(f"in{i}" for i in range(1, 9))
    w = " ".join(f"wout{i}" for i in range(1, 9))
    lo = " ".join(f"lout{i}" for i in range(1, 9))
    return f"X{tag} vdd 0 pd t0 t1 t2 {ins} {w} {lo} stb adjudo_core"


PINS = [f"wout{i}" for i in range(1, 9)] + [f"lout{i}" for i in range(1, 9)]
ANALOG = [f"xcore.wa{i}" for i in range(1, 9)] + [f"xcore.la{i}" for i in range(1, 9)]


# The bias block's own nodes whose voltages a physical solution keeps between the rails (core_decide's guard):
# the reference's resistor top RT, its OTA's output PG and diode OD (design/bias.spice). A transient step that
# lands Newton on a non-physical state of the kit's res_xhigh_po model (RT at -320 V, OD above VDD, 12 mA
# drawn: seen once in core_decide's full form, ss/-40 C on 1.98 V, with a 20 ns step) shows here.
GUARD = ("xcore.xb.rt", "xcore.xb.pg", "xcore.xb.od")


def _vectors(analog: bool, guard: tuple) -> list[str]:
    return (["v(vdd)", "i(vdd)"] + [f"v({p})" for p in PINS] + ([f"v({n})" for n in ANALOG] if analog else [])
            + [f"v({n})" for n in guard])


def deck(fault, *, vddpwl: str, pdpwl: str, stbpwl: str, srcs: str, tstop: float, tmax: float,
         meas: str = "", analog: bool = True, guard: tuple = ()) -> str:
    vecs = _vectors(analog, guard)
    runs = f"tran 5n {tstop:.6g} 0 {tmax:.3g} uic\nwrdata waves.dat {' '.join(vecs)}\n{meas}"
    return C.fill(TEMPLATE, NETLIST=netlist(fault), VDDPWL=vddpwl, PDPWL=pdpwl, STBPWL=stbpwl,
                  SOURCES=srcs, DUT=dut(), SAVE=" ".join(vecs[2:]), RUNS=runs)


@dataclass
class Run:
    """One case of a sequence deck: the supply, PD and STB waveforms (PWL points), the inputs before and
    after a step at t_step (after None: no step), the transient's stop time and largest step."""
    vddpwl: str
    pdpwl: str
    stbpwl: str
    before: list[float]
    tstop: float
    tmax: float
    after: list[float] | None = None
    t_step: float = 0.0


def _input_pwl(before, after, t_step) -> list[str]:
    """The PWL points of the eight inputs (a constant input as a flat PWL, so that it can be altered)."""
    out = []
    for i in range(8):
        v0 = before[i]
        v1 = v0 if after is None else after[i]
        out.append(f"0 {v0:.6f} {t_step:.6g} {v0:.6f} {t_step + C.T_EDGE:.6g} {v1:.6f}" if abs(v1 - v0) >= 1e-12
                   else f"0 {v0:.6f} 1 {v0:.6f}")
    return out


def seq_deck(fault, runs: list[Run], *, code: int | None = None, analog: bool = True, guard: tuple = ()) -> str:
    """A sequence deck (issue 24): the core taken through `runs` one after another in ONE ngspice process,
    the netlist and the kit's models loaded once. Run k: VDD, PD, STB and the eight inputs set by `alter`
    of their PWL points, a transient from 0 V (`uic`) of its own stop time, waveforms to waves_<k>.dat, every
    plot destroyed. The trim bits (code) are the sequence's. Measured: a case gives the same waveforms to
    every printed digit as in a deck of its own (uic starts each transient from zero), at the CPU less the
    netlist's loading (about 6 s of a 28 s core case)."""
    if not runs:
        raise ValueError("seq_deck: no runs")
    vecs = " ".join(_vectors(analog, guard))
    first = runs[0]
    srcs = sources(first.before, first.after, first.t_step, code=code, all_pwl=True)
    lines = []
    for k, r in enumerate(runs):
        if k:
            lines += [f"alter @vdd[pwl] = [ {r.vddpwl} ]", f"alter @vpd[pwl] = [ {r.pdpwl} ]",
                      f"alter @vstb[pwl] = [ {r.stbpwl} ]"]
            lines += [f"alter @vi{i + 1}[pwl] = [ {p} ]" for i, p in enumerate(_input_pwl(r.before, r.after, r.t_step))]
        lines += [f"tran 5n {r.tstop:.6g} 0 {r.tmax:.3g} uic", f"wrdata waves_{k}.dat {vecs}", "destroy all"]
    return C.fill(TEMPLATE, NETLIST=netlist(fault), VDDPWL=first.vddpwl, PDPWL=first.pdpwl, STBPWL=first.stbpwl,
                  SOURCES=srcs, DUT=dut(), SAVE=" ".join(_vectors(analog, guard)[2:]), RUNS="\n".join(lines))


def read(workdir: Path, analog: bool = True, nguard: int = 0, name: str = "waves.dat") -> dict:
    """The waveforms of a core deck: waves.dat, or waves_<k>.dat of run k of a sequence deck."""
    n = 2 + 16 + (16 if analog else 0)
    d = B.read_table(Path(workdir) / name, n + nguard)
    out = dict(t=d[:, 0], vdd=d[:, 1], idd=d[:, 2], w=d[:, 3:11].T, l=d[:, 11:19].T)
    if analog:
        out.update(wa=d[:, 19:27].T, la=d[:, 27:35].T)
    if nguard:
        out["guard"] = d[:, n + 1:n + 1 + nguard].T
    return out


def valid_mask(w: dict, win: int, lose: int) -> np.ndarray:
    """Per time point: the right WOUT high alone and the right LOUT low alone (90 % / 10 % of VDD)."""
    vdd = np.maximum(w["vdd"], 1e-3)
    hi, lo = HI * vdd, LO * vdd
    ok = np.ones_like(w["t"], dtype=bool)
    for i in range(8):
        ok &= (w["w"][i] > hi) if i == win else (w["w"][i] < lo)
        ok &= (w["l"][i] < lo) if i == lose else (w["l"][i] > hi)
    return ok & (w["vdd"] > 0.95 * VDD)


def t_valid(w: dict, win: int, lose: int, t0: float) -> float | None:
    """Time after t0 from which the decision is valid and stays so to the end; None if not valid at the end."""
    return settled(valid_mask(w, win, lose), w["t"], t0)


def settled(ok: np.ndarray, t: np.ndarray, t0: float) -> float | None:
    """Time after t0 from which the per-point condition `ok` holds to the end; None if not at the end."""
    if not ok[-1]:
        return None
    bad = np.nonzero((~ok) & (t >= t0))[0]
    if len(bad) == 0:
        return 0.0
    return float(max(0.0, t[bad[-1] + 1] - t0))


def decided(w: dict, idx: int = -1) -> tuple[list[int], list[int]]:
    """(high WOUT indices, low LOUT indices) at sample idx, against VDD/2."""
    h = 0.5 * w["vdd"][idx]
    return ([i for i in range(8) if w["w"][i][idx] > h], [i for i in range(8) if w["l"][i][idx] < h])
