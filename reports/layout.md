# Layout

## Arrays wta8 / lta8: placement (layout/arraygen.py)

The array generator flattens `design/<array>.spice` and its cells (a cell-internal net `A` of
instance `XC3` becomes `A_3`). It draws every transistor with Magic's own generator
(`magic::gencell sky130::<model> ... guard 1`; one generated cell per distinct size, used by
`getcell` as often as needed). It draws the loads with
`magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 CL w 7 l 7`. Placement and routing of each
device are the cell generator's (`layout/cellgen.py:place_device`). Sizes come from
`design/sizes.spice`, so re-sizing or editing the cells re-draws the arrays.

Rows, bottom to top (`n` = cell n, `D` = dummy, `a`/`b` = the two halves of a split M1):

```
 +--------------------------------- p+ guard ring (VSS) -------------------------------------+
 | caps  : CL1 CL2 CL3 CL4 CL5 CL6 CL7 CL8              (MiM 7x7 um, 0.1 pF each)            |
 | tail  : 1.MS4 2.MS4 ... 8.MS4                          (wrapped at 600 um)                 |
 | steer : 1.MS1 MS2 MS3 MS5 | 2.MS1 ... | 8.MS1 MS2 MS3 MS5   (wrapped at 600 um)           |
 | casc  : 1.M2 M3 M4 M5 | 2.... | 8.M2 M3 M4 M5 | MB1         (wrapped at 600 um)           |
 | mirror: D 1.M8 M6 M7 2.M8 M6 M7 3.. 4.M8 M6 M7 MB2 5.M7 M6 M8 .. 8.M7 M6 M8 D  (one row)  |
 | M1    : D 1a 2a 3a 4a 5a 6a 7a 8a 8b 7b 6b 5b 4b 3b 2b 1b D                   (one row)  |
 |                                                             spine: met3 columns --> |||  |
 +-------------------------------------------------------------------------------------------+
```

- **M1 (input pairs), common centroid.** Each cell's M1 is split into two halves of
  ceil(nf/2) and floor(nf/2) fingers with the same finger width and L. The halves sit in one row
  in the order ABCDEFGH HGFEDCBA, so all eight cells have their centroid at the row centre and a
  linear gradient along the row cancels to first order. netgen merges the halves back (parallel
  devices, `w add`). There is one dummy at each end: the same L and finger width, nf=2, with
  gate, source, drain and bulk all on the rail (VSS for the WTA nfets, VDD for the LTA pfets).
- **Mirror family (M8 diode, M6 tail, M7 sink, MB2 array bias leg), one row.** The row is
  mirror-symmetric about MB2: cells 1-4 as M8 M6 M7, cells 5-8 as M7 M6 M8, with dummies
  (M8-type, nf=2, tied off) at both ends. The M1 row and the mirror row are never wrapped.
- The cascode mirrors (M2-M5), the steering devices (MS1-MS3, MS5) and the steering tails (MS4,
  41-58 fingers each) are grouped per cell in rows that wrap at 600 um.
- **Routing.** Each row has a met2 channel above it, with one track per net used in that row.
  Terminals rise on met3 stubs. Nets used in more than one channel are joined by met3 columns
  to the right of the rows (the spine). Ports are labelled on the net's lowest track, at its
  left end.
- **Caps.** The bottom plate (met3) goes to VSS through a met3 strip. The top plate (met4) goes
  to OUTi through a met4 strip and via3.
- **Guard ring.** One p+ tap ring (li + licon) encloses the whole array. It is tied to VSS on
  every channel's VSS track. `layout/rules.py` checks the array as one block.

Limits: matching is at the level of segments (each half of M1 is its own generated device with
its own tap ring), not interleaving of fingers inside one diffusion. The M6/M7/M8 mirrors are
symmetric in order but not cross-coupled 2-D.

## Sign-off (measured on the arrays, this machine; `taskset -c 0,1` for the test)

| array | size (um) | area (um^2) | instances (incl. 4 dummies, 8 caps) | Magic drc(full) | KLayout mr (feol, beol, offgrid) | netgen LVS |
|---|---|---|---|---|---|---|
| wta8 | 626.6 x 246.7 | 154 596 | 126 | 0 | 0 | match uniquely, no property errors |
| lta8 | 674.6 x 189.9 | 128 095 | 126 | 0 | 0 | match uniquely, no property errors |

For comparison, the single cells are wta_cell 12 717 um^2 and lta_cell 9 133 um^2.

LVS compares against a flat reference written from `design/<array>.spice`, its cells and
`sizes.spice` (`arraygen.reference_netlist`). The four layout dummies are listed in it as such.
Neither side has a black box of our own cells. netgen merges the parallel fingers and halves
(wta8: 102 devices, lta8: 102 devices after merging).

Times per array: layout 2.6 s, Magic DRC 2-3 s, KLayout DRC 12-16 s, LVS 4-6 s.
`pytest tests/test_layout.py -k array` takes 61 s on 2 cores; the whole file takes 74 s.

Faults planted at the array level (`--fault`): `no_guard` makes the rules check fail naming
`wta8`; `short` (IN1 to CN) makes LVS fail; `m1_narrow` (cell 1's M1) gives an LVS property
error; `spacing` gives a Magic met2.2 error.

CLI: `python -m adjudo.signoff layout|drc|lvs|rules|all wta8|lta8 [--fault F]`.
