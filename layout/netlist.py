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
