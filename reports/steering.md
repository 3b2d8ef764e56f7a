# Steering: why the arrays oscillated, and the cell that does not

Measured at the short-form corners (tt/27, ss/-40, ff/125), 1.8 V, ideal IBIAS. Figures from
`build/results/{loopgain,step,ties}.json` of this commit's benches (`make arrays`); scratch studies
that led here are summarised, not shipped.

## 1. What was wrong: the steering loop was unstable

The tie failures of the previous cell (two or three outputs past threshold, values that changed
"erratically" with a 0.4 % change of Ms1's width) were not a static window problem. In every tied
or near-tied state the outputs **oscillated** at 8-18 MHz with 0.5-1 V amplitude (tie3 at 0.9 V,
tt/27; tie2 at 0.25 LSB spread, tt/27; tie3 at 0.25 LSB, ff/125), and the benches sampled the
oscillation at an arbitrary phase at the end of the window. The 1 ns-edge power-up at ff/125 C that
"took 15 us or never decided" (issue 4) was the same oscillation.

The loop: OUT -> Ms1 -> P -> Ms3 -> CN -> M1 -> A -> M3/M5 -> OUT. When k cells sit at their clamp
together, each Ms1 carries a large part of the tail (two tied: ~3 tail units each), so the loop
transconductance is high while OUT (0.1 pF) is the only dominant pole. Broken at the Ms1 gates of the
tied cells (new bench `loopgain`, AC analysis at the tied operating point) the old cell measured
**44-47 dB of loop gain, a crossover of 18-32 MHz and a phase margin of -57 to -89 deg** (k = 2, 3, 8 at
all three corners). The extra phase came from the steering mirror's node P (Ms2/Ms3 341 um x 2 um,
~8 pF: a 2 MHz pole), the mirror input A (at the clamp each tied cell's mirror carries only
alpha x I_D1 = 2.8 uA: ~20 MHz) and CN (~45 MHz).

The physics that makes this hard: at a clamp the steering must shed almost the whole tail, so the
loop's Gm ~ (clamp current)/(the OUT swing over which Ms1 turns on). With the clamp kept below the
buffer threshold that swing is a few hundred mV, and Gm/C_OUT then puts the crossover far above the
internal poles. Only three levers exist: less loop gain where the current is large (degeneration),
faster internal nodes, and more capacitance on OUT.

## 2. The cell now (design/wta_cell.spice, lta_cell.spice; the LTA is the full dual)

1. **Ms1 degeneration MR**: a MOS in triode with its gate on VDD (WTA nfet 0.42/1.105 um; the LTA a pfet
   4/0.5 um with its gate on VSS). It cuts the loop gain where the steering current is large (two or
   three tied). A res_xhigh_po was tried first: its voltage-coefficient model gave ngspice a second,
   non-physical operating point (Ms1's source at +456 V) in about one deck in ten; the MOS does not.
2. **Small steering mirror** Ms2/Ms3 (WTA 12/1 um pfet_lvt, LTA 24/1 um nfet_lvt, strong inversion):
   P moves above 100 MHz. Ms1 is an lvt device (a lower clamp level).
3. **Compensation capacitor CC** (cap_mim_m3_1, WTA 6.5 x 6.5 um, LTA 9 x 9 um) on every output, beside
   the 0.1 pF buffer load CL: OUT becomes the dominant pole of the steering loop.
4. **Mirror bias M9** (on VT): draws b tail units (WTA 0.08, LTA 0.01) from the mirror input A while the
   sink M7 takes alpha + b, so the comparison is unchanged but A, the slowest internal node of the loop
   in tied states, runs at a higher current.
5. **Tail-tracking bias VT** (the reason the decision window holds at every corner). The sink M7,
   the steering tail Ms4, the keep-alive Ms5 and M9 are mirrored from VT, the array's diode MT, which
   receives a 1/4 copy of every cell's output current (M3B/M5B, a replica of the cascoded output branch)
   and of every cell's steering current (Ms3B). By KCL at CN the sum is the tail current T0 itself,
   whatever the steering state, so alpha, s and k are fractions of the *actual* tail. Before, the tail
   starved by up to 45 % at 0.5 V input at ss/-40 (CN = 0.02 V) while the sink and Ms4 did not, which
   either held the winner at its own clamp or let two tied cells both saturate, depending on the corner.
   With everything a fraction of T0, the two window conditions (spec/sizing.yaml, `ratios`) are
   corner-independent:
   - the winner saturates its own steering: (1 - k - s/8) f1 > alpha/8 (f1 = 0.155, a winner 1 LSB above
     seven equal inputs at 125 C);
   - two tied inputs cannot both saturate theirs: (1 - k - s/4) f2 < alpha/8 (f2 <= 0.5).
   The shipped WTA point (alpha 0.50, s 4.24, k 0.0625; picked from the Pareto front,
   reports/pareto_wta.md) satisfies the second for any f2 (1 - k - s/4 < 0) and the first with 1 % to
   spare (0.4075 x 0.155 = 0.0632 against 0.0625); the 1-LSB decision is correct at every corner and
   level with 170-341 mV to spare, because the formula takes the losers' steering current as fixed
   while the winner's rising output also turns their Ms1 off. The far tie (two inputs at 1.3 V, six at
   0.5 V: the pair takes almost the whole tail) is the pattern that bounds s from below: at s = 3.6
   (alpha 0.40) both tied outputs passed the buffer threshold.
   The LTA ships alpha 0.3, s 3.4.
6. **Copies drawn as their masters' fingers.** The layout draws every device as fingers of W/nf and the
   netlists now pass nf. The first extraction of the new point decided no winner at 0.5 V (tt/27): the
   schematic had simulated each device as one wide transistor, and the 1/4 copies M3B, M5B and Ms3B
   (5.4, 4.3, 3 um fingers) against masters of 7.2, 6.9 and 6 um fingers are different devices
   (narrow-width threshold shift): the extracted decided output sat at 1.28 V against 1.57 V in the
   schematic, below restore_w's threshold. A schematic with nf reproduced the extraction to the mV.
   Sizing now gives every copy its master's finger (the master gets copy x nf_copy fingers, and its
   mirror partner M2, M4, Ms2 the same count: adjudo/sizing.py `_match_fingers`), so the copy ratio
   is geometric; the decided output is 1.63 V in both views.

The pareto search's candidates confirm the robustness: at tt/27 the 1-LSB decision at 0.5 V stays
correct over the searched range of s, alpha and CC (it fails at alpha = 1.5, the deliberately failing
candidate of tests/test_pareto.py).

## 3. Levels and the buffer thresholds

A decided WTA winner saturates its steering and goes near the rail (1.63 V at 0.5 V input, tt/27); a
tied or runner-up output sits at its clamp. The kit inverter's threshold (~0.8 V) sat inside the clamp
range, so the arrays are followed by buffers of our own whose thresholds lie between the two levels
(design/restore.spice): **restore_w** (an NMOS on a diode-connected NMOS: it tracks the nfet threshold
like the clamp does) and **restore_l** (nfet_lvt pull-down against a pfet_lvt diode load). The benches
judge every output against its own buffer's VM, measured in every deck by a self-biased copy of the
buffer's first stage (spec/ties.md).

| block | corner | VM (V) | worst 1-LSB decision margin (mV) | 1-LSB delay, worst level (us) |
|---|---|---|---|---|
| WTA | tt/27 | 1.361 | 263 | 0.54 (0.5 V) |
| WTA | ss/-40 | 1.330 | 334 | 0.60 (0.5 V) |
| WTA | ff/125 | 1.350 | 170 | 0.64 (0.5 V) |
| LTA | tt/27 | 0.460 | 397 | 0.90 (0.5125 V) |
| LTA | ss/-40 | 0.477 | 430 | 0.68 (1.3 V) |
| LTA | ff/125 | 0.389 | 266 | 2.13 (0.5125 V) |

(Decision margin: the smallest distance from VM of the new winner or of any other output at the end
of a 1-LSB pattern, step bench.) Ties (two, three and eight equal, and a quarter LSB apart, at 0.9 V,
at the top of the range and the far pattern): at most one output past VM at every short corner.

## 4. Stability now (bench `loopgain`, k inputs tied at 0.9 V, the others 2 LSB away)

| block | corner | k = 2: PM / UGF | k = 3 | k = 8 | loop gain (dB, k = 2 .. 8) |
|---|---|---|---|---|---|
| WTA | tt/27 | 66 deg / 10.7 MHz | 48 / 16.4 | 20 / 25.0 | 27 .. 35 |
| WTA | ss/-40 | 66 / 13.2 | 46 / 20.0 | 21 / 29.4 | 27 .. 35 |
| WTA | ff/125 | 62 / 8.1 | 43 / 12.1 | 16 / 18.2 | 26 .. 34 |
| LTA | tt/27 | 48 / 15.1 | 32 / 19.3 | 13 / 23.4 | 52 .. 56 |
| LTA | ss/-40 | 46 / 17.2 | 25 / 22.4 | 6 / 27.2 | 53 .. 58 |
| LTA | ff/125 | 49 / 12.5 | 35 / 15.5 | 17 / 18.9 | 49 .. 50 |

Every state the benches drive settles (no limit cycle in any step, tie or start-up waveform), but the
all-eight tie is lightly damped (WTA 16-21 deg, LTA 6-17 deg). CC is the trade: at the previous WTA point
(alpha 0.40, b 0.05, MR L 1.04 um) 5.5 um gave 4-8 deg at k = 8 with the fingered netlists and 6.5 um
8-14 deg for +11 % delay; the Pareto point's larger alpha + b and lighter degeneration give 16-21 deg
at 6.5 um; the LTA's 10 um gave 8 deg at ss/-40 and a 1.00 us tt/27 delay, 9 um gives 6 deg and 0.90 us,
8 um a negative margin. The all-eight tie is where a later revision should look (its steering current
per cell is ~0.6 tail units, where the degeneration does little).

## 5. What the short form measures now

All WTA rows PASS (1-LSB delay 0.34-0.64 us, power 43.0-46.2 uW/cell, offset sigma 2.9 mV, ties at most
one output past threshold, MC 40/40 at 2 LSB and 39/40 at 1 LSB). The LTA passes every row except its
1-LSB delay at ff/125 C: 1.29-2.13 us (0.65-0.90 us at tt/27 and ss/-40). The cause, measured at the
operating point: while the loser decides, the steering cells sink most of the tail out of CN, and at
0.5 V input at ff/125 CN falls to 0.44 V against 0.70 V at tt/27, leaving the pfet_lvt input pair
55 mV of drain-source voltage over the NMOS mirror input A (0.39 V): the pair works in triode, its gain
collapses and the output swings slowly. Lowering the mirror's input voltage (a lower-VGS mirror or
a folded input) is the structural change the LTA needs; a retune of the present cell cannot buy it
inside the 50 uW per cell (LTA 45-48 uW now). The LTA Pareto search (reports/pareto_lta.md) finds
feasible points with 10-16 deg of phase margin at 32-37 uW/cell, but every one of them takes 2.0-2.6 us
at ff/125 and more than 1.2 us at tt/27: the shipped LTA (6 deg at ss/-40) trades phase margin for the
tt/27 and ss/-40 delay rows and lies off that front.
