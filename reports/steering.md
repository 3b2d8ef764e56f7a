# Steering: update (helper, WTA M1 L = 1, steering mirror L = 2, s = 4.0)

**Changed.** WTA M1 L 0.35 -> 1.0 (W 61 -> 109 um at gm/ID 25) and WTA Ms2/Ms3 L 1 -> 2. These are per-array
`l_rules` in spec/sizing.yaml, read by the new `knob:<dev>` L rule in adjudo/sizing.py. The WTA steering tail
s goes from 3.4 to 4.0; alpha stays 0.35. The LTA is unchanged (its sizes are bit-identical).

**Why the WTA failed at 0.5 V (operating points, scratch build/scratch/w/op.py):**
- ff/125: the tail is saturated (CN 0.21 V, x = 0.97). The over-steering comes from the lvt pfet
  Ms2/Ms3 mirror at L = 1. DIBL at VSD(Ms3) ~ 1.6 V against the diode's 0.27 V gives it a gain of 1.31
  (34.4 uA out of CN for Ms4 = 26.2 uA). Each loser's keep-alive comes out 3x (1.45 uA for 0.48 uA): its
  Ms2 diode sits at VSG = 43 mV, below 4 UT. Only 17.4 of the 62 uA of tail current was left for the
  M1s: winner 2.70 uA, sink 2.94 uA. The winner then sits at the clamp, 0.83 V, just under VM.
- ss/-40: CN is 0.023 V, so the tail delivers x = 0.55 (4.4 of 8 uA). Ms4 is also out of saturation,
  with SN1 at 0.012 V.
- The 1-LSB decision is a current comparison, I_M1 against alpha I. The winner-to-loser ratio is fixed
  by the step: exp(LSB / n UT), 1.28 at 125 C and about 1.6 at -40 C. So the current R left for the
  M1s must lie in [alpha (7 + r) / r, alpha (7 + r)], a window of only +-12 % at 125 C.
- M1 at L = 1 raises CN at ss/-40 by about 50 mV (less reverse-short-channel Vt, deeper weak
  inversion). L = 2 on the mirror removes most of the gain error. After both changes every WTA 1-LSB
  pattern passes at the short corners for s = 4.0. For s 3.4-4.0 it passed at alpha 0.35; s = 4.3,
  or alpha 0.45, fails at 0.5 V.

**Ties remain unsolved.** Exact ties stay in the symmetric state: the simulator never breaks the
symmetry. Each tied OUT settles where its Ms1 steers (T - R)/k, at V(SN) + VGS(Ms1). Measured,
that level spans 0.04 V to 1.03 V over the patterns and corners, and VM is 0.76-0.84 V. With the
small Ms1, a 25 uA diode needs VGS = 0.68 V at ss/-40; with lvt, W x4 it is 0.63 V. Neither has
margin. The failures move erratically with s:

| s (alpha 0.35) | WTA 1-LSB fails | WTA tie patterns failing (tt, ss/-40, ff/125) |
|---|---|---|
| 3.4 | 0 (tt 1.29 V delay 5.9 us) | 8 |
| 3.7 | 0 | 12 |
| 4.0 | 0 | 3 (tt tie2_exact 0.9; ss tie3_exact 0.9; ff tie2_exact 1.3) |
| 4.3 | 1 (ff/125 0.5 V) | 11 |
| 4.6 | 3 (0.5 V, all corners) | 4 |
| 4.0, Ms1 nfet_01v8_lvt | 1 (ss/-40 0.5 V) | 3 |

Short form at the shipped point (build/scratch/res_final): every row PASSes except three.
- WTA ties_multiple_winners: 2 / 3 / 2 at tt/27, ss/-40, ff/125.
- LTA delay_1lsb at ff/125: 1.92 us (LTA unchanged).
- WTA figures: delay_1lsb 480 / 369 / 746 ns; power 31.9 / 31.3 / 32.2 uW per cell; offset sigma 2.31 mV; MC 2-LSB 1.0.

Next: make the symmetric tie state sit well below VM. Two ways were not tried. One: give Ms1 a
threshold-shifted clamp, such as a diode-connected device in series at its source, so the tie clamp
is near 0.4 V. Two: add real hysteresis, a cross-coupled pull-down on OUT. The x-tracking bias (idea
a) was not built.

---

# Steering window (Ms4 = s x tail, sink M7 = alpha x tail): WORK IN PROGRESS, no clean window yet

Scratch measurements (build/scratch/h.py, grid.py). This page is not a sign-off. The official benches are in adjudo/benches/.
Cases per corner: a 1-LSB step at 0.5, 0.9 and 1.3 V (seven inputs equal, one 1 LSB above for the WTA or below for the LTA; every input kept in 0.5..1.3 V).
Ties: 2 or 3 inputs equal at the top, with the rest 1 LSB or 100 mV away; the top 2 or 3 spread by 0.25 LSB; all 8 equal.
Pass means exactly the right output is past VDD/2 before and after the step, and a tie leaves at most one output past VDD/2.

## Why per-cell SN, and the sizing argument for Ms4
Each cell's steering pair (Ms1 on OUT, Ms4 on its own SN) acts as a clamp. When OUT rises past about
VGS(Ms1) + V(SN), the cell takes up to s I_D1 from its own Ms4 and the Ms2/Ms3 mirror puts it into CN.
That starves every M1. Let x be the tail's delivered fraction: about 0.8-0.9 when CN is about 0.05 V, and above 1 at high CN from CLM.
With k the keep-alive fraction, the current left for steering when every output sits at its sink is
N = 8 (x - k - alpha) I_D1.
- A single winner goes fully high only if its Ms4 saturates, so s < N(x_min).
- Two tied tops with the rest far below have N2 = 8(x - k) - 2 alpha to remove. If both Ms4 saturate, both go high.
  So s > N2/2 = 4(x_max - k) - alpha.
- With a shared SN the total steering is fixed (s I_D1) whatever the number of high outputs. Two tied cells then share it and both stay high.
  A per-cell SN makes the steering grow with the number of high outputs. A tied pair ends partly steering at the clamp level VGS(Ms1) + V(SN), which must stay below VDD/2.
- The window needs 8 x_min - 4 x_max > 4k + 7 alpha. A small alpha and k widen it. A starved tail (x_min) closes it.
  This is why the WTA at 0.5 V input fails at cold or slow corners, where CN is 0.02-0.07 V.
- Ms1's gate is on OUT. A weak-inversion Ms1 (gm/ID 22, W = 116 um) added ~1 pF and tripled the 1-LSB delay.
  Ms1 must be small, but its VGS sets the clamp level of tied outputs. The measured result is very sensitive to its W:
  W = 15.55 um and 15.61 um give different tie failures, so the tie outcome is marginal.

## (steer, alpha) -> failures, short corners (tt/27, ss/-40, ff/125)
I_D1 8.0 uA (WTA) / 10.1 uA (LTA), k = 0.0625, diode = 0.25, l_tail = 2.
Ms1 is the small strong-inversion device except in the first block.

| array | alpha | s | failures | worst 1-LSB delay (ns) |
|---|---|---|---|---|
| WTA, Ms1 weak inversion (gm/ID 22, ~1 pF) | 0.35 | 2.9 | ss/-40 0.5 lsb; tie2(100 mV) @1.3 tt, ss, ff | 1410 |
| WTA | 0.25 | 3.4 | 16 (tie2/tie3 at 0.9 and 1.3 V, all corners) | 634 |
| WTA | 0.25 | 3.8 | 9 (ss/-40 0.5 lsb, tie2/tie3) | 604 |
| WTA | 0.25 | 4.2 | 10 (ss/-40 0.5 lsb, tie2/tie3) | 621 |
| WTA | 0.35 | 3.4 | 9 (ss/-40 0.5 lsb, tie2/tie3) | 466 |
| WTA | 0.35 | 3.8 | 12 | 446 |
| WTA | 0.35 | 4.2 | 12 (incl. tt and ff 0.5 lsb) | 491 |
| LTA | 0.25 | 3.4 | 1 (ss/-40 tie3(100 mV) @0.9) | 1918 (ff/125, 0.5 V) |
| LTA | 0.25 | 3.8 | 3 | 2407 |
| LTA | 0.25 | 4.2 | 5 (ff/125 lsb at all levels) | 587 |
| LTA | 0.35 | 3.4 | 3 (ff/125 lsb) | 1278 |
| LTA | 0.35 | 3.8 | 4 | 688 |
| LTA | 0.35 | 4.2 | 5 | 961 |

The WTA tie failures do not fall off monotonically with s, and they change with a 0.4 % change of Ms1 W.
The tie outcome is therefore decided by metastable settling inside the 2.5 us static run, not by a steady state.
No (s, alpha) point is clean at all short corners. The current ship point is WTA 0.35/3.4 and LTA 0.25/3.4.
It is not inside a window; the full-corner results are below.

### WTA

| corner | 1-LSB @0.5 | @0.9 | @1.3 | 1-LSB delay 0.5/0.9/1.3 (ns) | FS delay (ns) | power/cell (uW) | ties failing (case@level) | CN @0.5/0.9/1.3 (V) |
|---|---|---|---|---|---|---|---|---|
| tt/27 | ok | ok | ok | 327/376/336 | 81 | 35.3 | none | 0.100/0.432/0.768 |
| tt/-40 | FAIL | ok | ok | (no winner)/312/264 | 71 | 33.9 | tie3_0.1@0.9 | 0.045/0.377/0.712 |
| tt/125 | ok | ok | ok | 616/515/470 | 102 | 36.4 | none | 0.179/0.514/0.849 |
| ss/27 | FAIL | ok | ok | (no winner)/363/328 | 75 | 35.3 | tie3_0.1@1.3 | 0.078/0.408/0.744 |
| ss/-40 | FAIL | ok | ok | (no winner)/299/258 | 66 | 34.8 | tie2_0.1@0.9 | 0.023/0.353/0.688 |
| ss/125 | ok | ok | ok | 632/488/449 | 91 | 37.0 | none | 0.155/0.488/0.823 |
| ff/27 | ok | ok | ok | 332/393/347 | 89 | 35.4 | none | 0.123/0.456/0.792 |
| ff/-40 | FAIL | ok | ok | (no winner)/324/271 | 76 | 34.5 | none | 0.067/0.401/0.736 |
| ff/125 | FAIL | ok | ok | (no winner)/579/506 | 117 | 36.8 | none | 0.207/0.541/0.876 |
| sf/27 | ok | ok | ok | 459/365/335 | 72 | 35.9 | none | 0.129/0.463/0.799 |
| fs/27 | FAIL | ok | ok | (no winner)/404/348 | 94 | 34.7 | tie3_0.1@1.3 | 0.071/0.403/0.737 |

### LTA

| corner | 1-LSB @0.5 | @0.9 | @1.3 | 1-LSB delay 0.5/0.9/1.3 (ns) | FS delay (ns) | power/cell (uW) | ties failing (case@level) | CN @0.5/0.9/1.3 (V) |
|---|---|---|---|---|---|---|---|---|
| tt/27 | ok | ok | ok | 519/493/490 | 19 | 41.3 | none | 0.641/1.048/1.411 |
| tt/-40 | ok | ok | ok | 412/396/389 | 23 | 41.6 | none | 0.825/1.174/1.562 |
| tt/125 | ok | ok | ok | 922/715/736 | 18 | 42.4 | none | 0.481/0.816/1.197 |
| ss/27 | ok | ok | ok | 492/468/461 | 18 | 41.1 | none | 0.774/1.130/1.514 |
| ss/-40 | ok | ok | ok | 376/365/366 | 20 | 40.4 | tie3_0.1@0.9 | 0.855/1.278/1.666 |
| ss/125 | ok | ok | ok | 676/619/625 | 16 | 42.0 | none | 0.592/0.895/1.288 |
| ff/27 | ok | ok | ok | 601/529/524 | 20 | 41.8 | none | 0.598/0.886/1.307 |
| ff/-40 | ok | ok | ok | 466/428/416 | 24 | 43.0 | none | 0.736/1.074/1.458 |
| ff/125 | ok | ok | ok | 1918/948/1052 | 26 | 41.9 | none | 0.405/0.719/1.090 |
| sf/27 | ok | ok | ok | 438/442/439 | 16 | 41.4 | tie2_0.1@0.9 | 0.802/1.183/1.559 |
| fs/27 | ok | ok | ok | 755/567/560 | 21 | 42.5 | tie2_0.1@0.5 | 0.565/0.820/1.258 |

(Full set: ss/tt/ff x -40/27/125 plus sf/fs at 27 C. Sizes from `python -m adjudo.sizing` with spec/sizing.yaml at the time of writing.)
