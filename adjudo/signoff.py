"""Sign-off wrappers: layout, DRC (Magic drc(full) + KLayout sky130A_mr.drc), LVS (Magic ext2spice + netgen),
the guard-ring rule script and the flattened extraction.

CLI (from the repository root, PDK_ROOT=/opt/pdk):
  python -m adjudo.signoff layout [CELL] [--fault F]
  python -m adjudo.signoff drc    [CELL] [--fault F]      # both decks, zero errors each
  python -m adjudo.signoff lvs    [CELL] [--fault F]      # match uniquely, pins matched, no property errors
  python -m adjudo.signoff rules  [CELL] [--fault F]      # closed guard ring: arrays, the reference
  python -m adjudo.signoff all    [CELL]                  # layout, rules, drc, lvs
  python -m adjudo.signoff pex    CELL [--mode rc|c]      # flattened R+C (or C) -> <cell>.pex_<mode>.spice
  python -m adjudo.signoff report [--layout DIR] [--report FILE]   # the sign-off table of reports/signoff.md
  python -m adjudo.signoff cells                          # the cells the sign-off covers
CELL: wta_cell, lta_cell, restore, dlatch, bias_ref, bias_aux, pdclamp (layout/blockgen.py),
the arrays wta8, lta8 (layout/arraygen.py), bias and the core adjudo_core (layout/coregen.py).
Faults (--fault): no_guard, spacing, short, m1_narrow, startup_open, thin_power (see the generators),
and the edge cases of the gates, NAME:VALUE in um (layout/cellgen.py PARAM_FAULTS):
  m2_gap:G      two met2 shapes G apart (leaf blocks, arrays, bias, core): 0.14 passes, 0.135 fails
  finger_dw:D   the widest-finger transistor D wider (leaf blocks): +-0.005 is an LVS property error
Exit 0 = pass, 1 = check failed, 2 = a tool failed or the kit is missing (message names the tool and
its log, or the kit). Everything is written under build/layout/<cell>/ (or <--out>/<cell>/),
a fault's under fault_<name>/ (fault_<name>_<value>/ for NAME:VALUE).

Result records: a step run on a cell without --fault and without --out writes its result to
build/layout/<cell>/signoff_<step>.json (step: layout, rules, drc_magic, drc_klayout, lvs, pex_rc, pex_c):
name, ok, detail, the commit and the SHA-256 of the cell's GDS the step judged (written). The record is
removed when the step starts, so a killed run leaves none; a step that raises (tool failed, kit missing)
writes a record with ok false and the error, and removes the records of the steps of its group it did
not reach. `report` reads them for every cell of `cells` (pex: PEX_CELLS) with the GDS bounding box of
build/layout/<cell>/<cell>.gds and replaces the section between `<!-- signoff:begin -->` and
`<!-- signoff:end -->` of reports/signoff.md. A missing record shows "not run", a record whose GDS hash
is not the present GDS's "stale": exit 1 naming each (the file is written); a malformed record or GDS is
an error naming the file, exit 2, nothing written. The section holds no timing: the same results give
the same bytes.

LVS runs netgen with layout/netgen_setup.tcl: the kit's setup (sourced from the kit) with the MOS W/L
tolerance tightened from 1 % to 1e-6 (reasoned there), so a width one grid step off is an error.
"""
from __future__ import annotations

import argparse
import functools
import hashlib
import json
import os
import platform
import re
import shutil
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


@functools.lru_cache(maxsize=1)
def no_aslr() -> tuple[str, ...]:
    """The prefix that runs a program with address-space randomisation off (`setarch <arch> -R`), or ()
    when this machine does not allow it. Magic writes an extraction's nodes and capacitors in the order
    of its pointer-keyed hash tables, so with randomisation the order changes from run to run, and
    extresist's R network with it: the core's R+C extraction of one layout gave between 34 727 and
    34 740 resistors and 18 879 and 18 889 capacitors in repeated runs; with it off, the same file
    every run (the wta8, lta8 and bias counts did not move either way)."""
    cmd = ("setarch", platform.machine(), "-R")
    try:
        ok = subprocess.run([*cmd, "true"], capture_output=True, timeout=30).returncode == 0
    except (OSError, subprocess.SubprocessError):
        ok = False
    return cmd if ok else ()


def _magic(tcl: Path, cwd: Path, log: Path, tool: str, prefix: tuple[str, ...] = ()):
    rc = tech() / "magic/sky130A.magicrc"
    if not rc.exists():
        raise ToolError(f"{tool}: kit magicrc not found: {rc} (PDK_ROOT={os.environ.get('PDK_ROOT')})")
    p = _run([*prefix, "magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(tcl)], cwd, log, tool=tool)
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
                              "mos_tolerance": float(m.group(1)), "report": str(rpt),
                              "devices": lvs_devices(data, txt, cell)}, time.time() - t)


def lvs_devices(data, txt: str, cell: str) -> dict | None:
    """Device counts of the top cell `cell` as netgen compared them: `layout` and `reference` (after
    netgen merged parallel devices, from its JSON), `layout_extracted` (the layout's devices before the
    merge, the left column of the report's last subcircuit summary: `model (n->m)` or `model (n)`).
    None when netgen's output does not hold them (the sign-off table then shows "-")."""
    try:
        top = [c for c in (data if isinstance(data, list) else [data]) if c.get("name", [None])[0] == cell]
        lay, ref = top[-1]["devices"]
        out = {"layout": sum(int(n) for _, n in lay), "reference": sum(int(n) for _, n in ref)}
    except (IndexError, KeyError, TypeError, ValueError, AttributeError):
        return None
    blocks = txt.split("Subcircuit summary:")
    if len(blocks) > 1:
        head = re.search(rf"^Circuit 1: {re.escape(cell)}\s", blocks[-1], re.M)
        body = blocks[-1].split("Number of devices:")[0]
        counts = [int(a) for a, _ in re.findall(r"^\S+ \((\d+)(?:->(\d+))?\)", body, re.M)]
        if head and counts:
            out["layout_extracted"] = sum(counts)
    return out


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
    # Magic reads a private copy of the layout with every timestamp set to one value: the layout step
    # writes new ones every run, and they moved the core's R+C extraction even with randomisation off
    # (no_aslr): 34 740 / 18 889 and 34 732 / 18 883 R / C elements from two layout runs; normalised,
    # three layout runs gave the same. The C-only extraction of the core is the same element for
    # element with or without the copy.
    lib = w / "mag"
    shutil.rmtree(lib, ignore_errors=True)
    lib.mkdir()
    for f in d.glob("*.mag"):
        (lib / f.name).write_text(re.sub(r"^timestamp \d+$", "timestamp 1", f.read_text(), flags=re.M))
    flat = f"{cell}_flat"
    raw = w / f"{flat}.spice"
    res = ("extract do resistance\nextract all\next2sim labels on\next2sim\n"
           "extresist tolerance 10\nextresist all\n") if mode == "rc" else "extract all\n"
    tcl = w / f"{cell}_pex.tcl"
    tcl.write_text(f"""addpath {lib}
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
    fixed = no_aslr()        # the same layout, the same extracted netlist (no_aslr)
    _magic(tcl, w, log, f"magic pex ({mode})", prefix=fixed)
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
                                "wrapped": wrapped, "ports": len(want), "aslr_off": bool(fixed)}, sec)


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


# ---- result records and the sign-off table of reports/signoff.md

# The cells `make pex` extracts (the Makefile's PEX_CELLS): the report expects a pex_rc and a pex_c
# record for each of them, and none for the others.
PEX_CELLS = ("wta8", "lta8", "bias", "adjudo_core")
# The records of a cell, signoff_<key>.json; each holds the Result of its step (pex_<mode>: "pex").
RECORD_STEPS = ("layout", "rules", "drc_magic", "drc_klayout", "lvs", "pex_rc", "pex_c")
BEGIN, END = "<!-- signoff:begin -->", "<!-- signoff:end -->"


def record_path(cell: str, key: str, layout_dir: Path | None = None) -> Path:
    """build/layout/<cell>/signoff_<key>.json (or <layout_dir>/<cell>/...)."""
    return Path(layout_dir or ROOT / "build" / "layout") / cell / f"signoff_{key}.json"


def gds_sha256(gds: Path) -> str | None:
    """SHA-256 of a GDS file, None when it does not exist."""
    gds = Path(gds)
    if not gds.is_file():
        return None
    return hashlib.sha256(gds.read_bytes()).hexdigest()


def write_record(cell: str, key: str, r: Result | None, gds_hash: str | None, error: str | None = None,
                 layout_dir: Path | None = None) -> Path:
    """Write the record of one step run (atomically): its Result's name, ok and detail (no seconds), the
    commit, and `gds_hash`, the hash of the cell's GDS the step judged (the layout step: the one it
    wrote). `error`: the step raised (a tool failed or the kit is missing): ok false, the message, no
    detail."""
    rec = {"cell": cell, "step": key,
           "name": r.name if r else ("pex" if key.startswith("pex_") else key),
           "ok": bool(r.ok) if r and error is None else False,
           "detail": r.detail if r else {},
           "commit": env.git_commit(),
           "gds_sha256": gds_hash}
    if error is not None:
        rec["error"] = error
    return env.write_if_changed(record_path(cell, key, layout_dir),
                                json.dumps(rec, indent=1, sort_keys=True, default=str) + "\n")


class RecordError(ValueError):
    """A result record or GDS the report reads is malformed (the message names the file)."""


def _need(cond: bool, f: Path, what: str, kind: str = "malformed sign-off record") -> None:
    if not cond:
        raise RecordError(f"{f}: {kind}: {what}")


def _is_count(v) -> bool:
    return isinstance(v, int) and not isinstance(v, bool) and v >= 0


def load_record(f: Path, cell: str, key: str) -> dict | None:
    """The record of `key` for `cell`, None when the file does not exist; RecordError naming the file
    when it is not the JSON record write_record writes, for this cell and step."""
    f = Path(f)
    if not f.is_file():
        return None
    try:
        rec = json.loads(f.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as e:
        raise RecordError(f"{f}: malformed sign-off record: not JSON ({e})") from None
    _need(isinstance(rec, dict), f, "not an object")
    _need(rec.get("cell") == cell and rec.get("step") == key, f,
          f"cell/step {rec.get('cell')!r}/{rec.get('step')!r}, expected {cell!r}/{key!r}")
    _need(rec.get("name") == ("pex" if key.startswith("pex_") else key), f, f"name {rec.get('name')!r}")
    _need(isinstance(rec.get("ok"), bool), f, "ok is not true/false")
    _need(isinstance(rec.get("detail"), dict), f, "detail is not an object")
    _need(isinstance(rec.get("commit"), str) and rec["commit"] != "", f, "no commit")
    _need(rec.get("gds_sha256") is None or isinstance(rec.get("gds_sha256"), str), f, "gds_sha256")
    if "error" in rec:
        _need(isinstance(rec["error"], str) and not rec["ok"], f, "error with ok true or not a string")
        return rec
    d = rec["detail"]
    if key in ("drc_magic", "drc_klayout"):
        _need(_is_count(d.get("errors")), f, "detail.errors is not a count")
        _need(rec["ok"] == (d["errors"] == 0), f, "ok disagrees with detail.errors")
        _need(isinstance(d.get("rules", []), (list, dict)), f, "detail.rules is not a list or an object")
    elif key == "lvs":
        for k in ("match", "pins_matched", "property_errors"):
            _need(isinstance(d.get(k), bool), f, f"detail.{k} is not true/false")
        _need(isinstance(d.get("bad"), dict) and all(_is_count(v) for v in d["bad"].values()), f,
              "detail.bad is not an object of counts")
        dev = d.get("devices")
        _need(dev is None or (isinstance(dev, dict) and all(_is_count(v) for v in dev.values())), f,
              "detail.devices is not an object of counts")
    elif key == "rules":
        _need(isinstance(d.get("missing_guard_ring"), list), f, "detail.missing_guard_ring is not a list")
        _need(rec["ok"] == (not d["missing_guard_ring"]), f, "ok disagrees with detail.missing_guard_ring")
    elif key.startswith("pex_"):
        _need(d.get("mode") == key[4:], f, f"detail.mode {d.get('mode')!r}, expected {key[4:]!r}")
        _need(_is_count(d.get("R")) and _is_count(d.get("C")), f, "detail.R / detail.C are not counts")
    return rec


def gds_box(gds: Path, cell: str) -> tuple[float, float] | None:
    """Width and height (um) of the top cell `cell` of a GDS; None when the file does not exist;
    RecordError naming the file when it does not read or has no such cell."""
    import gdstk
    gds = Path(gds)
    if not gds.is_file():
        return None
    try:
        lib = gdstk.read_gds(str(gds), unit=1e-6)
    except (RuntimeError, OSError, ValueError) as e:
        raise RecordError(f"{gds}: unreadable GDS ({e})") from None
    c = next((c for c in lib.cells if c.name == cell), None)
    _need(c is not None, gds, f"no cell {cell}", "GDS")
    box = c.bounding_box()
    _need(box is not None, gds, f"cell {cell} is empty", "GDS")
    (x0, y0), (x1, y1) = box
    return x1 - x0, y1 - y0


def _size_area(w: float, h: float) -> tuple[str, str]:
    """'W x H' to 0.1 um and the area to 1 um^2 (thousands spaced), from the box on the 1 nm grid and
    rounded half up in integers: a float a hair either side of a half never moves a digit."""
    wn, hn = round(w * 1000), round(h * 1000)
    tenths = lambda n: f"{(n + 50) // 100 // 10}.{(n + 50) // 100 % 10}"  # noqa: E731
    return f"{tenths(wn)} x {tenths(hn)}", f"{(wn * hn + 500_000) // 1_000_000:,}".replace(",", " ")


def _rules_list(names, n=3) -> str:
    names = [str(x).replace("|", "/") for x in names]
    return "; ".join(names[:n]) + (f"; +{len(names) - n} more" if len(names) > n else "")


def _cell_text(key: str, rec: dict) -> str:
    """The table cell of one fresh record (see report_section)."""
    if "error" in rec:
        return "**TOOL FAILED**"
    d = rec["detail"]
    if key in ("drc_magic", "drc_klayout"):
        if rec["ok"]:
            return "0"
        rules_ = d.get("rules") or []
        if isinstance(rules_, dict):
            rules_ = [f"{k} x{v}" for k, v in sorted(rules_.items())]
        return f"**FAIL** {d['errors']}" + (f" ({_rules_list(rules_)})" if rules_ else "")
    if key == "rules":
        missing = ", ".join(map(str, d["missing_guard_ring"]))
        return "closed ring" if rec["ok"] else f"**FAIL** no closed ring: {missing}"
    if key == "lvs":
        parts = ["match uniquely" if d["match"] else "no match",
                 "pins matched" if d["pins_matched"] else "pins NOT matched",
                 "property errors" if d["property_errors"] else "no property errors"]
        if d["bad"]:
            parts.append("netgen " + ", ".join(f"{k} {v}" for k, v in sorted(d["bad"].items())))
        return ("" if rec["ok"] else "**FAIL** ") + ", ".join(parts)
    if key.startswith("pex_"):
        n = f"{d['R']:,} / {d['C']:,}" if key == "pex_rc" else f"{d['C']:,}"
        return ("" if rec["ok"] else "**FAIL** ") + n.replace(",", " ")
    return "PASS" if rec["ok"] else "**FAIL**"


def report_section(layout_dir: Path | None = None, cells: list[str] | None = None,
                   pex_cells=PEX_CELLS) -> tuple[str, list[str]]:
    """The sign-off section (without the markers) from the records under `layout_dir` and each cell's
    GDS, and the list of what is not a pass (missing, stale, failed), each naming the cell, the step and
    the file relative to `layout_dir`. RecordError (a malformed record or GDS, naming the file)."""
    layout_dir = Path(layout_dir or ROOT / "build" / "layout")
    cells = list(cells or signoff_cells())
    commits, problems, rows = set(), [], []
    for cell in cells:
        gds = layout_dir / cell / f"{cell}.gds"
        now = gds_sha256(gds)
        keys = [k for k in RECORD_STEPS if not k.startswith("pex_") or cell in pex_cells]
        txt = {}
        for key in keys:
            f = record_path(cell, key, layout_dir)
            rel = f.relative_to(layout_dir)
            rec = load_record(f, cell, key)
            if rec is None:
                txt[key] = "not run"
                problems.append(f"{cell} {key}: not run (no {rel})")
                continue
            commits.add(rec["commit"])
            failed_run = "error" in rec or (key == "layout" and not rec["ok"])   # whatever the GDS now
            if not failed_run and (rec["gds_sha256"] is None or rec["gds_sha256"] != now):
                txt[key] = "stale"
                problems.append(f"{cell} {key}: stale: {gds.relative_to(layout_dir)} "
                                f"{'is missing' if now is None else 'changed'} since the step ran ({rel})")
                continue
            txt[key] = _cell_text(key, rec)
            if not rec["ok"]:
                problems.append(f"{cell} {key}: " + (rec["error"] if "error" in rec
                                                     else f"FAIL: {txt[key].replace('**FAIL** ', '')}") + f" ({rel})")
            if key == "lvs":
                dev = rec["detail"].get("devices") or {}
                if "layout" in dev:
                    txt["devices"] = (f"{dev['layout']}" + (f" / {dev['layout_extracted']}"
                                                            if "layout_extracted" in dev else ""))
        size = area = txt["layout"]
        if txt["layout"] == "PASS":
            size, area = _size_area(*gds_box(gds, cell))
        rows.append(f"| {cell} | {size} | {area} | {txt['drc_magic']} | {txt['drc_klayout']} | {txt['rules']} | "
                    f"{txt['lvs']} | {txt.get('devices', '-')} | {txt.get('pex_rc', '-')} | {txt.get('pex_c', '-')} |")
    head = (f"Sign-off results of commit(s) {', '.join(sorted(commits))}" if commits
            else "Sign-off results of commit(s) none (no result recorded)")
    lines = [head, "",
             "Generated by `python -m adjudo.signoff report` from build/layout/<cell>/signoff_<step>.json "
             "(written by each step run without --fault/--out) and the bounding box of each cell's GDS; "
             "\"not run\" = no result recorded, \"stale\" = the GDS changed since the step ran. "
             "Devices: netgen's count at the top cell, the layout after netgen merged parallel devices / as "
             "extracted (the core: its instances at the top). PEX: element counts of the flattened "
             "extraction, R+C (`--mode rc`) and C only (`--mode c`); \"-\" = not extracted.", "",
             "| block | size (um) | area (um^2) | Magic drc(full) | KLayout sky130A_mr (feol, beol, offgrid) "
             "| rules (guard ring) | netgen LVS | devices (merged / extracted) | PEX R+C: R / C elements "
             "| PEX C only: C elements |",
             "|---|---|---|---|---|---|---|---|---|---|", *rows]
    if problems:
        lines += ["", "Not passed:", ""] + [f"- {p}" for p in problems]
    return "\n".join(lines), problems


def write_section(report: Path, section: str) -> bool:
    """Replace what is between BEGIN and END in `report` by `section` (the rest kept byte for byte);
    without the markers the section is appended under its own heading. RecordError when only one
    marker is there or they are out of order. Written with env.write_report (a change in the commit
    alone leaves the file as it is). True when written."""
    report = Path(report)
    text = report.read_text() if report.is_file() else ""
    block = f"{BEGIN}\n{section}\n{END}"
    nb, ne = text.count(BEGIN), text.count(END)
    if nb == ne == 0:
        text = (text.rstrip() + "\n\n" if text.strip() else "") + \
            "## Sign-off table (`python -m adjudo.signoff report`)\n\n" + block + "\n"
    elif nb == ne == 1 and text.index(BEGIN) < text.index(END):
        text = text[:text.index(BEGIN)] + block + text[text.index(END) + len(END):]
    else:
        raise RecordError(f"{report}: the markers {BEGIN} / {END} are not one pair in order")
    return env.write_report(report, text)


def report_main(layout_dir: Path, report: Path) -> int:
    try:
        section, problems = report_section(layout_dir)
        write_section(report, section)
    except RecordError as e:
        print(f"signoff report: ERROR: {e}", file=sys.stderr)
        return 2
    print(section)
    print(f"wrote the sign-off section of {report}")
    if problems:
        print(f"signoff report: not passed (files under {layout_dir}):\n  " + "\n  ".join(problems),
              file=sys.stderr)
        return 1
    return 0


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("step", choices=sorted(GROUPS) + ["cells", "report"])
    ap.add_argument("cell", nargs="?", default="wta_cell")
    ap.add_argument("--fault", type=_fault_arg, metavar="F",
                    help=f"one of {', '.join(FAULTS)} (m2_gap:G, finger_dw:D: um)")
    ap.add_argument("--out", type=Path)
    ap.add_argument("--mode", choices=("rc", "c"), default="rc", help="pex: R+C (rc) or C only (c)")
    ap.add_argument("--layout", type=Path, default=ROOT / "build" / "layout",
                    help="report: the folder of the per-cell results (default build/layout)")
    ap.add_argument("--report", type=Path, default=env.REPORTS / "signoff.md",
                    help="report: the file whose sign-off section is replaced (default reports/signoff.md)")
    a = ap.parse_args(argv)
    if a.step == "cells":
        print(" ".join(signoff_cells()))
        return 0
    if a.step == "report":
        return report_main(a.layout, a.report)
    # only the default folder's unfaulted runs are the sign-off's results
    record = a.fault is None and a.out is None and a.cell in signoff_cells()
    gds = outdir(a.cell, a.out, a.fault) / f"{a.cell}.gds"
    steps = GROUPS[a.step]
    keys = [f"pex_{a.mode}" if s == "pex" else s for s in steps]
    ok = True
    for i, s in enumerate(steps):
        if record:      # a killed run leaves no record, never the old one
            record_path(a.cell, keys[i]).unlink(missing_ok=True)
        judged = gds_sha256(gds) if s != "layout" else None     # the GDS this step judges
        try:
            r = (STEPS[s](a.cell, a.fault, a.out, a.mode) if s == "pex"
                 else STEPS[s](a.cell, a.fault, a.out))
        except (ToolError, env.KitError) as e:
            what = "TOOL FAILED" if isinstance(e, ToolError) else "KIT MISSING"
            print(f"{s}: {what}: {e}", file=sys.stderr)
            if record:
                write_record(a.cell, keys[i], None, gds_sha256(gds) if s == "layout" else judged,
                             error=f"{what}: {e}")
                for k in keys[i + 1:]:      # not reached in this run: no old result stands for it
                    record_path(a.cell, k).unlink(missing_ok=True)
            return 2
        if record:
            write_record(a.cell, keys[i], r, gds_sha256(gds) if s == "layout" else judged)
        print(r.line(), flush=True)
        ok &= r.ok
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
