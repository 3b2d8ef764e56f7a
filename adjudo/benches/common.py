"""Shared machinery of the array benches: deck assembly, instruments, fault variants, thresholds,
corners, waveform reading and the command line every bench takes.

Instruments (ideal, bench-top): the supplies, the trim-code logic levels, the ammeters, the input
voltage sources (and with --ideal-bias the IBIAS source). Nothing ideal is put inside a block.

IBIAS direction (design/wta8.spice, design/lta8.spice): the WTA's IBIAS is its VBN diodes, a current
sunk INTO the pin (the bias block's IBW, sourced from VDD); the LTA's IBIAS is its VBP diodes, a
current sourced OUT of the pin to VSS (the bias block's IBL, which comes from VDD through the array's
pfet diodes, so the array's supply current counts it).

Logic threshold: an output is judged "high" / "low" against the switching threshold VM of the
restoring buffer that really follows it in the core (design/restore.spice: restore_w after the WTA,
restore_l after the LTA). Every deck measures VM at its own corner, temperature and supply with a
self-biased copy of that buffer's first stage (input tied to its output X: the node settles exactly at
VM), generated at run time from design/restore.spice into build/ (never committed). A WTA output is a
winner when it is above VM, an LTA output a loser when it is below VM.

Planted faults (`--fault`), applied to copies of the netlists written under build/, never to
design/:  `ms4_half` halves Ms4's width in every cell of both arrays;  `m1_half:K` halves M1's
width in cell K (1..8) of both arrays;  `bias_mw_x2` doubles the bias block's WTA output mirror MW
(design/bias.spice through biasdeck.bias_file: twice the WTA's bias current).

Bias (issue 13): every array is fed by the bias block the chip gives it (design/bias.spice, PD low, the
trim code `--code`, default the shipped `trim_code` of spec/spec.yaml), one instance per array
instance on its own supply (`supply`). `--ideal-bias` feeds IBIAS from an ideal source at the 27 C
nominal of design/sizes.spice instead: a diagnostic that adjudo/spec.py never judges.
"""
from __future__ import annotations

import argparse
import functools
import json
import math
import os
import re
import sys
import types
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import env, results
from ..ngspice import SimError

LSB = 0.0125           # V: (1.3 - 0.5) V / 64
VLO, VHI = 0.5, 1.3    # V: input range
VDD = 1.8
BLOCKS = ("wta", "lta")
# planted faults of the bias block (adjudo/benches/biasdeck.py) that the array benches take too
BIAS_FAULTS = ("bias_mw_x2",)

T_STEP = 100e-9        # s: input step time in transient decks (settled initial state from the op)
T_EDGE = 1e-9          # s: input edge


@dataclass
class BiasMode:
    """How the array benches bias the arrays: the bias block at a trim code (the judge), or the ideal
    IBIAS source (--ideal-bias, a diagnostic: adjudo/spec.py never judges its results)."""
    ideal: bool = False
    code: int | None = None      # None: the shipped code (bias_code())


BIAS = BiasMode()


def bias_code() -> int:
    """The trim code the benches drive now: --code, else spec/spec.yaml trim_code."""
    return shipped_code() if BIAS.code is None else BIAS.code


def shipped_code() -> int:
    from ..spec import load_spec, shipped_code as sc
    return sc(load_spec())


def set_bias(a) -> None:
    """Take the bias mode from a bench's options (`--ideal-bias`, `--code`; default the shipped code of
    spec/spec.yaml, written back into the options so the result records it)."""
    code = getattr(a, "code", None)
    if code is None:
        code = shipped_code()
        if hasattr(a, "code"):
            a.code = code
    if not 0 <= int(code) <= 7:
        raise SimError(f"trim code {code}: a 3-bit code 0..7")
    BIAS.ideal, BIAS.code = bool(getattr(a, "ideal_bias", False)), int(code)


def polarity(block: str) -> int:
    """+1: the WTA's winner has the highest input and a high output; -1: the LTA's loser the lowest, low."""
    return {"wta": 1, "lta": -1}[block]


# ---------------------------------------------------------------------------------------------
# corners and command line

def form_corners(form: str) -> list[tuple[str, float]]:
    from ..spec import load_spec
    return [(c, float(t)) for c, t in load_spec()["forms"][form]]


def parse_corner(s: str) -> tuple[str, float]:
    m = re.fullmatch(r"([a-z]{2})/(-?\d+(?:\.\d+)?)", s.strip())
    if not m:
        raise argparse.ArgumentTypeError(f"corner {s!r}: write it as tt/27, ss/-40, ff/125")
    return m.group(1), float(m.group(2))


def arg_parser(doc: str, *, mc: bool = False, code: bool = True, ideal: bool = True) -> argparse.ArgumentParser:
    """The command line every bench takes. `code`: the bench takes the bias trim code (--code);
    `ideal`: it feeds arrays and may offer the ideal-IBIAS diagnostic (--ideal-bias)."""
    ap = argparse.ArgumentParser(description=doc, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--form", choices=("short", "full"), default="short")
    ap.add_argument("--blocks", nargs="+", choices=BLOCKS, default=list(BLOCKS))
    ap.add_argument("--fault", default=None, help="planted fault: ms4_half | m1_half:K")
    ap.add_argument("--results", type=Path, default=None,
                    help="results directory (default build/results; build/results/fault_<f> with --fault)")
    ap.add_argument("--reports", type=Path, default=None, help="directory for PNGs (default: reports/ in the full form, build/plots otherwise)")
    ap.add_argument("--no-plots", action="store_true")
    ap.add_argument("--netlist-from", action=_NetlistFrom, default=os.environ.get("ADJUDO_ARRAY_NETLIST"),
                    metavar="SRC", help="array netlists: design (default) | pex | pex_rc | pex_c | a path "
                    "pattern with {arr} or {block} (sets $ADJUDO_ARRAY_NETLIST)")
    ap.add_argument("--core-netlist", action=_EnvFrom, dest="core_netlist", env="ADJUDO_CORE_NETLIST",
                    default=os.environ.get("ADJUDO_CORE_NETLIST"), metavar="SRC",
                    help="core netlist for the core benches: design (default) | pex_rc | pex_c | a path "
                    "(sets $ADJUDO_CORE_NETLIST)")
    if code:
        ap.add_argument("--code", type=int, choices=range(8), default=None, metavar="0..7",
                        help="trim code of the bias block that feeds the arrays (default: spec/spec.yaml trim_code)")
    if ideal:
        ap.add_argument("--bias-netlist", action=_EnvFrom, dest="bias_netlist", env="ADJUDO_BIAS_NETLIST",
                        default=os.environ.get("ADJUDO_BIAS_NETLIST"), metavar="SRC",
                        help="the bias block that feeds the arrays: design (default) | pex_rc | pex_c | a path "
                        "(sets $ADJUDO_BIAS_NETLIST)")
        ap.add_argument("--ideal-bias", action="store_true",
                        help="diagnostic: feed IBIAS from an ideal source at the 27 C nominal instead of the bias "
                        "block (its results are never judged: make check shows them STALE)")
    if not mc:
        ap.add_argument("--corners", nargs="+", type=parse_corner, default=None,
                        help="override the form's corners, e.g. tt/27 ss/-40")
    return ap


def corners_of(a) -> list[tuple[str, float]]:
    return list(a.corners) if getattr(a, "corners", None) else form_corners(a.form)


def results_dir(a) -> Path:
    if a.results:
        return Path(a.results)
    return env.RESULTS / f"fault_{fault_tag(a.fault)}" if a.fault else env.RESULTS


PLOTS = env.BUILD / "plots"


def reports_dir(a) -> Path | None:
    """Where a bench draws its PNGs: --reports; else the committed reports/ for the full form (the run the
    reports' figures come from: make arrays-full, bias-full), build/plots for any other run (the short form
    of `make`, which must leave a clone's tree as it found it); none for a planted fault or another results
    folder."""
    if a.no_plots:
        return None
    if a.reports:
        return Path(a.reports)
    if a.fault or a.results:
        return None
    return env.REPORTS if getattr(a, "form", "short") == "full" else PLOTS


def options(a) -> dict:
    """The options a result was computed with (recorded in its file): the command line less where
    the outputs go, and the netlist sources in force."""
    skip = {"results", "reports", "no_plots", "workers"}
    o = {k: v for k, v in sorted(vars(a).items()) if k not in skip}
    o.update(array_netlist=array_netlist_source() or "design",
             bias_netlist=os.environ.get("ADJUDO_BIAS_NETLIST") or "design",
             core_netlist=os.environ.get("ADJUDO_CORE_NETLIST") or "design",
             sizes=os.environ.get("ADJUDO_SIZES") or "design/sizes.spice")   # named, not checked: a
    #                                                  missing file must still mark the run failed
    return json.loads(json.dumps(o, default=str))


def write_results(bench: str, a, recs: list[dict], info: dict) -> Path:
    o = options(a)
    if hasattr(a, "code"):          # the trim code each record ran at (a bench that sweeps codes sets its own)
        recs = [dict(r, code=int(r.get("code", bias_code()))) for r in recs]
        info = dict(info, bias="ideal IBIAS source (diagnostic)" if BIAS.ideal else f"bias block, trim code {bias_code()}")
    info = dict(info, fault=a.fault, blocks=list(a.blocks),
                **{k: o[k] for k in ("array_netlist", "bias_netlist", "core_netlist")})
    out = results.write(bench, recs, form=a.form, info=info, directory=results_dir(a), options=o)
    print(f"{bench}: {len(recs)} records -> {out}", file=sys.stderr)
    return out


def bench(name: str):
    """Decorator of a bench's `run(a)`: marks the run in its results folder while it runs (a killed
    or failed run leaves its old result file STALE, adjudo/results.py), notes the bench's Python
    modules and deck templates among the run's inputs. A replay (`--run K`, writes nothing) is not
    marked."""
    def wrap(run):
        mod = sys.modules[run.__module__]

        @functools.wraps(run)
        def marked(a, *args, **kw):
            set_bias(a)
            if getattr(a, "run", None) is not None:
                return run(a, *args, **kw)
            d = results_dir(a)
            results.begin_run(name, d, options(a))
            # the bench's own module and the bench modules it draws its decks from
            results.track(mod.__file__, *[m.__file__ for m in vars(mod).values()
                                          if isinstance(m, types.ModuleType)
                                          and m.__name__.startswith("adjudo.benches.")])
            try:
                out = run(a, *args, **kw)
            except BaseException as e:
                results.fail_run(name, d, e)
                raise
            if (d / f"{name}.running").exists():     # returned without writing its results
                results.fail_run(name, d, RuntimeError(f"{name} wrote no results"))
            return out
        return marked
    return wrap


# ---------------------------------------------------------------------------------------------
# netlists, faults

def fault_tag(fault: str | None) -> str:
    return "none" if not fault else re.sub(r"[^A-Za-z0-9]+", "_", fault)


def _half_w(line: str, what: str) -> str:
    new, n = re.subn(r"\bW\s*=\s*\{([^}]*)\}", r"W={(\1)/2}", line, count=1, flags=re.I)
    if n != 1:
        new, n = re.subn(r"\bW\s*=\s*([0-9.eE+-]+)", lambda m: f"W={float(m.group(1)) / 2:g}", line,
                         count=1, flags=re.I)
    if n != 1:
        raise SimError(f"fault {what}: no W= on the line {line.strip()!r}")
    return new


def apply_fault(block: str, cell: str, array: str, fault: str | None) -> tuple[str, str]:
    """Return (cell text, array text) with the planted fault applied."""
    if not fault or fault in BIAS_FAULTS:
        return cell, array
    if fault == "ms4_half":
        lines, n = [], 0
        for ln in cell.splitlines():
            if re.match(r"\s*XMS4\s", ln, re.I):
                ln, n = _half_w(ln, fault), n + 1
            lines.append(ln)
        if n == 0:
            raise SimError(f"fault ms4_half: no XMS4 in {block}_cell")
        return "\n".join(lines) + "\n", array
    m = re.fullmatch(r"m1_half:([1-8])", fault)
    if m:
        k = int(m.group(1))
        sub = re.search(rf"^\.subckt\s+{block}_cell\b.*?^\.ends\b[^\n]*", cell, re.I | re.M | re.S)
        if not sub:
            raise SimError(f"fault {fault}: no .subckt {block}_cell")
        body, n = [], 0
        for ln in sub.group(0).splitlines():
            if re.match(r"\s*XM1\s", ln, re.I):
                ln, n = _half_w(ln, fault), n + 1
            body.append(ln)
        if n != 1:
            raise SimError(f"fault {fault}: expected one XM1 in {block}_cell, found {n}")
        copy = re.sub(rf"\b{block}_cell\b", f"{block}_cell_m1half", "\n".join(body))
        arr, n = re.subn(rf"^(XC{k}\s.*\s){block}_cell\s*$", rf"\g<1>{block}_cell_m1half", array,
                         flags=re.I | re.M)
        if n != 1:
            raise SimError(f"fault {fault}: no instance line XC{k} ... {block}_cell in {block}8")
        return cell + "\n* planted fault " + fault + "\n" + copy + "\n", arr
    raise SimError(f"unknown fault {fault!r} (ms4_half | m1_half:K)")


def bias_netlist(fault: str | None = None) -> Path:
    """The bias block the arrays are fed from: the extracted one ($ADJUDO_BIAS_NETLIST, see biasdeck),
    a planted bias fault's copy under build/variants/, or design/bias.spice."""
    from . import biasdeck as B
    src = B.bias_netlist_source()
    if src:
        if fault in BIAS_FAULTS:
            raise SimError(f"fault {fault!r} applies to design/bias.spice, not to {src}")
        return src
    return B.bias_file(fault if fault in BIAS_FAULTS else None)


def sizes_file(sizes: Path | str | None = None) -> Path:
    """The device-size parameter file the decks include: `sizes` if given, else $ADJUDO_SIZES if set
    (e.g. a candidate sized by adjudo/pareto.py under build/pareto/), else design/sizes.spice."""
    p = Path(sizes or os.environ.get("ADJUDO_SIZES") or env.DESIGN / "sizes.spice").resolve()
    if not p.is_file():
        raise SimError(f"sizes file {p} not found")
    return p


PEX_ALIASES = {"pex": "build/layout/{arr}/{arr}.pex.spice",
               "pex_rc": "build/layout/{arr}/{arr}.pex_rc.spice",
               "pex_c": "build/layout/{arr}/{arr}.pex_c.spice"}


def array_netlist_source() -> str | None:
    """$ADJUDO_ARRAY_NETLIST: None (design/ netlists) or a path pattern with {arr} (wta8, lta8) /
    {block} (wta, lta), relative to the repository root; `pex`, `pex_rc`, `pex_c` name the files
    `python -m adjudo.signoff pex <arr> [--mode rc|c]` writes."""
    v = os.environ.get("ADJUDO_ARRAY_NETLIST", "").strip()
    if not v or v == "design":
        return None
    return PEX_ALIASES.get(v, v)


class _EnvFrom(argparse.Action):
    def __init__(self, *args, env: str, **kw):
        self.env = env
        super().__init__(*args, **kw)

    def __call__(self, parser, ns, value, option_string=None):
        os.environ[self.env] = value
        setattr(ns, self.dest, value)


class _NetlistFrom(argparse.Action):
    def __call__(self, parser, ns, value, option_string=None):
        os.environ["ADJUDO_ARRAY_NETLIST"] = value
        setattr(ns, self.dest, value)


def netlist(blocks, fault: str | None = None, sizes: Path | str | None = None, bias: bool = True) -> str:
    """.include lines for sizes.spice and the cells/arrays of `blocks` (fault variants under build/).
    `sizes`: an alternative size-parameter file (default: $ADJUDO_SIZES or design/sizes.spice).
    With $ADJUDO_ARRAY_NETLIST (bench option --netlist-from) each array is included from that
    (extracted) netlist instead of design/<b>_cell.spice + design/<b>8.spice; sizes stays included
    (unused by an extracted netlist, harmless). Planted faults are netlist edits of design/: refused.
    `bias`: include the bias block that feeds the arrays (unless --ideal-bias); the bias benches, which
    include their own, say False."""
    lines = [f'.include "{sizes_file(sizes)}"']
    if bias and not BIAS.ideal:
        lines.append(f'.include "{bias_netlist(fault)}"')
    if fault in BIAS_FAULTS:
        fault = None                       # applied to the bias block above, not to the arrays
    src = array_netlist_source()
    if src:
        if fault:
            raise SimError(f"fault {fault!r} applies to design/ netlists, not to {src}")
        for b in blocks:
            p = Path(src.format(arr=f"{b}8", block=b))
            p = p if p.is_absolute() else env.ROOT / p
            if not p.is_file():
                raise SimError(f"array netlist {p} not found (ADJUDO_ARRAY_NETLIST={src!r}; "
                               f"run `python -m adjudo.signoff pex {b}8`)")
            if not re.search(rf"^\.subckt\s+{b}8\s", p.read_text(), re.M | re.I):
                raise SimError(f"{p}: no .subckt {b}8")
            lines.append(f'.include "{p}"')
        return "\n".join(lines)
    for b in blocks:
        cell, arr = env.DESIGN / f"{b}_cell.spice", env.DESIGN / f"{b}8.spice"
        if fault:
            results.track(cell, arr)
            c, a = apply_fault(b, cell.read_text(), arr.read_text(), fault)
            d = env.BUILD / "variants" / fault_tag(fault)
            d.mkdir(parents=True, exist_ok=True)
            cell, arr = d / cell.name, d / arr.name
            for p, t in ((cell, c), (arr, a)):
                env.write_if_changed(p, t)
        lines += [f'.include "{cell}"', f'.include "{arr}"']
    return "\n".join(lines)


BUFFERS = {"wta": "restore_w", "lta": "restore_l"}


def buffer_probe_subckt(block: str) -> str:
    """The first stage of the block's restoring buffer with its input on its output X (self-biased: X sits
    at the switching threshold VM), as subckt <buffer>_vm, generated from design/restore.spice."""
    name = BUFFERS[block]
    src = env.DESIGN / "restore.spice"
    results.track(src)
    m = re.search(rf"^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends", src.read_text(), re.M | re.S | re.I)
    if not m:
        raise SimError(f".subckt {name} not found in {src}")
    if m.group(1).split() != ["VDD", "VSS", "PD", "IN", "OUT"]:
        raise SimError(f"{src}: {name} ports {m.group(1).split()} (expected VDD VSS PD IN OUT)")
    body = re.sub(r"(?<=\s)IN(?=\s)", "X", m.group(2))
    if not re.search(r"(?<=\s)X(?=\s)", m.group(2)):
        raise SimError(f"{src}: {name} has no first-stage output node X")
    out = env.BUILD / "pdk" / f"{name}_vm.spice"
    env.write_if_changed(out, f"* generated from {src}: first stage of {name}, input on X (self-biased at VM)\n"
                              f".subckt {name}_vm VDD VSS PD X OUT{body}.ends {name}_vm\n")
    return f'.include "{out}"'


def threshold_probe(blocks, vdd: float = VDD) -> str:
    """Self-biased first stage of the block's restoring buffer (own supply, PD low): node `vth` sits at
    its switching threshold VM. With a list of blocks, one probe per block on node `vth_<block>`."""
    single = isinstance(blocks, str)
    lines = [f"VDDTH vddth 0 {vdd}"]
    for b in ([blocks] if single else list(blocks)):
        node = "vth" if single else f"vth_{b}"
        lines += [buffer_probe_subckt(b), f"XTH_{b} vddth 0 0 {node} othr_{b} {BUFFERS[b]}_vm"]
    return "\n".join(lines)


def supply(block: str, tag: str, vdd: float = VDD) -> str:
    """Supply and bias of one array instance `tag` (nodes vdd_<tag>, ib_<tag>): the bias block the chip
    gives it (BIAS, see `set_bias`), or with --ideal-bias the ideal IBIAS source (a diagnostic).

    Real bias: an instance XB_<tag> of design/bias.spice (PD low, the trim code on 1.8 V logic sources)
    on its own supply VDDB_<tag>, so that its current is measured apart from the array's. Its output for
    this array feeds the array's IBIAS pin through the ammeter VMW_<tag> (WTA: IBW, sourced into the pin)
    or VML_<tag> (LTA: IBL, sunk out of the pin); its other output drives a dummy of the other array's
    bias diodes (the eight M8 of its cells, m=8), the WTA's on the bias's ground, the LTA's on a supply
    of its own (VDDD_<tag>, not counted), so that both mirrors sit where the core puts them.
    Ideal: IB_<tag> = wta_ibias (from vdd_<tag>) / lta_ibias (to ground), through the same ammeter."""
    if BIAS.ideal:
        if block == "wta":
            return (f"VDD_{tag} vdd_{tag} 0 {vdd}\nIB_{tag} vdd_{tag} ibx_{tag} DC {{wta_ibias}}\n"
                    f"VMW_{tag} ibx_{tag} ib_{tag} 0")
        return f"VDD_{tag} vdd_{tag} 0 {vdd}\nVML_{tag} ib_{tag} ibx_{tag} 0\nIB_{tag} ibx_{tag} 0 DC {{lta_ibias}}"
    code = bias_code()
    bits = (code & 1, (code >> 1) & 1, (code >> 2) & 1)
    L = [f"VDD_{tag} vdd_{tag} 0 {vdd}", f"VDDB_{tag} vddb_{tag} 0 {vdd}"]
    L += [f"ET{i}_{tag} t{i}_{tag} 0 vddb_{tag} 0 {bits[i]}" for i in range(3)]
    L.append(f"XB_{tag} vddb_{tag} 0 0 t0_{tag} t1_{tag} t2_{tag} ibw_{tag} ibl_{tag} bias")
    L.append(bias_nodeset(f"xb_{tag}", vdd))
    L.append(pin_nodeset(block, tag, vdd))
    L.append(OP_OPTIONS)
    if block == "wta":
        L += [f"VMW_{tag} ibw_{tag} ib_{tag} 0", f"VML_{tag} ibd_{tag} ibl_{tag} 0",
              f"VDDD_{tag} vddd_{tag} 0 {vdd}",
              f"XDL_{tag} ibd_{tag} ibd_{tag} vddd_{tag} vddd_{tag} sky130_fd_pr__pfet_01v8 "
              f"W={{lta_m8_w}} L={{lta_m8_l}} nf={{lta_m8_nf}} m=8"]
    else:
        L += [f"VML_{tag} ib_{tag} ibl_{tag} 0", f"VMW_{tag} ibw_{tag} ibd_{tag} 0",
              f"XDW_{tag} ibd_{tag} ibd_{tag} 0 0 sky130_fd_pr__nfet_01v8 "
              f"W={{wta_m8_w}} L={{wta_m8_l}} nf={{wta_m8_nf}} m=8"]
    return "\n".join(L)


# Where the running reference sits: the first guess of every operating point that holds a bias block. Without
# it ngspice's operating point can land on a non-physical solution of the self-biased loop (seen with the old
# PTAT core at tt/-40 C: PG at -0.19 V and RT at -0.35 V, the res_xhigh_po model driven far outside its range,
# IBW 2.6 mA; with the OTA core at ff/125 C, E2 at -2e8 V), from which the arrays never recover. A .nodeset
# only starts Newton there; the solution is then free. The guesses err on the side of less current: the
# pnp emitters at their 125 C values (E1 = RT 0.49 V, E2 0.42 V; 0.80 / 0.76 V at -40 C: a guess 0.2 V high
# at 125 C means milliamperes in the pnps and Newton's junction limiting then needs hundreds of iterations),
# PG and the OTA's mirror node OD 0.56 V below VDD (tt/27), the OTA's tail TL, its diode NT, the LTA leg's NG,
# NCA and the cascoded drains XN3, XL, the start-up node K (low while the reference runs).
BIAS_GUESS = {"pg": -0.56, "od": -0.56, "e1": 0.50, "rt": 0.50, "e2": 0.43, "tl": 0.20, "nt": 0.55,
              "ng": 0.55, "nca": 0.78, "xn3": 0.20, "xl": 0.20, "k": 0.0}     # pg, od: below VDD; the others above VSS
# The arrays' bias pins the bias block drives: the WTA's nfet diodes VBN (0.46 V at ff/125 .. 0.62 V at ss/-40),
# the LTA's pfet diodes VBP (0.87 V below VDD at ff/125 .. 1.17 V at ss/-40), guessed at their low-current ends.
# Without them Newton needed several hundred iterations at ff/125 C (the pins starting at 0 V put the arrays'
# wide diodes and the output mirrors far from their operating point), past ngspice's limit, and the gmin
# stepping that followed ended on the non-physical solution.
PIN_GUESS = {"wta": 0.48, "lta": -0.90}     # lta: below VDD
# When Newton fails from the guess (the arrays' own operating point needs gmin stepping at ff/125 C even with
# the ideal IBIAS source), ngspice's dynamic gmin stepping takes over; lowering gmin tenfold a step (its
# default) walked the bias block onto a non-physical solution at ff/125 C (ladder nodes of res_xhigh_po at
# +170 V and E2 at -2e8 V, where the kit's resistor expression turns to a negative resistance): three-fold
# steps follow the physical solution (a deck at ff/125 C: 0.24 uA with the default, 18.4 uA with 2, 3 or 5).
OP_OPTIONS = ".options gminfactor=3"


def pin_nodeset(block: str, tag: str, vdd: float = VDD) -> str:
    """.nodeset of the array's bias pin ib_<tag> and of the other output's dummy load ibd_<tag> (supply())."""
    other = "lta" if block == "wta" else "wta"
    v = lambda b: vdd + PIN_GUESS[b] if PIN_GUESS[b] < 0 else PIN_GUESS[b]  # noqa: E731
    return f".nodeset v(ib_{tag})={v(block):.3g} v(ibd_{tag})={v(other):.3g}"


def bias_nodeset(inst: str, vdd: float = VDD) -> str:
    return ".nodeset " + " ".join(f"v({inst}.{n})={(vdd + v) if v < 0 else v:.3g}" for n, v in BIAS_GUESS.items())


def bias_ammeter(block: str, tag: str) -> str:
    """The ammeter in series with the array's IBIAS pin (positive: the current the array's bias diodes
    carry)."""
    return f"vmw_{tag}" if block == "wta" else f"vml_{tag}"


def bias_probe(pairs, first: bool = True) -> str:
    """.control lines that print the bias current each array instance gets at the first point of the
    analysis (a transient's operating point; `first=False` after an `op`): `@@ ibias_<tag>`.
    `pairs`: (block, tag)."""
    out = []
    for block, tag in pairs:
        out += [f"let ibias_{tag} = i({bias_ammeter(block, tag)}){'[0]' if first else ''}",
                f'echo "@@ ibias_{tag} $&ibias_{tag}"']
    return "\n".join(out)


def power_probe(pairs, vdd: float = VDD) -> str:
    """.control lines (after an `op`) that print the supply power of each array instance with its share
    of the bias block: `@@ pw_<tag>` in W for the whole array (divide by 8 for a cell).

    Real bias: the array's own supply current, plus (WTA) the current IBW the bias block sources into
    its IBIAS pin, plus half of the bias block's own current (its supply current less IBW: the
    reference, its start-up residual and the LTA mirror leg), the half the core charges each of its two
    arrays. (The LTA's IBL comes out of the LTA's own supply through its bias diodes: already counted.)
    Ideal bias: the array's supply current, which carries IBIAS too (IB_<tag> hangs from vdd_<tag>
    for the WTA; for the LTA it flows out of the supply through its bias diodes)."""
    out = []
    for block, tag in pairs:
        if BIAS.ideal:
            out.append(f"let pw_{tag} = -i(vdd_{tag}) * {vdd}")
        else:
            own = f"(-i(vddb_{tag}) - i(vmw_{tag}))"
            extra = f" + i(vmw_{tag})" if block == "wta" else ""
            out.append(f"let pw_{tag} = (-i(vdd_{tag}){extra} + 0.5 * {own}) * {vdd}")
        out.append(f'echo "@@ pw_{tag} $&pw_{tag}"')
    return "\n".join(out)


def check_bias(r, pairs, where: str) -> dict[str, float]:
    """The bias current each array instance got ({tag: A}, from `bias_probe`; the first analysis's when a
    deck runs several), every one refused outside a quarter to
    four times its nominal: a dead reference, or an operating point on a non-physical solution of the
    self-biased loop (BIAS_GUESS); every figure would be wrong. (The bias current is flat over
    temperature within a few %, and the trim codes span 0.73x to 1.38x of the shipped code.)"""
    p = _sizes_values()
    out = {}
    for block, tag in pairs:
        vals = np.atleast_1d(r[f"ibias_{tag}"]).astype(float)      # one per analysis (Monte Carlo: per sample)
        nom = p[f"{block}_ibias"]
        bad = [x for x in vals if not 0.25 * nom < x < 4 * nom]
        v = float(bad[0] if bad else vals[0])
        if bad:
            raise SimError(f"{where}: the {block.upper()}'s bias current is {v * 1e6:.3f} uA, outside a quarter to "
                           f"four times its nominal {nom * 1e6:.2f} uA: the bias block is dead or on a non-physical "
                           f"operating point (deck {r.workdir})")
        out[tag] = v
    return out


def params_of(path: Path) -> dict:
    """The numeric .param values of a netlist file (name -> float)."""
    out = {}
    for ln in Path(path).read_text().splitlines():
        if ln.lower().startswith(".param"):
            for k, v in re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)", ln):
                out[k] = float(v)
    return out


def _sizes_values() -> dict:
    return params_of(sizes_file())


def array(block: str, tag: str, inputs: list[str]) -> str:
    outs = " ".join(f"o{tag}_{i}" for i in range(1, 9))
    return f"X{tag} vdd_{tag} 0 ib_{tag} {' '.join(inputs)} {outs} {block}8"


def outs(tag: str) -> list[str]:
    return [f"o{tag}_{i}" for i in range(1, 9)]


# ---------------------------------------------------------------------------------------------
# transient patterns

@dataclass
class Pattern:
    name: str
    kind: str                 # "1lsb", "fs", "tie"
    before: list[float]       # 8 input levels before T_STEP
    after: list[float]        # 8 input levels after
    new: int | None = None    # 0-based index of the expected winner/loser after the step
    old: int | None = None    # the one before (must switch away)
    info: dict = field(default_factory=dict)


def _pwl(v0: float, v1: float) -> str:
    """The input step of a pattern: v0 until T_STEP, v1 after a T_EDGE edge."""
    return f"0 {v0:.6f} {T_STEP:.4g} {v0:.6f} {T_STEP + T_EDGE:.4g} {v1:.6f}"


def pattern_netlist(block: str, tag: str, p: Pattern, vdd: float = VDD, all_pwl: bool = False) -> str:
    """One array instance with its supply, bias and input sources VI<tag>_1..8 (a constant input as a DC
    source; with `all_pwl` every input a PWL, so that a sequence deck can alter it to the next pattern's)."""
    lines = [supply(block, tag, vdd)]
    ins = []
    for i, (v0, v1) in enumerate(zip(p.before, p.after)):
        node = f"i{tag}_{i + 1}"
        ins.append(node)
        if abs(v0 - v1) < 1e-12 and not all_pwl:
            lines.append(f"VI{tag}_{i + 1} {node} 0 {v0:.6f}")
        else:
            lines.append(f"VI{tag}_{i + 1} {node} 0 PWL({_pwl(v0, v1)})")
    lines.append(array(block, tag, ins))
    return "\n".join(lines)


def fill(template: Path, **rep) -> str:
    results.track(template)
    text = template.read_text()
    for k, v in rep.items():
        text = text.replace(f"%%{k}%%", str(v))
    left = re.findall(r"%%[A-Z0-9_]+%%", text)
    if left:
        raise ValueError(f"unfilled placeholders {left} in {template}")
    return text


def tran_deck(template: Path, block: str, patterns: list[Pattern], tstop: float,
              fault: str | None, vdd: float = VDD, sizes: Path | str | None = None) -> str:
    """A transient deck with one array instance per pattern; waveforms go to waves.dat."""
    inst = "\n".join(pattern_netlist(block, f"p{j}", p, vdd) for j, p in enumerate(patterns))
    vecs = " ".join(f"v({o})" for j in range(len(patterns)) for o in outs(f"p{j}")) + " v(vth)"
    runs = [f"tran 1n {tstop:.4g} 0 {tstop / 400:.3g}", f"wrdata waves.dat {vecs}", "let vm = v(vth)[0]",
            'echo "@@ vm $&vm"', bias_probe([(block, f"p{j}") for j in range(len(patterns))])]
    return fill(template, NETLIST=netlist([block], fault, sizes), PROBE=threshold_probe(block, vdd),
                INSTANCES=inst, RUNS="\n".join(runs))


def seq_deck(template: Path, block: str, patterns: list[Pattern], tstops: list[float], fault: str | None,
             vdd: float = VDD, sizes: Path | str | None = None) -> str:
    """A sequence deck (issue 24): ONE array instance (tag p0) taken through `patterns` one after another in
    one ngspice process, the netlist and the kit's models loaded once. Pattern k: its inputs set by `alter`
    of the eight PWL sources, then a transient of `tstops[k]` from its own operating point (each `tran`
    computes its DC point afresh from the new inputs), its waveforms to waves_<k>.dat, then every plot
    destroyed. Figures: `@@ vm` and `@@ ibias_p0` once per pattern, in order. The same circuit, sources and
    analysis as a deck per pattern (tran_deck with one pattern): measured, the waveforms agree to the last
    printed digit (1e-8 V; the operating point's Newton starts from the previous solution), at half the
    CPU of separate processes (the models and the netlist's expansion are most of a small deck)."""
    if not patterns or len(tstops) != len(patterns):
        raise ValueError(f"seq_deck: {len(patterns)} patterns, {len(tstops)} stop times")
    vecs = " ".join(f"v({o})" for o in outs("p0")) + " v(vth)"
    runs = []
    for k, (p, tstop) in enumerate(zip(patterns, tstops)):
        if k:
            runs += [f"alter @vip0_{i + 1}[pwl] = [ {_pwl(v0, v1)} ]" for i, (v0, v1) in enumerate(zip(p.before, p.after))]
        runs += [f"tran 1n {tstop:.4g} 0 {tstop / 400:.3g}", f"wrdata waves_{k}.dat {vecs}",
                 "let vm = v(vth)[0]", 'echo "@@ vm $&vm"', bias_probe([(block, "p0")]), "destroy all"]
    return fill(template, NETLIST=netlist([block], fault, sizes), PROBE=threshold_probe(block, vdd),
                INSTANCES=pattern_netlist(block, "p0", patterns[0], vdd, all_pwl=True), RUNS="\n".join(runs))


def read_waves(workdir: Path, npat: int, name: str = "waves.dat") -> tuple[np.ndarray, np.ndarray, float]:
    """time, outputs [npat, 8, nt] and the threshold VM from a waveform file of the deck (wr_singlescale,
    vecnames): waves.dat, or waves_<k>.dat of pattern k of a sequence deck."""
    f = Path(workdir) / name
    if not f.is_file():
        raise SimError(f"no waveform file {f}")
    d = np.loadtxt(f, skiprows=1, ndmin=2)
    if d.shape[1] != 2 + 8 * npat:
        raise SimError(f"{f}: {d.shape[1]} columns, expected {2 + 8 * npat}")
    t = d[:, 0]
    o = d[:, 1:1 + 8 * npat].T.reshape(npat, 8, -1)
    return t, o, float(np.median(d[:, -1]))


def judged(block: str, final: np.ndarray, vm: float) -> list[int]:
    """Indices of outputs past the threshold: above VM (WTA winners), below VM (LTA losers)."""
    return [i for i, v in enumerate(final) if (v > vm if block == "wta" else v < vm)]


def crossing(t: np.ndarray, v: np.ndarray, level: float, t0: float, last: bool) -> float | None:
    """First (or last) time after t0 at which v crosses `level` (linear interpolation)."""
    m = t >= t0
    tt, vv = t[m], v[m] - level
    idx = np.nonzero(np.sign(vv[:-1]) * np.sign(vv[1:]) <= 0)[0]
    idx = [i for i in idx if vv[i] != vv[i + 1]]
    if not idx:
        return None
    i = idx[-1] if last else idx[0]
    return float(tt[i] + (tt[i + 1] - tt[i]) * (0 - vv[i]) / (vv[i + 1] - vv[i]))


def transition(t, v, t0: float) -> dict:
    """v0 at t0, v1 at the end, t10 (first crossing of 10 %), t90 (last crossing of 90 %) after t0."""
    v0 = float(np.interp(t0, t, v))
    v1 = float(v[-1])
    r = dict(v0=v0, v1=v1, t10=None, t90=None)
    if abs(v1 - v0) < 1e-3:
        return r
    r["t10"] = crossing(t, v, v0 + 0.1 * (v1 - v0), t0, last=False)
    r["t90"] = crossing(t, v, v0 + 0.9 * (v1 - v0), t0, last=True)
    return r


def check_seed_log(res) -> None:
    """ngspice ignores an invalid seed with only a warning: refuse such a run (KIT-NOTES)."""
    log = (Path(res.workdir) / "ngspice.log").read_text(errors="replace")
    if re.search(r"cannot use .* as seed|setseed.*ignored", log, re.I):
        raise SimError(f"{res.name}: ngspice ignored a seed (see {res.workdir}/ngspice.log)")


def seq_chunks(items: list, total: int, workers: int | None = None, per_worker: int = 2) -> list[list]:
    """`items` (the cases of one group: a block and corner, a code and supply) cut into the lists that run
    as sequence decks (seq_deck, coredeck.seq_deck): as long as they can be while every worker still gets
    `per_worker` decks of the bench's `total` cases. A sequence shares the loading of the netlist and the
    models among its cases but runs them one after another: with few cases per worker (a post-layout run of
    two cases, `make` on many cores) every case gets its own deck and the workers share them."""
    nw = workers or env.nworkers()
    size = max(1, math.ceil(total / (per_worker * nw)))
    return [items[i:i + size] for i in range(0, len(items), size)]


def chunks(n: int, parts: int) -> list[tuple[int, int]]:
    """Split runs 0..n-1 into at most `parts` contiguous (first, count) chunks."""
    parts = max(1, min(parts, n))
    size = math.ceil(n / parts)
    return [(i, min(size, n - i)) for i in range(0, n, size)]
