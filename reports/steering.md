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
| LTA | tt/27 | 0.459 | 394 | 0.59 (0.5125 V) |
| LTA | ss/-40 | 0.477 | 427 | 0.49 (1.3 V) |
| LTA | ff/125 | 0.388 | 278 | 0.97 (0.5125 V) |

(Decision margin: the smallest distance from VM of the new winner or of any other output at the end
of a 1-LSB pattern, step bench.) Ties (two, three and eight equal, and a quarter LSB apart, at 0.9 V,
at the top of the range and the far pattern): at most one output past VM at every short corner.

## 4. Stability now (bench `loopgain`, k inputs tied at 0.9 V, the others 2 LSB away)

| block | corner | k = 2: PM / UGF | k = 3 | k = 8 | loop gain (dB, k = 2 .. 8) |
|---|---|---|---|---|---|
| WTA | tt/27 | 66 deg / 10.7 MHz | 48 / 16.4 | 20 / 25.0 | 27 .. 35 |
| WTA | ss/-40 | 66 / 13.2 | 46 / 20.0 | 21 / 29.4 | 27 .. 35 |
| WTA | ff/125 | 62 / 8.1 | 43 / 12.1 | 16 / 18.2 | 26 .. 34 |
| LTA | tt/27 | 58 / 19.1 | 43 / 24.0 | 23 / 26.9 | 49 .. 51 |
| LTA | ss/-40 | 56 / 22.0 | 36 / 28.3 | 15 / 31.9 | 50 .. 54 |
| LTA | ff/125 | 59 / 15.6 | 46 / 19.1 | 26 / 21.7 | 44 .. 47 |

Every state the benches drive settles (no limit cycle in any step, tie or start-up waveform), but the
all-eight tie is lightly damped (WTA 16-21 deg, LTA 15-26 deg). CC is the trade: at the previous WTA point
(alpha 0.40, b 0.05, MR L 1.04 um) 5.5 um gave 4-8 deg at k = 8 with the fingered netlists and 6.5 um
8-14 deg for +11 % delay; the Pareto point's larger alpha + b and lighter degeneration give 16-21 deg
at 6.5 um. The LTA with its M1 well on CN had 6 deg at ss/-40 with 9 um (8 um: negative); with the well
on VDD (section 6) the same 9 um gave 12 deg, and the shipped 7.5 um (alpha 0.42, steer 3.1) 15 deg.
The all-eight tie is where a later revision should look (its steering current per cell is ~0.6 tail
units, where the degeneration does little).

## 5. What the short form measures now

Every row PASSES at the short-form corners (`make check`, pre-layout; commit a006c02): WTA 1-LSB delay
0.41-0.64 us, power 43.0-46.2 uW/cell, offset sigma 2.94 mV; LTA 1-LSB delay 0.49-0.97 us, power
45.4-47.8 uW/cell, offset sigma 2.65 mV; ties at most one output past threshold; MC 40/40 at 2 LSB.
The LTA's ff/125 row has 3 % to spare; post-layout it takes 1.35 us (reports/signoff.md, issue 5).

## 6. The LTA's input pair: n-well on VDD instead of CN

Until commit a006c02 every LTA input M1 (pfet_01v8_lvt) sat in its own n-well tied to CN, so that it
had no body effect and the top of the input range kept its headroom (CN = 1.3 V + VSG at ss/-40 C, just
under VDD). At the bottom of the range that was the wrong choice: at 0.5 V input at ff/125 C the pfet_lvt
with no body effect needs a VSG of about -0.06 V, CN fell to 0.44 V while the steering took most of the
tail, and the pair kept only ~50 mV of drain-source voltage over the NMOS mirror input A (0.39 V): the
pair worked in triode and the 1-LSB decision took 2.13 us.

With the well on VDD the body effect does exactly what the range needs: its reverse bias VDD - CN is
largest where the input is lowest (about 1 V at 0.5 V input: |Vth| rises and CN with it) and vanishes at
the top of the range (CN near VDD: the high end is unchanged). The well also stops loading CN with its
junction (the extracted CN of lta8 had 0.71 pF against the WTA's 0.38 pF). Measured, same sizing,
short form: the ff/125 1-LSB delay fell from 2.13 to 1.24 us, tt/27 from 0.90 to 0.84 us, and the
all-eight-tied phase margin rose by 5-7 deg at every short corner (ss/-40: 6 -> 12 deg); ties, power
and offset unchanged within the bench's resolution. Sizing (adjudo/sizing.py) and the headroom estimate
(adjudo/hand.py) now take the input's reverse body bias into account (M1 135.8 um instead of 171.2 um
for the same gm/ID 19 at 0.9 V).

The margin was then spent on speed, one knob at a time with the short-form step, ties, loop-gain and
power benches (scratch runs; each figure below is the worst over tt/27, ss/-40, ff/125):

| alpha | steer | cc (um) | b | tt/27 | ss/-40 | ff/125 (us) | PM k = 8 ss/-40 | ties | uW/cell |
|---|---|---|---|---|---|---|---|---|---|
| 0.30 | 3.4 | 9 | 0.01 | 0.84 | 0.71 | 1.24 | 12 | 1 | 47.6 |
| 0.30 | 3.4 | 8 | 0.01 | 0.77 | 0.64 | 1.12 | 5 | - | 47.6 |
| 0.35 | 3.0 | 8.5 | 0.01 | 0.70 | 0.59 | 1.03 | 15 | - | 47.6 |
| 0.40 | 3.0 | 8 | 0.01 | 0.62 | 0.52 | 0.95 | 16 | **2 at ss/-40** | 47.7 |
| 0.45 | 3.0 | 8 | 0.01 | 0.62 | 0.50 | 1.11 | 21 | 1 | 47.8 |
| 0.45 | 2.8 | 7.5 | 0.05 | 0.54 | 0.45 | 0.88 | 20 | **2 at tt, ss** | 49.2 |
| **0.42** | **3.1** | **7.5** | 0.01 | **0.59** | **0.49** | **0.97** | **15** | **1** | **47.8** |

A larger alpha speeds the cold corners but narrows the 125 C window (the 1-LSB winner share f1 is
smallest hot); a smaller steer speeds every corner until two tied inputs both pass the threshold.
The shipped LTA (bold) is the fastest point that keeps one winner in every tie pattern and 15 deg.
M1 gm/ID 21 and 23 at the same GBW (less current) were slower at every corner; at the same current
(GBW 355 / 387 MHz) they gave 0.92 / 0.90 us at ff/125 with 12 / 8 deg at ss/-40: not shipped.
The LTA Pareto front in reports/pareto_lta.md was computed on the old netlist (well on CN) and has
not been re-run on this one.

## 7. Open: two winners in hot ties (WTA)

The full form of the shipped WTA (tt/125 and ss/125, not short-form corners) gives two outputs past
threshold in the far tie (two inputs at 1.3 V, six at 0.5 V), and with 1.4x IBIAS (the PTAT current at
125 C, trim codes 6-7) in most tie patterns; the core's step at ss/125 fails the same way (issue 4).
Measured at the operating point (far tie, ss/125, design netlist): each tied cell's steering is limited
to 26.7 uA by its degeneration MR (0.42/1.105 um nfet, gate on VDD), which runs out of triode with
0.92 V across it, while Ms4 is meant to take s T0/8 = 41 uA; what the steering leaves of the tail keeps
8.8 uA in each tied M1, above the 5.7 uA sink, so both outputs stay high. At tt/27 the same limit (30.6 uA)
still leaves the tied outputs at 1.23 V, under the threshold. An lvt MR (more overdrive for the same
resistance, L x0.85) moved the count of two-winner tie patterns over tt/125, ss/125 and ff/125 from 4 to
2 (nominal IBIAS) and from 15 to 11 (1.4x), with ss/27 also run for the lvt MR: not enough, not shipped; the fix needs a degeneration whose compliance scales with the tail current.
