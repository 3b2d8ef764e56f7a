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

1. **Ms1 degeneration MR**: an nfet in triode with its gate on VDD (WTA; a pfet with its gate on VSS in
   the LTA), ~10 kOhm. It cuts the loop gain by 10-17 dB where the steering current is large (two or
   three tied). A res_xhigh_po was tried first: its voltage-coefficient model gave ngspice a second,
   non-physical operating point (Ms1's source at +456 V) in about one deck in ten; the MOS does not.
2. **Small steering mirror** Ms2/Ms3 (WTA 12/1 um pfet_lvt, LTA 24/1 um nfet_lvt, strong inversion):
   P moves above 100 MHz. Ms1 is an lvt device (a lower clamp level).
3. **Compensation capacitor CC** (cap_mim_m3_1, WTA 8 x 8 um, LTA 10 x 10 um) on every output, beside the
   0.1 pF buffer load CL: OUT becomes the dominant pole of the steering loop.
4. **Tail-tracking bias VT** (the reason the decision window now holds at every corner). The sink M7,
   the steering tail Ms4 and the keep-alive Ms5 are mirrored from VT, the array's diode MT, which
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
   The shipped WTA point (alpha 0.35, s 3.6, k 0.0625) gives 1.7x margin on the first and satisfies the
   second for any f2. MT's width includes the measured gain of the copies (DIBL at their drain voltage):
   the VT unit is T0/8 within +-10 % over corners and input levels.

The pareto search's candidates confirm the robustness: at tt/27 the 1-LSB decision at 0.5 V stays
correct from s = 0.5 to 8 and alpha up to 0.6 (it fails at alpha = 1.5, the deliberately failing
candidate of tests/test_pareto.py).

## 3. Levels and the buffer thresholds

A decided WTA winner saturates its steering and goes to the rail (>= 1.6 V); a tied or runner-up output
sits at its clamp (<= 1.12 V measured). The kit inverter's threshold (~0.8 V) sat inside the clamp range,
so the arrays are now followed by buffers of our own whose thresholds lie between the two levels
(design/restore.spice): **restore_w** (VM 1.33-1.36 V at the short corners; 1.22 sf .. 1.49 fs at
27 C in a sweep; an NMOS on a diode-connected NMOS: it tracks the nfet threshold like the clamp does)
and **restore_l** (VM 0.61-0.64 V). The benches judge every output against its own buffer's VM,
measured in every deck by a self-biased copy of the buffer's first stage (spec/ties.md).

| block | corner | VM (V) | highest (WTA) / lowest (LTA) tied output, exact ties (V) | worst 1-LSB decision margin (mV) |
|---|---|---|---|---|
| WTA | tt/27 | 1.361 | 1.074 | 320 |
| WTA | ss/-40 | 1.330 | 1.122 | 380 |
| WTA | ff/125 | 1.350 | 1.086 | 272 |
| LTA | tt/27 | 0.640 | 0.862 | 571 |
| LTA | ss/-40 | 0.639 | 0.699 | 286 |
| LTA | ff/125 | 0.606 | 1.078 | 506 |

(Decision margin: the smallest distance from VM of the new winner or of any other output at the end
of a 1-LSB pattern, step bench.) The LTA's tie margin at ss/-40 (60 mV) is the thinnest figure here.

## 4. Stability now (bench `loopgain`, k inputs tied at 0.9 V, the others 2 LSB away)

| block | corner | k = 2: PM / UGF | k = 3 | k = 8 | loop gain (dB, k = 2 .. 8) |
|---|---|---|---|---|---|
| WTA | tt/27 | 63 deg / 7.4 MHz | 41 / 12.0 | 14 / 19.0 | 29 .. 39 |
| WTA | ss/-40 | 74 / 7.5 | 37 / 14.4 | 13 / 22.2 | 25 .. 39 |
| WTA | ff/125 | 59 / 5.6 | 38 / 8.9 | 11 / 13.9 | 29 .. 38 |
| LTA | tt/27 | 44 / 12.7 | 27 / 16.4 | 8 / 19.9 | 53 .. 57 |
| LTA | ss/-40 | 46 / 13.5 | 21 / 18.5 | 0 / 22.7 | 52 .. 60 |
| LTA | ff/125 | 45 / 10.8 | 32 / 13.4 | 14 / 16.3 | 50 .. 50 |

Every state the benches drive settles (no limit cycle in any step, tie or start-up waveform), but the
all-eight tie is lightly damped (WTA 11-14 deg, LTA 0-14 deg: the LTA at ss/-40 rings for ~1 us with
sub-mV amplitude after the step and settles). More CC buys margin at the cost of delay (WTA, 0.3 pF in
total: 35-40 deg at k = 8 but 1.1-1.4 us); the all-eight tie is where a later revision should look
(its steering current per cell is ~0.6 tail units, where the degeneration does little).

## 5. What the short form measures now

All WTA rows PASS (1-LSB delay 0.45-0.92 us, power 35-37 uW/cell, offset sigma 1.96 mV, ties at most
one output past threshold, MC 40/40 at 2 and 1 LSB). The LTA passes every row except its 1-LSB delay at
ff/125 C: 1.35-1.86 us (0.71-0.96 us at tt/27 and ss/-40). At 125 C a 1-LSB step moves only ~28 % of
a weak-inversion pfet pair's current and the LTA's larger CC slows the swing; at 0.5 V input the wide
pfet pair had only 44 mV of drain headroom at ff/125 (M1 gm/ID lowered from 20 to 18 for that, which
raised I_D1 to 11.2 uA: LTA power 46-50 uW/cell, inside the 50 uW limit by 0.4 uW at ff/125). The
power-up decision at ff/125 now takes 0.7-0.94 us (was 15 us or never).
