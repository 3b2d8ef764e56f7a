"""Read a subckt from design/*.spice and the sizes from design/sizes.spice.

The layout generators take the device list and sizes from here, so re-sizing or
changing the cell's devices re-draws the layout.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design"


@dataclass
class Device:
    name: str          # instance name without the leading X (M1, MS4, ...)
    d: str
    g: str
    s: str
    b: str
    model: str         # sky130_fd_pr__nfet_01v8 ...
    w: float           # total width, um
    l: float
    nf: int

    @property
    def is_p(self) -> bool:
        return "pfet" in self.model

    @property
    def wf(self) -> float:
        """Per-finger width on the 5 nm grid."""
        return round(self.w / self.nf / 0.005) * 0.005


def _lines(text: str):
    out = []
    for raw in text.splitlines():
        s = raw.split(";")[0].rstrip()
        if not s.strip() or s.lstrip().startswith("*"):
            continue
        if s.lstrip().startswith("+") and out:
            out[-1] += " " + s.lstrip()[1:]
        else:
            out.append(s.strip())
    return out


def read_params(path: Path = DESIGN / "sizes.spice") -> dict[str, float]:
    params: dict[str, float] = {}
    for ln in _lines(path.read_text()):
        if ln.lower().startswith(".param"):
            for k, v in re.findall(r"(\w+)\s*=\s*([^\s]+)", ln[6:]):
                params[k.lower()] = float(v)
    return params


def _value(expr: str, params: dict[str, float]) -> float:
    expr = expr.strip().strip("{}").strip("'")
    try:
        return float(expr)
    except ValueError:
        return float(params[expr.lower()])


def _subckt_body(path: Path, name: str) -> tuple[list[str] | None, list[str]]:
    """Ports of `.subckt name` in `path` (None when absent) and the lines of its body."""
    ports, body = None, []
    for ln in _lines(path.read_text()):
        tok = ln.split()
        if tok[0].lower() == ".subckt" and tok[1] == name:
            ports = tok[2:]
        elif ports is not None:
            if tok[0].lower() == ".ends":
                break
            body.append(ln)
    return ports, body


def read_subckt(name: str, path: Path | None = None,
                params: dict[str, float] | None = None):
    """Return (ports, [Device]) of subckt `name`."""
    path = path or DESIGN / f"{name}.spice"
    params = read_params() if params is None else params
    ports, body = _subckt_body(path, name)
    devs: list[Device] = []
    for ln in body:
        tok = ln.split()
        if tok[0][0].upper() == "X" and "sky130_fd_pr__" in ln and "fet" in ln:
            nodes = tok[1:5]
            model = tok[5]
            kv = dict(re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", " ".join(tok[6:])))
            kv = {k.upper(): v for k, v in kv.items()}
            w = _value(kv["W"], params)
            l = _value(kv["L"], params)
            nf = None
            if "NF" in kv:
                nf = int(_value(kv["NF"], params))
            else:
                m = re.match(r"\{?(\w+)_w\}?$", kv["W"].strip())
                if m and f"{m.group(1).lower()}_nf" in params:
                    nf = int(params[f"{m.group(1).lower()}_nf"])
            if nf is None:
                nf = max(1, math.ceil(w / 8.0))
            devs.append(Device(tok[0][1:], *nodes, model, w, l, nf))
        elif tok[0][0].upper() in "XMRC":
            raise ValueError(f"{name}: device not supported by the layout generator: {ln}")
    if ports is None:
        raise KeyError(f"subckt {name} not found in {path}")
    return ports, devs


def reference_netlist(name: str, out: Path, path: Path | None = None) -> Path:
    """Flat reference netlist with numeric W/L (um), for netgen."""
    ports, devs = read_subckt(name, path)
    lines = [f"* {name}: reference for LVS, sizes from design/sizes.spice (generated)",
             f".subckt {name} {' '.join(ports)}"]
    for d in devs:
        lines.append(f"X{d.name} {d.d} {d.g} {d.s} {d.b} {d.model} W={d.w:.4f} L={d.l:.4f}")
    lines += [".ends", ""]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines))
    return out


@dataclass
class Cap:
    name: str          # CL1 ...
    c0: str            # top plate (met4)
    c1: str            # bottom plate (met3)
    model: str
    w: float
    l: float


@dataclass
class Inst:
    name: str          # C1 ...
    cell: str          # wta_cell ...
    nodes: list[str]


def read_array(name: str, path: Path | None = None, params: dict[str, float] | None = None):
    """Return (ports, [Inst], [Device], [Cap]) of an array subckt (cells + own devices + MiM caps)."""
    path = path or DESIGN / f"{name}.spice"
    params = read_params() if params is None else params
    ports, body = _subckt_body(path, name)
    insts: list[Inst] = []
    caps: list[Cap] = []
    fets: list[str] = []
    for ln in body:
        tok = ln.split()
        if tok[0][0].upper() != "X":
            raise ValueError(f"{name}: element not supported by the array generator: {ln}")
        if "sky130_fd_pr__cap_mim" in ln:
            kv = {k.upper(): v for k, v in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", " ".join(tok[4:]))}
            caps.append(Cap(tok[0][1:], tok[1], tok[2], tok[3], _value(kv["W"], params), _value(kv["L"], params)))
        elif "sky130_fd_pr__" in ln:
            fets.append(ln)
        else:
            kv_free = [x for x in tok[1:] if "=" not in x]
            insts.append(Inst(tok[0][1:], kv_free[-1], kv_free[:-1]))
    if ports is None:
        raise KeyError(f"subckt {name} not found in {path}")
    # the array's own transistors: reuse the subckt reader on a one-subckt text
    devs: list[Device] = []
    if fets:
        tmp = "\n".join([f".subckt __own {' '.join(ports)}", *fets, ".ends"])
        import tempfile
        with tempfile.NamedTemporaryFile("w", suffix=".spice", delete=False) as f:
            f.write(tmp)
        try:
            devs = read_subckt("__own", Path(f.name), params)[1]
        finally:
            Path(f.name).unlink()
    return ports, insts, devs, caps


def flatten_array(name: str, path: Path | None = None):
    """Flatten an array: returns (ports, {cell_index: [Device with array nets]}, own devices, caps).
    Cell-internal nets become <net>_<i> (i = instance number, 1-based order of the netlist)."""
    ports, insts, own, caps = read_array(name, path)
    cells: dict[int, list[Device]] = {}
    for i, inst in enumerate(insts, 1):
        cports, cdevs = read_subckt(inst.cell)
        if len(cports) != len(inst.nodes):
            raise ValueError(f"{name}/{inst.name}: {len(inst.nodes)} nodes for {len(cports)} ports of {inst.cell}")
        m = dict(zip(cports, inst.nodes))
        f = lambda n: m.get(n, f"{n}_{i}")  # noqa: E731
        cells[i] = [Device(d.name, f(d.d), f(d.g), f(d.s), f(d.b), d.model, d.w, d.l, d.nf) for d in cdevs]
    return ports, cells, own, caps


# ---------------------------------------------------------------- generic element reader
# Used by the block, array and core generators: every element of a subckt (transistors,
# res_xhigh_po resistors, pnp, MiM caps, instances of other subckts), with its parameters
# evaluated from design/sizes.spice plus the .param lines of the subckt's own file.

PRIMS = ("fet", "res", "pnp", "cap")


@dataclass
class Elem:
    name: str              # instance name without the leading X
    kind: str              # fet | res | pnp | cap | inst
    nodes: list[str]       # fet: d g s b; res: r0 r1 sub; pnp: c b e; cap: c0 c1; inst: ports
    model: str             # sky130_fd_pr__... or the subckt name of an instance
    w: float = 0.0         # fet: total width (incl. m); res: width; cap: w
    l: float = 0.0
    nf: int = 1            # fet fingers (m folded in)
    m: int = 1             # pnp / res / cap multiplicity

    # fet terminals by name (d g s b)
    d = property(lambda self: self.nodes[0])
    g = property(lambda self: self.nodes[1])
    s = property(lambda self: self.nodes[2])
    b = property(lambda self: self.nodes[3])

    @property
    def wf(self) -> float:
        return round(self.w / self.nf / 0.005) * 0.005

    def fet(self) -> Device:
        d, g, s, b = self.nodes
        return Device(self.name, d, g, s, b, self.model, self.w, self.l, self.nf)


_FUNCS = {k: getattr(math, k) for k in ("sqrt", "exp", "log", "log10", "floor", "ceil", "pi")}
_FUNCS.update(abs=abs, min=min, max=max, int=int)


def eval_expr(expr: str, params: dict[str, float]) -> float:
    """Value of a SPICE parameter expression ({a*b/c}, 'x', 1.5, 2u) against params."""
    e = expr.strip().strip("{}").strip("'").strip()
    m = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([a-z]*)", e, re.I)
    if m:
        sc = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
              "meg": 1e6, "g": 1e9}.get(m.group(2).lower())
        if sc is not None:
            return float(m.group(1)) * sc

    def rep(mo):
        k = mo.group(0)
        if k.lower() in params:
            return repr(float(params[k.lower()]))
        if k in _FUNCS:
            return k
        raise KeyError(f"parameter {k!r} undefined in {expr!r}")
    py = re.sub(r"[A-Za-z_]\w*", rep, e)
    return float(eval(py, {"__builtins__": {}}, _FUNCS))  # noqa: S307 (only numbers and math left)


def file_params(path: Path, params: dict[str, float] | None = None) -> dict[str, float]:
    """sizes.spice parameters plus the .param lines of `path` (evaluated in order)."""
    p = dict(read_params() if params is None else params)
    for ln in _lines(path.read_text()):
        if ln.lower().startswith(".param"):
            for k, v in re.findall(r"(\w+)\s*=\s*('[^']*'|\{[^}]*\}|[^\s]+)", ln[6:]):
                p[k.lower()] = eval_expr(v, p)
    return p


def find_subckt(name: str) -> Path:
    """The design/*.spice file defining `.subckt name` (design/<name>.spice first)."""
    first = DESIGN / f"{name}.spice"
    cands = ([first] if first.exists() else []) + sorted(p for p in DESIGN.glob("*.spice") if p != first)
    for p in cands:
        if re.search(rf"^\s*\.subckt\s+{re.escape(name)}\s", p.read_text(), re.M | re.I):
            return p
    raise KeyError(f"subckt {name} not found in {DESIGN}")


def read_elements(name: str, path: Path | None = None, params: dict[str, float] | None = None):
    """Return (ports, [Elem]) of `.subckt name` (path: the file, default: found in design/)."""
    path = path or find_subckt(name)
    params = file_params(path, params)
    ports, body = _subckt_body(path, name)
    if ports is None:
        raise KeyError(f"subckt {name} not found in {path}")
    out: list[Elem] = []
    for ln in body:
        tok = ln.split()
        if tok[0].lower().startswith("."):
            continue
        if tok[0][0].upper() != "X":
            raise ValueError(f"{name}: element not supported by the layout generators "
                             f"(only X instances of sky130_fd_pr__ devices or subckts): {ln}")
        free = [x for x in tok[1:] if "=" not in x]
        kv = {k.upper(): v for k, v in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|\S+)", " ".join(tok[1:]))}
        model = free[-1]
        nodes = free[:-1]
        val = lambda k, dflt=None: eval_expr(kv[k], params) if k in kv else dflt  # noqa: E731
        mult = int(round(val("M", 1)))
        nm = tok[0][1:]
        ml = model.lower()
        if ml.startswith("sky130_fd_pr__") and "fet" in ml:
            w, l = val("W"), val("L")
            nf = val("NF")
            if nf is None:
                mo = re.match(r"\{?(\w+)_w\}?$", kv["W"].strip())
                if mo and f"{mo.group(1).lower()}_nf" in params:
                    nf = params[f"{mo.group(1).lower()}_nf"]
            nf = int(nf) if nf else max(1, math.ceil(w / 8.0))
            out.append(Elem(nm, "fet", nodes[:4], model, w * mult, l, nf * mult, 1))
        elif ml.startswith("sky130_fd_pr__res_"):
            mw = re.search(r"_(\d)p(\d+)$", ml)
            w = val("W", float(f"{mw.group(1)}.{mw.group(2)}") if mw else None)
            out.append(Elem(nm, "res", nodes[:3], model, w, val("L"), 1, mult))
        elif ml.startswith("sky130_fd_pr__pnp_"):
            out.append(Elem(nm, "pnp", nodes[:3], model, 0, 0, 1, mult))
        elif ml.startswith("sky130_fd_pr__cap_mim"):
            out.append(Elem(nm, "cap", nodes[:2], model, val("W"), val("L"), 1, mult))
        elif ml.startswith("sky130_fd_pr__"):
            raise ValueError(f"{name}: device model not supported by the layout generators: {ln}")
        else:
            out.append(Elem(nm, "inst", nodes, model))
    return ports, out


def flatten_elements(name: str, path: Path | None = None):
    """Flatten one level: instances of subckts become their primitives, nets <net>_<i>
    (i = 1-based order of the instance). Returns (ports, {i: [Elem]}, [own Elem])."""
    ports, elems = read_elements(name, path)
    cells: dict[int, list[Elem]] = {}
    own = []
    i = 0
    for e in elems:
        if e.kind != "inst":
            own.append(e)
            continue
        i += 1
        cports, celems = read_elements(e.model)
        if len(cports) != len(e.nodes):
            raise ValueError(f"{name}/{e.name}: {len(e.nodes)} nodes for {len(cports)} ports of {e.model}")
        mp = dict(zip(cports, e.nodes))
        f = lambda n: mp.get(n, f"{n}_{i}")  # noqa: E731
        cells[i] = [Elem(c.name, c.kind, [f(n) for n in c.nodes], c.model, c.w, c.l, c.nf, c.m)
                    for c in celems]
    return ports, cells, own


def elem_line(e: Elem, prefix: str = "X") -> str:
    """One reference-netlist line with numeric parameters (um)."""
    n = " ".join(e.nodes)
    if e.kind == "fet":
        return f"{prefix}{e.name} {n} {e.model} W={e.w:.4f} L={e.l:.4f}"
    if e.kind == "res":
        wpart = "" if re.search(r"_\dp\d+$", e.model) else f" W={e.w:.3f}"   # fixed-width models: L only
        return f"{prefix}{e.name} {n} {e.model}{wpart} L={e.l:.3f}" + (f" m={e.m}" if e.m > 1 else "")
    if e.kind == "pnp":
        return f"{prefix}{e.name} {n} {e.model}" + (f" m={e.m}" if e.m > 1 else "")
    if e.kind == "cap":
        return f"{prefix}{e.name} {n} {e.model} W={e.w:.3f} L={e.l:.3f}" + (f" m={e.m}" if e.m > 1 else "")
    return f"{prefix}{e.name} {n} {e.model}"
