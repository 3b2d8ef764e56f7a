# Layout

Every layout is Magic Tcl written by Python; every device comes from Magic's own generators
(`magic::gencell sky130::<model> ...`); sizes come from `design/sizes.spice` and the `.param` lines
of each design file, so re-sizing or editing a netlist re-draws the layout. Nothing generated
(GDS, .mag, .ext, extracted netlists) is committed: all of it goes to `build/layout/<cell>/`.

| file | what |
|---|---|
| `layout/netlist.py` | reads any subckt of design/ (`read_elements`): transistors, `res_xhigh_po`, `pnp_05v5`, `cap_mim_m3_1`, instances; parameter expressions evaluated; one-level flattening for the arrays |
| `layout/devices.py` | generator call, geometry and placer per device kind (fet, resistor, pnp grid, MiM cap) |
| `layout/route.py` | the router all generators share: rows, channels, tracks, columns, pins, labels, guard ring |
| `layout/blockgen.py` | leaf blocks: restore_w, restore_l, dlatch, bias_ref, bias_aux, pdclamp, wta_cell, lta_cell (any subckt of primitives) |
| `layout/arraygen.py` | wta8 / lta8 (matched rows, output routing) |
| `layout/coregen.py` | composites: `bias` (bias_ref + bias_aux) and the core `adjudo_core` |
| `layout/rules.py` | rule script: closed guard ring around every array and the reference |
| `layout/cellgen.py` | the transistor placer and Tcl emitter (the original one-row cell generator, kept) |

## The router (layout/route.py)

A block is a stack of rows of items; every item reports its terminals as stubs. Between the rows
run horizontal channels; a net used in a channel gets a track there only as long as its stubs
need. Tracks are packed left-edge (nets whose spans do not overlap share a slot). Nets used in
more than one channel, ports, and nets ending on a MiM top plate get one vertical column, placed
at the median x of their stubs (searched outward for a free position: no clash with the stub
layer at any landing, column spacing kept). Two levels of the same scheme:

| level | used for | stubs | tracks | columns | pins |
|---|---|---|---|---|---|
| 1 | devices in a block | met3 | met2 (0.8 um pitch) | met4 (0.4 um) | the port's met4 column carried out of the block, top or bottom edge |
| 2 | blocks in a composite | met4 (the blocks' pins) | met3 (1.0 um pitch) | met5 (1.6 um) | met4 from the outermost channel out of the block |

'Sensitive' nets (array outputs OUTi, CN; in the core the analog outputs WAi/LAi) keep the track
slots on either side free over their span (nobody runs alongside them) and their columns keep
2.3 um from any other column. VDD and VSS run the full width of every channel that uses them
(they also screen) and rise in columns at the right. Every internal net is labelled on its first
track, so extracted netlists keep the names (CN, VCP, SN3, WA5, ...). Level-1 blocks get a p+ tap
ring (li + licon) around everything, tied to VSS at every VSS track. Each block's cell carries a
FIXED_BBOX; its pins reach that box.

A short channel (two finger contacts closer than 0.6 um, L = 0.15 um devices of the buffers and
the latch) takes narrow via1 pads; a one-finger short device takes source and drain down on met1
(devices: `layout/cellgen.py:place_device`).

## Leaf blocks (layout/blockgen.py)

Row plans, bottom to top. A device a plan does not name goes to the row of its kind (nfets,
pfets, resistors, pnps, caps), so a cell that gains a device still lays out (tested: a resistor,
an nfet and a MiM cap added to every wta_cell give a wta8 that passes DRC and LVS).

- restore_w, restore_l, dlatch, pdclamp, wta_cell, lta_cell: nfets | pfets (| resistors | pnps | caps).
- bias_ref (the reference: pnps, R1/R2 ladders and their switches, the OTA, PMOS mirrors, CE1; its own guard
  ring; rows 180 um wide, issue 14):
  ```
   D MP1a MP2a MP2b MP1b D | MP3 MP4 MW            PMOS mirrors, MP1/MP2 common centroid (ABBA), dummies on VDD
   D MN1a MN2a MN2b MN1b D | D MA1 MA2 D          OTA pair common centroid (dummies on VSS) | its load (on VDD)
   RA1 RC1 RA2 RC2 .. RA8 RC8 RLC | SA2..0 SC2..0  R2a and R2b interleaved unit by unit, each in series order
   QARR | CE1 | RT RS4 RS2 RS1 RB | SW2 SW1 SW0    pnp 3x3 (Q1 in the centre of Q2's eight), E1's cap, R1 in series order
  ```
  Resistor chains: `_chains` (a run of resistors in netlist order sharing a net other than the supplies), each
  ordered from an end; equal chains interleaved. A one-finger matched pair (MA1/MA2) is placed whole between
  dummies (`pair_items`): splitting it would draw fingers of half its width.
  The halves of a split device have the finger width of the whole; netgen merges them back.
  The pnp is the kit's fixed device cell, placed by reference by the generator (`gencell ...
  pnp_05v5_W3p40L3p40 nx 1 ny 1`, never saved or copied); the nine units are stepped at the
  generator's own array pitch (6.44 um, shared collector rings), base tied to collector in li.
- bias_aux: PD inverter, start-up (SU1, SU2, MSN, SPU, MSK, MSE, CK), PD switches, the OTA's tail (MND, MT), the LTA
  leg (MN3C, MN3, MLC, ML).
- bias = bias_aux above bias_ref, joined at level 2.

## Arrays wta8 / lta8 (layout/arraygen.py)

```
 +--------------------------------- p+ guard ring (VSS) ------------------------------+
 | loads : CL_i above its own output column (MiM 7x7 um)          pins OUT1..8 (top)  |
 | ccaps : the cells' own caps on OUT (CC_i), on the same column                      |
 | tail  : MS4 of each cell                     (wrapped at 600 um)                    |
 | steer : MS2 MS3 MS3B of each cell            (wrapped at 600 um)                    |
 | sense : MS1 MR MS5 of cell i, at the x of cell i's M7                               |
 | casc  : M5 M3 M4 M2 M3B M5B of cell i, at the x of cell i's M7; MB1                 |
 | mirror: D 1.M8 M6 M7 .. 4.M8 M6 M7 MB2 MT 5.M7 M6 M8 .. 8.M7 M6 M8 D                |
 | M1    : D 1a 2a 3a 4a 5a 6a 7a 8a 8b 7b 6b 5b 4b 3b 2b 1b D                         |
 |                                     pins VDD VSS IBIAS IN1..8 (bottom)              |
 +------------------------------------------------------------------------------------+
```
(row names from the present cells; a device not named goes to a row of its kind, wrapped)

- M1 (input pairs) common centroid: each split in halves of ceil/floor(nf/2) fingers, order
  ABCDEFGH HGFEDCBA, a dummy at each end (gate, source, drain, bulk on the rail).
- Mirror row symmetric about MB2, dummies at both ends; never wrapped.
- **Output routing** (the post-layout delay fix): the devices on OUTi (M7 in the mirror row, M5
  in the casc row, MS1's gate in the sense row) sit at one x; OUTi has a short met2 track in each
  of those channels and one met4 column that runs straight through the top plates of its caps
  (the cell's CC_i and the load CL_i, placed above it) and on out of the top edge as the pin. No OUT track runs beside another net's
  track; before, every net had a full-width (600 um) met2 track in every channel at 0.8 um pitch
  and a met3 column in a spine at the right, so neighbouring outputs ran side by side for ~2.4 mm.
  Coupling before/after: reports/signoff.md.

| array | old router (um) | area (um^2) | new router, same design (um) | area (um^2) | a later design, since re-sized (today's: reports/signoff.md) (um) | area (um^2) |
|---|---|---|---|---|---|---|
| wta8 | 626.6 x 246.7 | 154 596 | 603.8 x 195.1 | 117 785 | 548.8 x 163.4 | 89 655 |
| lta8 | 674.6 x 189.9 | 128 095 | 654.2 x 145.5 | 95 209 | 794.0 x 180.8 | 143 544 |

## The core adjudo_core (layout/coregen.py)

The instances, nets and ports come from `design/adjudo_core.spice`. Rows, bottom to top, joined at
level 2 (met3 channels, met5 columns over the blocks):

```
 row 5  dlatch XQL1..8            (each at the x of its buffer's output)   pins LOUT*, STB (top)
 row 4  restore_l XRL1..8         (each under lta8's OUTi pin: LA1..8 a few um long)
 row 3  lta8
 row 2  dlatch XQW1..8
 row 1  restore_w XRW1..8         (each over wta8's OUTi pin: WA1..8)
 row 0  bias | pdclamp | wta8     pins VDD VSS PD T0..T2 IN1..8 (bottom)
```

The rows follow from the netlist: stage 1 = the instances on an array's outputs, stage 2 = the
instances on a stage-1 instance's other signal net; each chain pin that faces the array is on the
bottom edge of its block. pdclamp holds the core's own devices (the PD clamps XCPI XCNI XCLW
XCLL); netgen flattens it into the core. IN1..8 reach both arrays' bottom pins by met5 columns;
IBW and IBL run from the bias to the arrays' IBIAS pins. The size of the core and
of every block it is built from is the generated sign-off table of reports/signoff.md (`make signoff`, read
from that run's GDS); this report no longer repeats it (its typed table had gone stale: it gave the core as
961.3 x 532.9 um).

### Pin map of adjudo_core

Written at every build to `build/layout/adjudo_core/pinmap.md` (positions move when the blocks are
re-sized). At the present sizes: pins are met4, 0.4 um wide, ending on the cell edge (the
FIXED_BBOX, origin at its lower-left corner), labelled with the port name (`port make` in the
order of the subckt line).

| # | port | edge | x (um) | | # | port | edge | x (um) |
|---|---|---|---|---|---|---|---|---|
| 1 | VDD | bottom | 955.43 | | 17 | WOUT3 | top | 370.28 |
| 2 | VSS | bottom | 959.03 | | 18 | WOUT4 | top | 425.57 |
| 3 | PD | bottom | 476.09 | | 19 | WOUT5 | top | 508.34 |
| 4 | T0 | bottom | 19.25 | | 20 | WOUT6 | top | 563.63 |
| 5 | T1 | bottom | 14.12 | | 21 | WOUT7 | top | 618.92 |
| 6 | T2 | bottom | 8.99 | | 22 | WOUT8 | top | 674.21 |
| 7 | IN1 | bottom | 378.61 | | 23 | LOUT1 | top | 280.22 |
| 8 | IN2 | bottom | 364.09 | | 24 | LOUT2 | top | 362.99 |
| 9 | IN3 | bottom | 350.37 | | 25 | LOUT3 | top | 445.76 |
| 10 | IN4 | bottom | 336.65 | | 26 | LOUT4 | top | 528.53 |
| 11 | IN5 | bottom | 322.93 | | 27 | LOUT5 | top | 647.94 |
| 12 | IN6 | bottom | 309.21 | | 28 | LOUT6 | top | 730.71 |
| 13 | IN7 | bottom | 295.49 | | 29 | LOUT7 | top | 813.48 |
| 14 | IN8 | bottom | 279.37 | | 30 | LOUT8 | top | 896.25 |
| 15 | WOUT1 | top | 259.70 | | 31 | STB | top | 491.85 |
| 16 | WOUT2 | top | 314.99 | | | | | |

Bottom pins end at y = 0, top pins at y = 532.95 um. A port added to `design/adjudo_core.spice`
gets a pin on the bottom edge (WOUT*, LOUT*, STB go to the top: `coregen.CORE_TOP_PORTS`).

## Rule script (layout/rules.py)

`python -m layout.rules GDS [CELL ...]`: every array (wta8, lta8) and the reference (bias_ref)
must be enclosed by a closed ring of tap drawn in the block itself (the devices' own rings do
not count); on a core GDS it checks all three, on a bias GDS bias_ref, otherwise the top cell. A
required block missing from the GDS fails too. Exit 1 naming each block that lacks one.

## Planted faults (`--fault`, generated by the tests, never committed)

| fault | where | guard | result |
|---|---|---|---|
| no_guard | cell, array, bias (ring of bias_ref), core (ring of bias_ref) | rule script | names the block (`bias_ref`, `wta8`, `wta_cell`) |
| startup_open | bias / core: MSK's drain on a dangling net instead of PG | LVS | no match |
| spacing | any block: two met2 shapes 0.10 um apart | DRC | Magic met2.2, KLayout m2.2 |
| short | cell (IN-OUT), array (IN1-CN), bias (PD-T0), core (IN1-IN2 on the core's tracks) | LVS | no match |
| m1_narrow | cell, array (cell 1's M1 halves), core (inside wta8) | LVS | property error |

CLI: `python -m adjudo.signoff layout|rules|drc|lvs|all|pex CELL [--fault F]`,
CELL one of wta_cell lta_cell restore_w restore_l dlatch bias_ref bias_aux pdclamp bias wta8 lta8
adjudo_core (`python -m adjudo.signoff cells` lists what `make` signs off).

## Limits

- Matching is at the level of segments (each half of M1, MP1, MN1 is its own generated device
  with its own tap ring), not finger interleaving inside one diffusion. The M6/M7/M8 mirrors are
  symmetric in order but not 2-D cross-coupled; MP3/MW share the MP row but are not interleaved.
- Every device keeps its own tap ring (guard 1): robust latch-up wise, but not dense.
- No density fill and no pads yet (a finished tile's job).
- Magic writes a LOWTAPDENSITY marker (GDS 81/14) on the core's bounding box shrunk by 250 um
  (its own tech rule for a top cell; it relaxes KLayout's latch-up tap distance inside it). Every
  device has its own tap ring, so nothing relies on it; it is not drawn by us.
