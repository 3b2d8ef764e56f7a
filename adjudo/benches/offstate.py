"""Off-state bench (issue 4 item 5): supply current with PD high, every corner: the whole core and,
separately, the bias block alone.

    python -m adjudo.benches.offstate [--form short|full] [--corners tt/27 ...] [--load array|diode]

Operating point with PD = VDD = 1.8 V (the off state has a single solution for the analog part: the
loop's gates and the arrays' bias pins are switched to the rails; the latches hold whichever state the
op picks, which changes only their leakage), trim codes 0 (all trim gates low) and 7 (all high); the
worst of the two. Two decks per corner:
  * core: design/adjudo_core.spice (bias + arrays + restoring buffers + latches) on one supply, STB low
    (holding), inputs at 0.9 V with IN3 +1 LSB and IN6 -1 LSB;
  * bias: the bias block alone, its loads (arrays) on their own supply and not counted.
Records: `i_off` (block 'core', tt/27 only: the whole core, judged, 50 nA), `i_off_core` (block 'core',
every corner, informative) and `i_off_bias` (block 'bias', every corner, informative).
"""
from __future__ import annotations

import sys

from .. import env
from ..ngspice import run_many
from ..results import record
from . import biasdeck as B
from . import common as C
from . import coredeck as D

BENCH = "offstate"
TEMPLATE = env.BENCHES / "offstate.sp"


def deck(fault, load) -> str:
    srcs = [B.common_sources()] + [f"VT{b} tb{b} 0 0" for b in range(3)]
    alter = "\n".join([f"alter vt{b} dc = 0" for b in range(3)] + ["op", 'echo "@@ ioff0 $&vdd#branch"']
                      + [f"alter vt{b} dc = {B.VDD}" for b in range(3)] + ["op", 'echo "@@ ioff7 $&vdd#branch"'])
    text = C.fill(TEMPLATE, NETLIST=B.netlist(fault, load), SOURCES="\n".join(srcs), CODE="0 and 7",
                  DUT=B.dut("c", "vdd", "pd", None, load, tnodes=("tb0", "tb1", "tb2")), ALTER=alter, VDD=B.VDD)
    return text.replace("foreach code 0 7\n", "").replace("\nend\necho", "\necho")


def core_deck(fault) -> str:
    """The whole core with PD high, STB low; trim sources VT0..VT2 on t0..t2 (altered to codes 0 and 7)."""
    srcs = [f"VT{b} t{b} 0 0" for b in range(3)] + ["VSTB stb 0 0"]
    srcs += [f"VI{i + 1} in{i + 1} 0 {v:.6f}" for i, v in enumerate(D.pattern(2, 5))]
    # a latch is bistable: without a hint the op can converge on its metastable point (both inverters
    # at VM, a crowbar current that no real hold has); start each storage node low (a valid state)
    srcs += [f".nodeset v(xcore.xq{k}{i}.m)=0 v(xcore.xq{k}{i}.mb)={D.VDD}" for k in "wl" for i in range(1, 9)]
    alter = "\n".join([f"alter vt{b} dc = 0" for b in range(3)] + ["op", 'echo "@@ ioff0 $&vdd#branch"']
                      + [f"alter vt{b} dc = {D.VDD}" for b in range(3)] + ["op", 'echo "@@ ioff7 $&vdd#branch"'])
    text = C.fill(TEMPLATE, NETLIST=D.netlist(fault), SOURCES="\n".join(srcs), CODE="0 and 7 (whole core)",
                  DUT=D.dut(), ALTER=alter, VDD=D.VDD)
    return text.replace("foreach code 0 7\n", "").replace("\nend\necho", "\necho")


@C.bench(BENCH)
def run(a) -> list[dict]:
    corners = C.corners_of(a)
    text = deck(a.fault, a.load)
    ctext = core_deck(a.fault)
    jobs = []
    for c, t in corners:
        jobs.append(dict(deck=text, name=BENCH, corner=c, temp=t))
        jobs.append(dict(deck=ctext, name=f"{BENCH}_core", corner=c, temp=t))
    res = run_many(jobs, label=BENCH, workers=a.workers)
    recs = []
    for k, (c, t) in enumerate(corners):
        r, rc = res[2 * k], res[2 * k + 1]
        i0, i7 = -r["ioff0"], -r["ioff7"]
        worst = max(i0, i7)
        note = f"bias only; code 0 {i0 * 1e9:.3f} nA, code 7 {i7 * 1e9:.3f} nA"
        recs.append(record("i_off_bias", worst, c, t, block="bias", note=note))
        c0, c7 = -rc["ioff0"], -rc["ioff7"]
        cworst = max(c0, c7)
        cnote = (f"whole core (bias + arrays + restore + latches holding); code 0 {c0 * 1e9:.3f} nA, "
                 f"code 7 {c7 * 1e9:.3f} nA; bias alone {worst * 1e9:.3f} nA")
        recs.append(record("i_off_core", cworst, c, t, block="core", note=cnote))
        if (c, t) == ("tt", 27.0):
            recs.append(record("i_off", cworst, c, t, block="core", note=cnote))
        print(f"  {c}/{t:g}C I_off(core) = {cworst * 1e9:.3f} nA, I_off(bias) = {worst * 1e9:.3f} nA", file=sys.stderr)
    C.write_results(BENCH, a, recs, dict(load=a.load, pd=B.VDD))
    return recs


def main(argv=None) -> int:
    a = B.arg_parser(__doc__).parse_args(argv)
    a.blocks = ["bias"]
    run(a)
    return 0


if __name__ == "__main__":
    sys.exit(main())
