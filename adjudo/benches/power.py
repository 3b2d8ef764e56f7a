"""Power bench of the 8-input WTA and LTA arrays (issue 3; the bias the chip gives, issue 13).

    python -m adjudo.benches.power [--form short|full] [--corners ...] [--blocks ...] [--code K]
                                   [--ideal-bias] [--results DIR]

Each array sits on its own ideal supply, fed by its own instance of the bias block (common.supply) on
a supply of its own. power_per_cell_array = the array's supply power with its share of the bias block
(common.power_probe: IBW for the WTA, half of the bias block's own current for each array) / 8, at the
DC operating point, worst of two input patterns: the hardest 1-LSB pattern at mid-range (one input
0.9125 V, seven at 0.9 V; LTA one 12.5 mV below) and full scale (one input at 1.3 V, the others at
0.5 V; LTA mirrored). A reported row per array: the brief's power_per_cell is judged on the whole core
(adjudo/benches/core_decide.py: the core's supply current / 16, restoring buffers and latches included).
The full form adds 1.62 V and 1.98 V supplies (power_per_cell_array_vdd). One ngspice process per
corner runs both blocks and all supplies.
"""
from __future__ import annotations

import sys

from .. import env
from ..ngspice import run_many
from ..results import record
from . import common as C

BENCH = "power"
TEMPLATE = env.BENCHES / "power.sp"


def patterns(block: str) -> list[tuple[str, list[float]]]:
    s, d = C.polarity(block), C.LSB
    mid = [0.9] * 8
    mid[0] = 0.9 + s * d
    hi, lo = (C.VHI, C.VLO) if s > 0 else (C.VLO, C.VHI)
    fs = [lo] * 8
    fs[0] = hi
    return [("mid_1lsb", mid), ("fullscale", fs)]


def deck(blocks, vdds, fault) -> tuple[str, list]:
    inst, tags = [], []
    for b in blocks:
        for j, (name, vin) in enumerate(patterns(b)):
            tag = f"{b}{j}"
            ins = []
            for i, v in enumerate(vin):
                inst.append(f"VI{tag}_{i + 1} i{tag}_{i + 1} 0 {v:.6f}")
                ins.append(f"i{tag}_{i + 1}")
            inst += [C.supply(b, tag), C.array(b, tag, ins)]
            tags.append((b, name, tag))
    pairs = [(b, tag) for b, _, tag in tags]
    srcs = [f"vdd_{tag}" for _, _, tag in tags]
    if not C.BIAS.ideal:
        srcs += [f"vddb_{tag}" for _, _, tag in tags] + [f"vddd_{tag}" for b, _, tag in tags if b == "wta"]
    sweep = []
    for k, v in enumerate(vdds):
        sweep += [f"alter {x} dc = {v}" for x in srcs] + ["op"]
        if k == 0:
            sweep.append(C.bias_probe(pairs, first=False))
        sweep += [C.power_probe(pairs, v).replace("@@ pw_", f"@@ p{k}_")]
    return C.fill(TEMPLATE, NETLIST=C.netlist(blocks, fault), INSTANCES="\n".join(inst),
                  SWEEP="\n".join(sweep)), tags


@C.bench(BENCH)
def run(a) -> list[dict]:
    vdds = [C.VDD] + ([1.62, 1.98] if a.form == "full" else [])
    corners = C.corners_of(a)
    text, tags = deck(a.blocks, vdds, a.fault)
    res = run_many([dict(deck=text, name=BENCH, corner=c, temp=t) for c, t in corners], label=BENCH)
    recs = []
    for (corner, temp), r in zip(corners, res):
        ib = C.check_bias(r, [(b, tag) for b, _, tag in tags], f"{BENCH} {corner}/{temp:g}C")
        for b in a.blocks:
            for k, v in enumerate(vdds):
                ps = {name: r[f"p{k}_{tag}"] / 8 for bb, name, tag in tags if bb == b}
                worst = max(ps, key=ps.get)
                row = "power_per_cell_array" if k == 0 else "power_per_cell_array_vdd"
                recs.append(record(row, ps[worst], corner, temp, block=b, vdd=v,
                                   note=f"worst pattern {worst}; " + ", ".join(f"{n} {p * 1e6:.2f} uW" for n, p in ps.items())))
                print(f"  {b} {corner}/{temp:g}C VDD={v} V: " + ", ".join(f"{n} {p * 1e6:.2f} uW/cell" for n, p in ps.items()),
                      file=sys.stderr)
            recs.append(record("ibias", ib[f"{b}0"], corner, temp, block=b,
                               note="current into the array's IBIAS pin at the operating point (pattern mid_1lsb)"))
    C.write_results(BENCH, a, recs, dict(vdds=vdds, patterns={b: patterns(b) for b in a.blocks},
                                         accounting=C.power_probe.__doc__.split("\n\n")[1].strip()))
    return recs


def main(argv=None) -> int:
    a = C.arg_parser(__doc__).parse_args(argv)
    run(a)
    return 0


if __name__ == "__main__":
    sys.exit(main())
