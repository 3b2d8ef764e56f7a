"""Post-layout extraction of wta8 and the first post-layout bench (issue 5 item 2).

The wta8 layout is generated here into a temporary directory, flattened and extracted with R+C
(`adjudo.signoff.pex`, KIT-NOTES recipe); nothing extracted is committed.

Checked:
* the extracted netlist is `.subckt wta8` with the ports, in order, of design/wta8.spice, and holds
  devices, resistors and capacitors;
* the tt/27 1-LSB step (mid-range pattern, 0.9 V) on the extracted array gives the correct single
  winner (only the new winner past the buffer threshold) and its output does switch in the window.

* the output routing (issue 5, layout/arraygen.py): on the C-only extraction of wta8 every OUTi
  couples less than 40 fF in all to non-supply nets and less than 10 fF to any other output (the
  old full-width tracks gave 205-390 fF and 0.18 pF between neighbours, reports/signoff.md).

* the supply distribution (layout/route.py: wide, strapped power tracks): at the tt/27 operating point
  of the 1-LSB pattern (0.9 V) no VSS terminal of the extracted wta8 rises more than 4 mV above the pin
  and no VDD terminal falls more than 10 mV below it. Reason: the sinks, steering tails and keep-alives
  are mirrored from one diode MT across the 670 um array at gm/ID ~ 15-20 /V, where 1 mV between
  sources is a 1.5-2 % current error, and the decision window is a few % wide (spec/sizing.yaml,
  ratios). The planted fault `thin_power` (the router before the straps: 9.6 mV and 23 mV measured)
  must fail it.

The 1-LSB delay limit itself is not asserted here; the test records the delay in its output
(reports/signoff.md has the measured figures before and after the routing fix).

Each judgement is a function of adjudo/signoff.py (ir_drop_violations, out_coupling_violations,
check_port_order) that the extracted-netlist tests here use and that pure tests feed values 0.1 %
inside (must pass) and 0.1 % past (must fail) each bound, one bound at a time, and port lists in
order, with two adjacent ports swapped and with one missing.

Needs magic and ngspice and the sky130A kit: a missing one is an error naming it, never a skip.
"""
import re
from pathlib import Path

import pytest

from adjudo import env, signoff
from adjudo.benches import common as C
from adjudo.benches import step
from adjudo.ngspice import run_many

env.require_tools("magic", "ngspice")


@pytest.fixture(scope="module")
def pex_wta8(tmp_path_factory):
    out = tmp_path_factory.mktemp("pex")
    r = signoff.layout("wta8", None, out)
    assert r.ok, r.line()
    r = signoff.pex("wta8", None, out, "rc")
    assert r.ok, r.line()
    return r


def test_pex_ports_and_elements(pex_wta8):
    d = pex_wta8.detail
    txt = Path(d["netlist"]).read_text()
    want = signoff._ports((signoff.ROOT / "design" / "wta8.spice").read_text(), "wta8")
    assert len(want) == 19
    signoff.check_port_order("wta8", want, signoff._ports(txt, "wta8"))
    assert d["devices"] > 100 and d["R"] > 1000 and d["C"] > 1000, d


def test_post_layout_1lsb_tt(pex_wta8, monkeypatch):
    monkeypatch.setenv("ADJUDO_ARRAY_NETLIST", pex_wta8.detail["netlist"])
    p = next(p for p in step.patterns("wta", "short") if p.name == "1lsb_0.9000")
    deck = C.tran_deck(step.TEMPLATE, "wta", [p], C.T_STEP + step.WIN_1LSB, None)
    assert re.search(r'\.include ".*wta8\.pex\.spice"', deck)
    assert "wta_cell.spice" not in deck
    (res,) = run_many([dict(deck=deck, name="test_pex_step_wta", corner="tt", temp=27.0)],
                      label="test_pex", workers=1)
    t, o, vm = C.read_waves(res.workdir, 1)
    m = step.measure("wta", p, t, o[0], vm)
    print(f"post-layout wta8 tt/27 {p.name}: correct={m['correct']} past={m['past']} "
          f"delay={m['delay'] * 1e9:.0f} ns rise={m['rise'] * 1e9:.0f} ns margin={m['margin'] * 1e3:.0f} mV")
    assert m["correct"] and m["past"] == [p.new], m   # lsb_correct == 1 for this pattern
    assert not m["censored"] and m["delay"] < step.WIN_1LSB, m


def test_out_coupling_wta8(tmp_path):
    """Coupling per output net on the C-only extraction, far below the 0.1 pF load."""
    r = signoff.layout("wta8", None, tmp_path)
    assert r.ok, r.line()
    r = signoff.pex("wta8", None, tmp_path, "c")
    assert r.ok, r.line()
    outs = [f"OUT{i}" for i in range(1, 9)]
    c = signoff.coupling(Path(r.detail["netlist"]), outs + ["CN", "IBIAS"])
    for n in outs:
        d = c[n]
        others = {k: v for k, v in d["to_listed"].items() if k.startswith("OUT")}
        print(n, f"coupling {d['coupling_total']:.1f} fF, to outputs {sum(others.values()):.2f} fF, "
                 f"to supplies {d['to_supply']:.1f} fF")
    assert signoff.out_coupling_violations(c, outs) == []


IR_VSS, IR_VDD = signoff.IR_VSS, signoff.IR_VDD      # V: limits of the supply IR drop check


def _supply_excursion(netlist: Path, tag: str, monkeypatch) -> tuple[float, float]:
    """Operating point of the extracted array at the 1-LSB pattern (0.9 V, IN2 1 LSB above, tt/27), with
    the step bench's instruments (benches/common.py): the largest rise of any VSS node above the VSS
    pin and the largest fall of any VDD node below VDD."""
    monkeypatch.setenv("ADJUDO_ARRAY_NETLIST", str(netlist))
    ins = [0.9] * 8
    ins[1] = 0.9 + C.LSB
    deck = "\n".join([C.netlist(["wta"]), C.pattern_netlist("wta", "p0", C.Pattern("ir", "1lsb", ins, ins)),
                      ".control", "op", "print all > allv.txt", 'echo "@@ done 1"', ".endc"])
    (res,) = run_many([dict(deck=deck, name=f"test_pex_ir_{tag}", corner="tt", temp=27.0)],
                      label="test_pex_ir", workers=1)
    vss, vdd = [], []
    for ln in (Path(res.workdir) / "allv.txt").read_text().splitlines():
        m = re.match(r"\s*xp0\.(vss|vdd)(\.\S+)?\s*=\s*(\S+)", ln, re.I)
        if m:
            (vss if m.group(1).lower() == "vss" else vdd).append(float(m.group(3)))
    assert len(vss) > 100 and len(vdd) > 100, f"supply nodes not found in {res.workdir}/allv.txt"
    return max(vss), C.VDD - min(vdd)


def test_supply_ir_drop_wta8(pex_wta8, monkeypatch):
    rise, fall = _supply_excursion(Path(pex_wta8.detail["netlist"]), "clean", monkeypatch)
    print(f"extracted wta8 tt/27: VSS rises {rise * 1e3:.2f} mV, VDD falls {fall * 1e3:.2f} mV")
    assert signoff.ir_drop_violations(rise, fall) == [], (rise, fall)


def test_fault_thin_power_fails_ir_drop(tmp_path, monkeypatch):
    r = signoff.layout("wta8", "thin_power", tmp_path)
    assert r.ok, r.line()
    r = signoff.pex("wta8", "thin_power", tmp_path, "rc")
    assert r.ok, r.line()
    rise, fall = _supply_excursion(Path(r.detail["netlist"]), "thin_power", monkeypatch)
    print(f"extracted wta8 (thin_power) tt/27: VSS rises {rise * 1e3:.2f} mV, VDD falls {fall * 1e3:.2f} mV")
    assert signoff.ir_drop_violations(rise, fall) != [], (rise, fall)


# ---- the judgements alone: 0.1 % inside each bound passes, 0.1 % past it fails, one bound at a time
IN, PAST = 0.999, 1.001


def test_ir_drop_bounds_edge():
    assert signoff.ir_drop_violations(IR_VSS * IN, IR_VDD * IN) == []
    v = signoff.ir_drop_violations(IR_VSS * PAST, IR_VDD * IN)
    assert len(v) == 1 and "VSS" in v[0], v
    v = signoff.ir_drop_violations(IR_VSS * IN, IR_VDD * PAST)
    assert len(v) == 1 and "VDD" in v[0], v
    # at the bound exactly: the bound is strict (value < bound passes)
    assert len(signoff.ir_drop_violations(IR_VSS, IR_VDD)) == 2


def _coupling(total: dict, to_out: dict, outs):
    """coupling()-shaped figures: each output's total, and its coupling to each other output."""
    return {n: {"to_supply": 50.0, "to_other": 0.0, "coupling_total": total.get(n, 1.0),
                "to_listed": {m: to_out.get((n, m), 0.1) for m in outs + ["CN"] if m != n}}
            for n in outs}


def test_out_coupling_bounds_edge():
    outs = [f"OUT{i}" for i in range(1, 9)]
    T, O = signoff.OUT_COUPLING_TOTAL, signoff.OUT_COUPLING_OUT
    inside = _coupling({"OUT3": T * IN}, {("OUT3", "OUT4"): O * IN}, outs)
    assert signoff.out_coupling_violations(inside, outs) == []
    v = signoff.out_coupling_violations(_coupling({"OUT3": T * PAST}, {("OUT3", "OUT4"): O * IN}, outs), outs)
    assert len(v) == 1 and v[0].startswith("OUT3: coupling"), v
    v = signoff.out_coupling_violations(_coupling({"OUT3": T * IN}, {("OUT3", "OUT4"): O * PAST}, outs), outs)
    assert len(v) == 1 and v[0].startswith("OUT3:") and "to OUT4" in v[0], v
    # a large coupling to a listed net that is not an output (CN) is not an output-to-output figure
    assert signoff.out_coupling_violations(_coupling({}, {("OUT3", "CN"): O * 2}, outs), outs) == []


def test_port_order_check():
    want = signoff._ports((signoff.ROOT / "design" / "wta8.spice").read_text(), "wta8")
    assert len(want) > 3
    e = re.escape
    signoff.check_port_order("wta8", want, list(want))                       # (a) exact: passes
    swapped = list(want)
    swapped[1], swapped[2] = swapped[2], swapped[1]
    with pytest.raises(signoff.ToolError, match=rf"wta8.*port 2: expected {e(want[1])}, found {e(want[2])}"):
        signoff.check_port_order("wta8", want, swapped)                      # (b) adjacent swap
    with pytest.raises(signoff.ToolError, match=rf"wta8.*port 3: expected {e(want[2])}, found {e(want[3])}"):
        signoff.check_port_order("wta8", want, want[:2] + want[3:])          # (c) one missing
    with pytest.raises(signoff.ToolError, match=rf"wta8.*port {len(want)}: expected {e(want[-1])}, found \(no more"):
        signoff.check_port_order("wta8", want, want[:-1])                    # the last one missing
