# Sign-off: cells and arrays (DRC, LVS, PEX, post-layout step)

Measured on this machine, one core (`taskset -c 7`, `ADJUDO_JOBS=1`; the other cores were busy),
Magic 8.3, netgen 1.5, KLayout 0.30, ngspice-45, sky130A. Everything extracted lives under
`build/` (never committed). This covers the cells and the arrays; the core top (`adjudo_core`)
is not laid out yet (issue 5).

## DRC, LVS, areas, devices

`python -m adjudo.signoff drc <cell>` / `lvs <cell>` (wall time of the whole command):

| block | area (um^2) | Magic drc(full) | KLayout sky130A_mr (feol, beol, offgrid) | DRC time | netgen LVS | LVS time | devices (netgen, merged) | devices in the R+C extraction (fingers, caps) |
|---|---|---|---|---|---|---|---|---|
| wta_cell | 12 717 | 0 | 0 | 1.9 + 7.3 s | match uniquely, no property errors | 1.5 s | 13 | - |
| lta_cell | 9 133 | 0 | 0 | 1.9 + 6.5 s | match uniquely, no property errors | 1.4 s | 13 | - |
| wta8 (626.6 x 246.7 um) | 154 596 | 0 | 0 | 3.6 + 16.4 s | match uniquely, no property errors | 8.6 s | 102 (118 in the flat reference incl. dummies, halves) | 1468 |
| lta8 (674.6 x 189.9 um) | 128 095 | 0 | 0 | 3.8 + 13.6 s | match uniquely, no property errors | 6.7 s | 102 (118) | 1158 |

Areas from reports/layout.md (layout: 2.6 s per array there).

## Extraction (`python -m adjudo.signoff pex wta8|lta8 [--mode rc|c]`)

Flatten (`flatten <arr>_flat`), then the KIT-NOTES recipe (`extract do resistance; extract all;
ext2sim labels on; ext2sim; extresist tolerance 10; extresist all; ext2spice lvs; ext2spice
cthresh 0; ext2spice extresist on`; `--mode c` skips the resistance steps). The result is
renamed to `.subckt <arr>` after checking that its ports and their order equal those of
`design/<arr>.spice` (they do for both arrays: no wrapper needed; the code writes a wrapper subckt
if they ever differ, and stops with a ToolError naming missing ports, a Magic failure or an empty
output). Written: `build/layout/<arr>/<arr>.pex.spice` (last run) and `<arr>.pex_rc.spice` /
`<arr>.pex_c.spice`; work files in `build/layout/<arr>/pex_<mode>/`.

| array | mode | time | devices | R | C |
|---|---|---|---|---|---|
| wta8 | C | 1.0 s | 1468 | 0 | 1075 |
| wta8 | R+C | 2.2 s | 1468 | 12 517 | 9 090 |
| lta8 | C | 0.9 s | 1158 | 0 | 1166 |
| lta8 | R+C | 1.9 s | 1158 | 10 425 | 8 318 |

## Pre- versus post-layout, short-form step bench

`python -m adjudo.benches.step --form short --corners ... --netlist-from pex_rc|pex_c`
(`--netlist-from` / `$ADJUDO_ARRAY_NETLIST` in adjudo/benches/common.py replaces the include of
design/<b>_cell.spice + <b>8.spice by the extracted array; sizes.spice stays included, unused).
Pre-layout = build/results_arrays/step.json (re-run at tt/27 today: identical numbers).
Post-layout: build/results_post (R+C, tt), build/results_post_corners (R+C, ss/-40, ff/125),
build/results_post_c (C only, tt). Limit: delay_1lsb <= 1 us.

| block | corner | lsb_correct pre / post | delay_1lsb pre / post C / post R+C (us) | rise_time pre / post C / post R+C (us) | delay_fullscale pre / post R+C (ns) |
|---|---|---|---|---|---|
| wta8 | tt/27 | 1.00 / 1.00 | 0.48 / 1.97 / 3.39 | 0.44 / 1.87 / 3.17 | 102 / 125 |
| wta8 | ss/-40 | 1.00 / 1.00 | 0.37 / - / 1.96 | 0.34 / - / 1.83 | 85 / 102 |
| wta8 | ff/125 | 1.00 / 1.00 | 0.75 / - / 4.23 | 0.70 / - / 3.96 | 149 / 505 |
| lta8 | tt/27 | 1.00 / 1.00 | 0.50 / 3.07 / 4.19 | 0.46 / 2.88 / 1.94 | 19 / 209 |
| lta8 | ss/-40 | 1.00 / 1.00 | 0.38 / - / 3.12 | 0.36 / - / 2.94 | 20 / 292 |
| lta8 | ff/125 | 1.00 / 0.33 | 1.92 / - / 6.00 | 1.38 / - / 6.00 | 26 / 352 |

(lsb_correct: fraction of the three 1-LSB patterns decided correctly; a wrong one counts the whole
6 us window as its delay. Post C only was run at tt/27 only.)

Post-layout R+C, worst cases: wta8 ss/-40 at 0.5 V is correct with only 13 mV margin (pre: 315 mV
at tt); **lta8 ff/125 decides 2 of 3 1-LSB patterns wrongly** (no output below VM after 6 us at
0.5125 V and 1.3 V: still too slow, margins -575 / -13 mV); the pre-layout lta8 ff/125 delay
(1.92 us) already failed and is a known failure.

**The layout fails the 1-LSB delay limit at tt/27** (and see the corner rows): the decision stays
correct (one winner / loser, margins 180-670 mV) but the 1-LSB delay grows 5-8x. The C-only
extraction already gives most of it, so it is layout capacitance, the wiring resistance adds the
rest. The C-only extraction names the nets (summed extracted C per net, wta8; lta8 alike):
* **adjacent outputs are coupled by 0.18-0.19 pF each** (C between OUT1-OUT2, OUT2-OUT3, ...),
  about twice the 0.1 pF MiM load, and in a step the old and new winner move in opposite
  directions, so it counts double (Miller). Each OUT also carries ~50-85 fF to VSS.
* the shared common-source node CN carries ~1.3 pF (0.37 pF to VSS, 0.22 pF to VDD, the rest
  coupling), IBIAS ~1.6 pF (lta8: 1.1 pF to VDD alone).
Not yet traced to the drawn shapes (cap row and output tracks in layout/arraygen.py are the first
suspects); a layout fix is the next step, then re-run `make post-step`.
Unexplained: the full-scale step is slower on the C-only extraction (355-370 ns) than on R+C
(125-209 ns) at tt/27; the 1-LSB figures order as expected.

## Run times (one core, `taskset -c 7`)

| step | time |
|---|---|
| layout per array (reports/layout.md) | 2.6 s |
| DRC per array: Magic + KLayout | 3.6-3.8 s + 13.6-16.4 s |
| LVS per array | 6.7-8.6 s |
| PEX per array, C / R+C | 0.9-1.0 s / 1.9-2.2 s |
| step bench, short form, 1 corner, both arrays, pre-layout (8 decks) | 15 s |
| same, post-layout C only | 119 s |
| same, post-layout R+C | 418 s (40-70 s per deck) |
| same, post-layout R+C, ss/-40 + ff/125 (16 decks) | 816 s |
| `pytest tests/test_pex.py` (layout + R+C PEX of wta8 + one tt/27 1-LSB deck) | 75 s |

tests/test_pex.py asserts the ports and element counts of the wta8 extraction and, post-layout at
tt/27 (1-LSB at 0.9 V), the correct single winner and that the output switches in the window; it
does not assert the 1 us delay (it fails, above), and says so in its docstring.
