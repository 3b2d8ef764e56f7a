"""Sign-off wrappers: layout, DRC (Magic drc(full) + KLayout sky130A_mr.drc), LVS (Magic ext2spice + netgen),
the guard-ring rule script and the flattened extraction.

CLI (from the repository root, PDK_ROOT=/opt/pdk):
  python -m adjudo.signoff layout [CELL] [--fault F]
  python -m adjudo.signoff drc    [CELL] [--fault F]      # both decks, zero errors each
  python -m adjudo.signoff lvs    [CELL] [--fault F]      # match uniquely, pins matched, no property errors
  python -m adjudo.signoff rules  [CELL] [--fault F]      # closed guard ring: arrays, the reference
  python -m adjudo.signoff all    [CELL]                  # layout, rules, drc, lvs
  python -m adjudo.signoff pex    CELL [--mode rc|c]      # flattened R+C (or C) -> <cell>.pex_<mode>.spice
CELL: wta_cell, lta_cell, restore, dlatch, bias_ref, bias_aux, pdclamp (layout/blockgen.py),
the arrays wta8, lta8 (layout/arraygen.py), bias and the core adjudo_core (layout/coregen.py).
Faults (--fault): no_guard, spacing, short, m1_narrow, startup_open, thin_power (see the generators),
and the edge cases of the gates, NAME:VALUE in um (layout/cellgen.py PARAM_FAULTS):
  m2_gap:G      two met2 shapes G apart (leaf blocks, arrays, bias, core): 0.14 passes, 0.135 fails
  finger_dw:D   the widest-finger transistor D wider (leaf blocks): +-0.005 is an LVS property error
Exit 0 = pass, 1 = check failed, 2 = a tool failed or the kit is missing (message names the tool and
its log, or the kit). Everything is written under build/layout/<cell>/ (or <--out>/<cell>/),
a fault's under fault_<name>/ (fault_<name>_<value>/ for NAME:VALUE).

LVS runs netgen with layout/netgen_setup.tcl: the kit's setup (sourced from the kit) with the MOS W/L
tolerance tightened from 1 % to 1e-6 (reasoned there), so a width one grid step off is an error.
"""
from __future__ import annotations

import argparse
import json
import os
import re
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from adjudo import env  # noqa: E402
from layout import arraygen, blockgen, coregen  # noqa: E402
from layout.cellgen import check_fault  # noqa: E402
from layout.netlist import find_subckt  # noqa: E402

FAULTS = tuple(dict.fromkeys(blockgen.FAULTS + arraygen.FAULTS + coregen.FAULTS))


def core_blocks() -> list[str]:
    """The leaf blocks the core instantiates besides the arrays and the bias (buffers, latches),
    from design/adjudo_core.spice."""
    _, insts, *_ = coregen._core_plan()
    return sorted({e.model for e in insts} - {"wta8", "lta8", "bias"})


def signoff_cells() -> list[str]:
    """Every cell the sign-off targets cover: the single cells, the arrays, the core's leaf blocks,
    the bias and the core."""
    return ["wta_cell", "lta_cell", "wta8", "lta8", *core_blocks(), "bias", "adjudo_core"]


def generator(cell: str):
    """The generator module of a cell: arrays, composites (bias, the core) or leaf blocks."""
    if cell in arraygen.ARRAYS:
        return arraygen
    if cell in coregen.COMPOSITES:
        return coregen
    return blockgen

def _tech_default() -> Path:
    """libs.tech of the kit PDK_ROOT/PDK name, without judging it (that is tech()'s job)."""
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A") / "libs.tech"


# The kit's libs.tech as the environment named it at import. Every step asks tech(), which checks the
# kit (env.pdk_root(): KitError naming it when PDK_ROOT/PDK do not name an installed sky130A) and
# takes the path from it; assigning another path to TECH overrides it (tests: a missing kit file).
TECH = _TECH_AT_IMPORT = _tech_default()
NETGEN_SETUP = ROOT / "layout" / "netgen_setup.tcl"


def tech() -> Path:
    kit = env.pdk_root()
    return Path(TECH) if TECH != _TECH_AT_IMPORT else kit / "libs.tech"


class ToolError(RuntimeError):
    """A sign-off tool did not run to completion (not a failed check)."""


@dataclass
class Result:
    name: str
    ok: bool
    detail: dict = field(default_factory=dict)
    seconds: float = 0.0

    def line(self) -> str:
        return f"{self.name}: {'PASS' if self.ok else 'FAIL'} {json.dumps(self.detail)} ({self.seconds:.1f} s)"


def _run(cmd, cwd: Path, log: Path, timeout=1800, tool=None, extra_env=None):
    tool = tool or cmd[0]
    kit_root = str(tech().parent.parent)
    try:
        p = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, timeout=timeout,
                           stdin=subprocess.DEVNULL, env=dict(os.environ, PDK_ROOT=kit_root, **(extra_env or {})))
    except FileNotFoundError:
        raise ToolError(f"{tool}: not found on PATH")
    except subprocess.TimeoutExpired:
        raise ToolError(f"{tool}: timed out after {timeout} s ({' '.join(map(str, cmd))})")
    log.write_text(p.stdout + "\n--- stderr ---\n" + p.stderr)
    return p


def outdir(cell: str, out: Path | None, fault: str | None) -> Path:
    """build/layout/<cell>/ (or <out>/<cell>/), with fault_<name>/ below it for planted faults.
    One directory per cell: the generator clears its .mag/.gds before drawing."""
    base = (Path(out) if out else ROOT / "build" / "layout") / cell
    # NAME:VALUE -> fault_NAME_VALUE (Magic reads ':' in a search path as a separator)
    return (base / f"fault_{fault.replace(':', '_')}" if fault else base).resolve()


def _magic(tcl: Path, cwd: Path, log: Path, tool: str):
    rc = tech() / "magic/sky130A.magicrc"
    if not rc.exists():
        raise ToolError(f"{tool}: kit magicrc not found: {rc} (PDK_ROOT={os.environ.get('PDK_ROOT')})")
    p = _run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(tcl)], cwd, log, tool=tool)
    both = p.stdout + p.stderr
    if "technology sky130A" not in both and 'technology "sky130A"' not in both or "MAGIC_DONE" not in both:
        raise ToolError(f"{tool}: magic did not run to the end with the sky130A tech (log {log})")
    return p


def layout(cell="wta_cell", fault=None, out=None) -> Result:
    t = time.time()
    tech()      # KitError naming the kit before any generator runs
    try:
        b = generator(cell).build(cell, outdir(cell, out, fault), fault)
    except (RuntimeError, ValueError) as e:
        raise ToolError(f"magic (layout): {e}")
    return Result("layout", b.gds.exists(), {"gds": str(b.gds), **b.times}, time.time() - t)


def drc_magic(cell="wta_cell", fault=None, out=None) -> Result:
    t = time.time()
    tech()      # KitError naming the kit before anything is written
    d = outdir(cell, out, fault)
    rpt = d / f"{cell}.magic_drc.txt"
    tcl = d / f"{cell}_drc.tcl"
    tcl.write_text(f"""addpath [pwd]
load {cell}
select top cell
puts "NCHILD [llength [cellname list children {cell}]]"
drc style drc(full)
drc on
box grow c 2um
drc check
drc catchup
set n 0
set f [open {rpt} w]
foreach {{why boxes}} [drc listall why] {{
  foreach b $boxes {{ incr n; puts $f "$why :: $b" }}
}}
close $f
puts "DRC_COUNT $n"
puts "MAGIC_DONE"
quit -noprompt
""")
    p = _magic(tcl, d, d / f"{cell}.magic_drc.log", "magic drc")
    if "NCHILD 0" in p.stdout:
        raise ToolError(f"magic drc: {cell} has no device instances (not loaded?)")
    m = re.search(r"^DRC_COUNT (\d+)", p.stdout, re.M)
    if not m:
        raise ToolError(f"magic drc: no count (log {d / (cell + '.magic_drc.log')})")
    n = int(m.group(1))
    whys = sorted({ln.split(" :: ")[0] for ln in rpt.read_text().splitlines()})
    return Result("drc_magic", n == 0, {"errors": n, "rules": whys[:10]}, time.time() - t)


def drc_klayout(cell="wta_cell", fault=None, out=None) -> Result:
    t = time.time()
    tech()      # KitError naming the kit before anything is written
    d = outdir(cell, out, fault)
    gds = d / f"{cell}.gds"
    rep = d / f"{cell}.klayout_drc.lyrdb"
    if rep.exists():
        rep.unlink()
    deck = tech() / "klayout/drc/sky130A_mr.drc"
    if not deck.exists() or not gds.exists():
        raise ToolError(f"klayout drc: missing {deck if not deck.exists() else gds}")
    p = _run(["klayout", "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"report={rep}",
              "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1", "-rd", f"thr={len(os.sched_getaffinity(0))}",
              "-rd", f"topcell={cell}"],
             d, d / f"{cell}.klayout_drc.log", tool="klayout drc")
    if p.returncode != 0 or not rep.exists():
        raise ToolError(f"klayout drc: rc={p.returncode}, no report (log {d / (cell + '.klayout_drc.log')})")
    root = ET.parse(rep).getroot()
    cats: dict[str, int] = {}
    for it in root.iter("item"):
        c = (it.findtext("category") or "?").strip("'")
        cats[c] = cats.get(c, 0) + 1
    n = sum(cats.values())
    return Result("drc_klayout", n == 0, {"errors": n, "rules": cats}, time.time() - t)


def lvs(cell="wta_cell", fault=None, out=None) -> Result:
    t = time.time()
    tech()      # KitError naming the kit before anything is written
    d = outdir(cell, out, fault)
    ext = d / "ext"
    ext.mkdir(exist_ok=True)
    lay = ext / f"{cell}.spice"
    if lay.exists():
        lay.unlink()
    tcl = ext / f"{cell}_ext.tcl"
    tcl.write_text(f"""addpath {d}
load {cell}
select top cell
extract all
ext2spice lvs
ext2spice -o {lay}
puts "MAGIC_DONE"
quit -noprompt
""")
    _magic(tcl, ext, ext / f"{cell}.ext.log", "magic extract")
    if not lay.exists():
        raise ToolError(f"magic extract: no netlist written (log {ext / (cell + '.ext.log')})")
    # reference from design/ with numeric sizes, plus the layout's tied-off dummies
    if cell in arraygen.ARRAYS:
        ref = arraygen.reference_netlist(cell, d / f"{cell}.ref.spice")
    else:
        ref = generator(cell).reference(cell, d / f"{cell}.ref.spice")
    rpt = d / f"{cell}.lvs.txt"
    js = d / f"{cell}.lvs.json"
    for f in (rpt, js):
        if f.exists():
            f.unlink()
    kit_setup = tech() / "netgen/sky130A_setup.tcl"
    if not kit_setup.exists():
        raise ToolError(f"netgen: kit setup not found: {kit_setup}")
    if not NETGEN_SETUP.exists():
        raise ToolError(f"netgen: our setup not found: {NETGEN_SETUP}")
    nlog = d / f"{cell}.netgen.log"
    p = _run(["netgen", "-batch", "lvs", f"{lay} {cell}", f"{ref} {cell}",
              str(NETGEN_SETUP), str(rpt), "-json"],
             d, nlog, tool="netgen", extra_env={"ADJUDO_KIT_NETGEN_SETUP": str(kit_setup)})
    if not rpt.exists():
        raise ToolError(f"netgen: no report (log {nlog})")
    m = re.search(r"^ADJUDO_NETGEN_SETUP mos_tolerance=(\S+)", p.stdout + p.stderr, re.M)
    if not m:     # netgen exits 0 whatever happens: without this line the tight tolerance never applied
        raise ToolError(f"netgen: {NETGEN_SETUP.name} did not run to its end (log {nlog})")
    txt = rpt.read_text()
    match = "Circuits match uniquely." in txt
    # flat: "Property errors were found."; hierarchical: "... match uniquely with property errors."
    prop = ("Property errors were found." in txt or "with property errors" in txt
            or "had property errors" in txt)
    bad = {}
    if js.exists():
        data = json.loads(js.read_text())
        for c in data if isinstance(data, list) else [data]:
            for k in ("badnets", "badelements", "properties"):
                if c.get(k):
                    bad[k] = bad.get(k, 0) + len(c[k])
    else:
        raise ToolError(f"netgen: no JSON report ({js})")
    pins = "failed pin matching" not in txt and "**Mismatch**" not in txt
    ok = match and not prop and not bad and pins
    return Result("lvs", ok, {"match": match, "property_errors": prop, "pins_matched": pins, "bad": bad,
                              "mos_tolerance": float(m.group(1)), "report": str(rpt)}, time.time() - t)


def rules(cell="wta_cell", fault=None, out=None) -> Result:
    from layout import rules as lr
    t = time.time()
    d = outdir(cell, out, fault)
    missing = lr.check(d / f"{cell}.gds", lr.REQUIRED.get(cell, [cell]))
    return Result("rules", not missing, {"missing_guard_ring": missing}, time.time() - t)


def _ports(spice_text: str, name: str) -> list[str]:
    """Ports of `.subckt name` (continuation lines joined), [] if absent."""
    txt = re.sub(r"\n\+", " ", spice_text)
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", txt, re.M | re.I)
    return m.group(1).split() if m else []


def check_port_order(cell: str, want: list[str], got: list[str], where: str = "") -> None:
    """The extracted `.subckt <cell>` must have exactly the ports of design/<cell>.spice, in order:
    raise ToolError naming the cell and the first position where `got` differs from `want`."""
    if got == want:
        return
    i = next((k for k, (a, b) in enumerate(zip(want, got)) if a != b), min(len(want), len(got)))
    exp = want[i] if i < len(want) else "(no more ports)"
    found = got[i] if i < len(got) else "(no more ports)"
    raise ToolError(f"pex: .subckt {cell}{' in ' + where if where else ''} has {len(got)} ports, "
                    f"design/{cell}.spice {len(want)}: first difference at port {i + 1}: "
                    f"expected {exp}, found {found}")


def pex(cell="wta8", fault=None, out=None, mode="rc") -> Result:
    """Flattened parasitic extraction (KIT-NOTES recipe) of an array into <dir>/<cell>.pex.spice
    (the last run) and <dir>/<cell>.pex_<mode>.spice:
    `.subckt <cell>` with the ports and port order of design/<cell>.spice (a wrapper subckt maps
    them when Magic's order differs). mode rc: R+C (extresist); mode c: C only."""
    if mode not in ("rc", "c"):
        raise ToolError(f"pex: mode {mode!r} (rc | c)")
    t = time.time()
    tech()
    d = outdir(cell, out, fault)
    if not (d / f"{cell}.mag").exists():
        raise ToolError(f"magic pex: no layout {d / (cell + '.mag')} (run `python -m adjudo.signoff layout {cell}`)")
    w = d / f"pex_{mode}"
    w.mkdir(exist_ok=True)
    for f in w.iterdir():
        if f.is_file():
            f.unlink()
    flat = f"{cell}_flat"
    raw = w / f"{flat}.spice"
    res = ("extract do resistance\nextract all\next2sim labels on\next2sim\n"
           "extresist tolerance 10\nextresist all\n") if mode == "rc" else "extract all\n"
    tcl = w / f"{cell}_pex.tcl"
    tcl.write_text(f"""addpath {d}
load {cell}
flatten {flat}
load {flat}
select top cell
{res}ext2spice lvs
ext2spice cthresh 0
{"ext2spice extresist on" if mode == "rc" else ""}
ext2spice -o {raw}
puts "MAGIC_DONE"
quit -noprompt
""")
    log = w / f"{cell}.pex.log"
    _magic(tcl, w, log, f"magic pex ({mode})")
    if not raw.exists() or raw.stat().st_size == 0:
        raise ToolError(f"magic pex: no netlist written (log {log})")
    txt = raw.read_text()
    want = _ports(find_subckt(cell).read_text(), cell)
    got = _ports(txt, flat)
    if not got:
        raise ToolError(f"magic pex: no .subckt {flat} in {raw} (log {log})")
    missing = [p for p in want if p not in got]
    if missing:
        raise ToolError(f"magic pex: ports {missing} of design/{cell}.spice missing from the extracted "
                        f".subckt {flat} ({raw})")
    final = d / f"{cell}.pex.spice"
    body = txt
    if got == want:
        body = re.sub(rf"^(\.subckt\s+){flat}\b", rf"\g<1>{cell}", body, count=1, flags=re.M | re.I)
        body = re.sub(rf"^(\.ends\s+){flat}\b", rf"\g<1>{cell}", body, flags=re.M | re.I)
        wrapped = False
    else:   # wrapper: design port order onto Magic's (extra Magic ports are left as internal nodes)
        body += (f"\n.subckt {cell} {' '.join(want)}\n"
                 f"X0 {' '.join(p if p in want else p + '_nc' for p in got)} {flat}\n.ends {cell}\n")
        wrapped = True
    lines = body.splitlines()
    dev = len(re.findall(r"\bsky130_fd_pr__\w+", re.sub(r"\n\+", " ", body)))
    nr = sum(1 for ln in lines if re.match(r"^R\S*\s", ln, re.I))
    nc = sum(1 for ln in lines if re.match(r"^C\S*\s", ln, re.I))
    head = (f"* {cell}: flattened Magic extraction, mode {mode} (adjudo.signoff pex), "
                     f"ports as design/{cell}.spice\n")
    check_port_order(cell, want, _ports(body, cell), str(final))
    final.write_text(head + body)
    (d / f"{cell}.pex_{mode}.spice").write_text(head + body)
    sec = time.time() - t
    return Result("pex", True, {"mode": mode, "netlist": str(final), "devices": dev, "R": nr, "C": nc,
                                "wrapped": wrapped, "ports": len(want)}, sec)


_SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18, "": 1.0}


def coupling(netlist: Path, nets: list[str], supplies=("VDD", "VSS", "VSUBS")) -> dict[str, dict]:
    """Extracted capacitance per net from a C (or R+C) extraction, in fF: to each supply, to every
    other listed net (the worst one named), to everything else, and the total coupling to
    non-supply nets. Magic names extracted R-network nodes <net>.<n>: they count as <net>."""
    want = set(nets)
    base = lambda n: n.split(".")[0] if n.split(".")[0] in want or n.split(".")[0] in supplies else n  # noqa: E731
    out = {n: {"to_supply": 0.0, "to_listed": {}, "to_other": 0.0} for n in nets}
    txt = re.sub(r"\n\+", " ", netlist.read_text())
    for ln in txt.splitlines():
        m = re.match(r"^C\S*\s+(\S+)\s+(\S+)\s+([\d.eE+-]+)([fpnua]?)", ln)
        if not m:
            continue
        a, b = base(m.group(1)), base(m.group(2))
        v = float(m.group(3)) * _SI[m.group(4)] * 1e15
        for x, y in ((a, b), (b, a)):
            if x in want and x != y:
                if y in supplies:
                    out[x]["to_supply"] += v
                elif y in want:
                    out[x]["to_listed"][y] = out[x]["to_listed"].get(y, 0.0) + v
                else:
                    out[x]["to_other"] += v
    for n, d in out.items():
        d["worst_listed"] = max(d["to_listed"].items(), key=lambda kv: kv[1], default=("-", 0.0))
        d["coupling_total"] = sum(d["to_listed"].values()) + d["to_other"]
    return out


# ---- judgements on extracted netlists (tests/test_pex.py holds them on wta8; pure tests feed them
# values a hair either side of each bound)
# Supply IR drop at the 1-LSB operating point (0.9 V, tt/27): the sinks, tails and keep-alives are
# mirrored from one diode across the 670 um array at gm/ID ~ 15-20 /V, where 1 mV between sources is
# a 1.5-2 % current error against a decision window a few % wide (spec/sizing.yaml, ratios).
IR_VSS = 4e-3       # V: largest rise of any VSS node above the VSS pin
IR_VDD = 10e-3      # V: largest fall of any VDD node below VDD
# Output coupling on the C-only extraction, far below the 0.1 pF load (issue 5: the old full-width
# tracks gave 205-390 fF and 0.18 pF between neighbours).
OUT_COUPLING_TOTAL = 40.0   # fF: one output to every non-supply net
OUT_COUPLING_OUT = 10.0     # fF: one output to any other single output


def ir_drop_violations(rise: float, fall: float) -> list[str]:
    """Which supply IR-drop bound (strict: value < bound passes) `rise` (V, VSS) and `fall` (V, VDD)
    break; [] passes."""
    bad = []
    if not rise < IR_VSS:
        bad.append(f"VSS rises {rise * 1e3:.3f} mV (limit < {IR_VSS * 1e3:g} mV)")
    if not fall < IR_VDD:
        bad.append(f"VDD falls {fall * 1e3:.3f} mV (limit < {IR_VDD * 1e3:g} mV)")
    return bad


def out_coupling_violations(c: dict[str, dict], outs: list[str]) -> list[str]:
    """Which output breaks a coupling bound (strict), from coupling()'s figures (fF) of each net in
    `outs`: coupling_total, and to_listed (the other outputs are the listed nets named in `outs`)."""
    bad = []
    for n in outs:
        d = c[n]
        if not d["coupling_total"] < OUT_COUPLING_TOTAL:
            bad.append(f"{n}: coupling {d['coupling_total']:.3f} fF (limit < {OUT_COUPLING_TOTAL:g} fF)")
        others = {k: v for k, v in d["to_listed"].items() if k in outs and k != n}
        k, v = max(others.items(), key=lambda kv: kv[1], default=("-", 0.0))
        if not v < OUT_COUPLING_OUT:
            bad.append(f"{n}: {v:.3f} fF to {k} (limit < {OUT_COUPLING_OUT:g} fF to another output)")
    return bad


STEPS = {"pex": pex, "layout": layout, "drc_magic": drc_magic, "drc_klayout": drc_klayout, "lvs": lvs, "rules": rules}
GROUPS = {"layout": ["layout"], "drc": ["drc_magic", "drc_klayout"], "lvs": ["lvs"],
          "rules": ["rules"], "pex": ["pex"], "drc_magic": ["drc_magic"], "drc_klayout": ["drc_klayout"], "all": ["layout", "rules", "drc_magic", "drc_klayout", "lvs"]}


def _fault_arg(v: str) -> str:
    try:
        check_fault(v, FAULTS)
    except ValueError as e:
        raise argparse.ArgumentTypeError(str(e)) from None
    return v


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("step", choices=sorted(GROUPS) + ["cells"])
    ap.add_argument("cell", nargs="?", default="wta_cell")
    ap.add_argument("--fault", type=_fault_arg, metavar="F",
                    help=f"one of {', '.join(FAULTS)} (m2_gap:G, finger_dw:D: um)")
    ap.add_argument("--out", type=Path)
    ap.add_argument("--mode", choices=("rc", "c"), default="rc", help="pex: R+C (rc) or C only (c)")
    a = ap.parse_args(argv)
    if a.step == "cells":
        print(" ".join(signoff_cells()))
        return 0
    ok = True
    for s in GROUPS[a.step]:
        try:
            r = (STEPS[s](a.cell, a.fault, a.out, a.mode) if s == "pex"
                 else STEPS[s](a.cell, a.fault, a.out))
        except ToolError as e:
            print(f"{s}: TOOL FAILED: {e}", file=sys.stderr)
            return 2
        except env.KitError as e:
            print(f"{s}: KIT MISSING: {e}", file=sys.stderr)
            return 2
        print(r.line(), flush=True)
        ok &= r.ok
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
