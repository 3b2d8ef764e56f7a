"""Off-state bench of the bias block (issue 4 item 5): supply current with PD high, every corner.

    python -m adjudo.benches.offstate [--form short|full] [--corners tt/27 ...] [--load array|diode]

Operating point with PD = VDD = 1.8 V (the off state has a single solution: the loop's gates are
switched to the rails), trim codes 0 (all trim gates low) and 7 (all high); the worst of the two.
Records: `i_off` (block 'core', tt/27 only, note 'bias only': the bias block alone until the core
exists) and `i_off_bias` (block 'bias', every corner, informative). The arrays (loads) are on their
own supply and not counted.
"""
from __future__ import annotations

import sys

from .. import env
from ..ngspice import run_many
from ..results import record
from . import biasdeck as B
from . import common as C

BENCH = "offstate"
TEMPLATE = env.BENCHES / "offstate.sp"


def deck(fault, load) -> str:
    srcs = [B.common_sources()] + [f"VT{b} tb{b} 0 0" for b in range(3)]
    alter = "\n".join([f"alter vt{b} dc = 0" for b in range(3)] + ["op", 'echo "@@ ioff0 $&vdd#branch"']
                      + [f"alter vt{b} dc = 1.8" for b in range(3)] + ["op", 'echo "@@ ioff7 $&vdd#branch"'])
    text = C.fill(TEMPLATE, NETLIST=B.netlist(fault, load), SOURCES="\n".join(srcs), CODE="0 and 7",
                  DUT=B.dut("c", "vdd", "pd", None, load, tnodes=("tb0", "tb1", "tb2")), ALTER=alter)
    return text.replace("foreach code 0 7\n", "").replace("\nend\necho", "\necho")


def run(a) -> list[dict]:
    corners = C.corners_of(a)
    text = deck(a.fault, a.load)
    res = run_many([dict(deck=text, name=BENCH, corner=c, temp=t) for c, t in corners], label=BENCH,
                   workers=a.workers)
    recs = []
    for (c, t), r in zip(corners, res):
        i0, i7 = -r["ioff0"], -r["ioff7"]
        worst = max(i0, i7)
        note = f"bias only; code 0 {i0 * 1e9:.3f} nA, code 7 {i7 * 1e9:.3f} nA"
        recs.append(record("i_off_bias", worst, c, t, block="bias", note=note))
        if (c, t) == ("tt", 27.0):
            recs.append(record("i_off", worst, c, t, block="core", note=note))
        print(f"  {c}/{t:g}C I_off(bias) = {worst * 1e9:.3f} nA ({note})", file=sys.stderr)
    C.write_results(BENCH, a, recs, dict(load=a.load, pd=1.8))
    return recs


def main(argv=None) -> int:
    a = B.arg_parser(__doc__).parse_args(argv)
    a.blocks = ["bias"]
    run(a)
    return 0


if __name__ == "__main__":
    sys.exit(main())
