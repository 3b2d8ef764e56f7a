# Bias block: PTAT reference, trim, start-up, power-down, distribution (issue 4)

`design/bias.spice`, `.subckt bias VDD VSS PD T0 T1 T2 IBW IBL`. Benches: `adjudo/benches/{startup,trim,offstate,refcurve}.py`
(decks `benches/{startup,trim,offstate,refcurve}.sp`, shared code `adjudo/benches/biasdeck.py`, tables
`python -m adjudo.benches.biasreport`), tests `tests/test_bias.py`. Plots: `reports/trim.png`, `reports/refcurve.png`.

## Circuit and rationale

**Core (delta-Vbe, self-biased).** Branch 1: MP1 -> MN1 (diode, node G1D) -> Q1 (1 x pnp_05v5_W3p40L3p40).
Branch 2: MP2 (diode, node PG) -> MN2 (gate G1D) -> R(code) -> Q2 (8 x W3p40L3p40, `m=8`). MP1 = MP2 and MN1 = MN2 force equal
currents and equal Vgs, so Vbe1 = Vbe2 + I R and **I = Vt ln 8 / R** (PTAT, 53.8 mV / R at 27 C). The diode NMOS sits on the 1x side. Small-signal loop gain A = g2/g1 with g1 = I/((n+1)Ut) (MN1 + Q1) and g2 = I/((n+1)Ut + I R) (MN2 + R + Q2): near zero current (I R -> 0, and the 8x device taking more current at equal Vgs) the loop regenerates, at the operating point (I R = Ut ln 8) A = (n+1)/(n+1+ln 8) ~ 0.54: stable. Headroom at 1.8 V: branch 2 needs Vsg(MP2) + Vds(MN2) + Vbe2;
with pfet_01v8_lvt W/L = 8/4 in weak inversion the worst corner (ss/-40) keeps 0.25 V on MN2 at 1.8 V (0.08 V at 1.62 V).
The pnp collectors are the substrate (VSS), bases at VSS.

**Trim (3 bits, res_xhigh_po, own switches).** R = 8 fixed units + segments of 4, 2, 1 units (unit: res_xhigh_po_0p69,
L = 1.6 um, ~4.9 kOhm; all 15 units identical for matching). A set bit shorts its segment with an nfet_01v8_lvt
(W/L = 4/0.15, gate = the 1.8 V trim bit, source/drain at ~0.7 V: Ron ~ 100 Ohm << 4.9 k). R(code) = (15 - code) units,
so the current rises monotonically with the code: I(code)/I(4) = 11/(15 - code): code 0 = -27 %, code 7 = +37.5 %
(measured -25.6 % / +33.8 %: the switch Ron and the resistor end effects). **Nominal code = 4** (T2 T1 T0 = 1 0 0).

**Start-up.** Node K is high while the loop is dead and low while it runs. Pull-down: MSN, a mirror of the NMOS reference
diode NG (conducts only when the loop carries current); pull-up: a diode-connected pfet XSU1 plus a long pfet XSU2 (gate
PD): a sub-threshold trickle (1.5 nA at tt/27, 15 nA at ff/125: the start-up branch's residual current). K is preset to
VDD while PD is high (XSPU) and tied to VDD by a 74 fF cap_mim_m3_1 (CK), so both a PD release and a supply ramp from zero
begin with K high. K high: MSK (nfet_01v8_lvt W/L = 0.42/4, long so the kick is a few uA, not tens) in series with the
enable MSE (gate PDB) pulls PG toward VSS, the PMOS mirrors conduct, G1D rises and the loop runs; NG rises, MSN pulls K
to VSS (K < 1 mV running) and MSK is off (fA). A first version sensing PG - G1D directly (kick conducting only while PG
is far above G1D) was dropped: the PTAT swing of Vgs and Vbe made it leak at ff/125 (PG - G1D = +0.4 V) while an
ngspice DC solution at ss/-40 showed a dead state (G1D = 0.9 V, pA) in which it did not kick.

**Power-down (PD high = off).** An inverter makes PDB. XPD1 (pfet) pulls PG to VDD (all PMOS mirrors off), XPD2 pulls
G1D to VSS, XPD3 pulls NG to VSS (NMOS mirrors off), XSU2 is off, MSE opens the kick. The trim switches carry no DC
current. Off current 0.34 nA at tt/27 (limit 50 nA).

**Distribution.** IBW: pfet_01v8_lvt MW on PG, L = 4, sourcing into the WTA's nfet diode pin (VBN ~0.6 V).
IBL: MP3 on PG feeds the NMOS diode MN3 (node NG); ML (nfet_01v8, L = 4) sinks from the LTA's pfet diode pin (VBP
~1.0 V). Widths scale with `.param wta_ibias` / `lta_ibias` from `design/sizes.spice`:
MW = bias_mw fingers of bias_pw/2 = 4 um (bias_mw = round(2 bias_kw wta_ibias / bias_iref_nom)), ML = bias_ml fingers of 4 um (bias_ml = round(bias_kl lta_ibias / bias_iref_nom)), with
bias_iref_nom = 0.9656 uA (measured core current, code 4, tt/27) and mirror corrections bias_kw = 0.981, bias_kl = 0.998 (re-calibrated when every mirror device became 4 um fingers, as drawn: reports/signoff.md)
(the drain-voltage difference between each mirror's diode and its output at the arrays' pin voltages, calibrated with the
real arrays as loads). When sizes.spice changed from 5.5/7.0 uA to 16.1/20.1 uA during this work the outputs followed to
within 0.4 % (16.155 / 20.188 uA at tt/27). The mirrors are not cascoded (see "What is weak").

### Devices (sizes in um; with sizes.spice of 2026-12: wta_ibias 16.08 uA, lta_ibias 20.11 uA)

| name | device | W / L (or L) | role |
|---|---|---|---|
| XQ1 | pnp_05v5_W3p40L3p40 | m = 1 | delta-Vbe, 1x |
| XQ2 | pnp_05v5_W3p40L3p40 | m = 8 | delta-Vbe, 8x |
| XMP1, XMP2 | pfet_01v8_lvt | 8 / 4 | core PMOS mirror (MP2 diode, PG) |
| XMN1, XMN2 | nfet_01v8_lvt | 8 / 4 | core NMOS pair (MN1 diode, G1D) |
| XRT1-4, XRB1-4 | res_xhigh_po_0p69 | L = 1.6 (x8) | fixed part of R (8 units) |
| XRS4a-d, XRS2a-b, XRS1a | res_xhigh_po_0p69 | L = 1.6 (4 + 2 + 1) | trim segments |
| XSW2, XSW1, XSW0 | nfet_01v8_lvt | 4 / 0.15 | trim switches (bit high shorts segment) |
| XSU1 | pfet_01v8 | 0.42 / 4 | start-up pull-up (diode) |
| XSU2 | pfet_01v8 | 0.42 / 20 | start-up pull-up (gate PD) |
| XMSN | nfet_01v8 | 4 / 4 | start-up sense (mirror of NG) |
| XSPU | pfet_01v8 | 0.42 / 0.15 | K preset high in PD |
| XCK | cap_mim_m3_1 | 6 x 6 (74 fF) | K tied to VDD for supply ramps |
| XMSK | nfet_01v8_lvt | 0.42 / 4 | start-up kick (PG -> VSS) |
| XMSE | nfet_01v8_lvt | 1 / 0.5 | kick enable (gate PDB) |
| XIP / XIN | pfet / nfet_01v8 | 0.84 / 0.15, 0.42 / 0.15 | PD inverter |
| XPD1 / XPD2 / XPD3 | pfet / nfet / nfet_01v8 | 0.42 / 0.15 | PD switches (PG -> VDD, G1D, NG -> VSS) |
| XMW | pfet_01v8_lvt | 128.5 / 4 (scales with wta_ibias) | IBW source |
| XMP3 | pfet_01v8_lvt | 8 / 4 | feeds the NMOS reference diode |
| XMN3 | nfet_01v8 | 4 / 4 | NMOS reference diode (NG) |
| XML | nfet_01v8 | 73.5 / 4 (scales with lta_ibias) | IBL sink |

## Hand estimate of the start-up time

The kick itself acts within tens of ns (K already high; MSK drives PG down with a few uA into ~3 pF: 0.5 V in < 0.5 us
even at 3 uA, faster because MSK's current grows with K - Vth). What takes time is the loop's recovery to its
operating point after the kick's overshoot, set by the node capacitances and the gm at ~1 uA:

- PG: gates of MP1, MP2, MP3 (3 x 32 um^2) and MW (514 um^2) ~ 610 um^2 x Cox 8.4 fF/um^2 x ~0.6 (saturation) ~ 3 pF;
  gm(MP2) = I/(n Ut) = 0.97 uA / (1.4 x 25.9 mV) ~ 27 uS: tau_PG ~ 110 ns.
- G1D: MN1 + MN2 gates, 64 um^2 ~ 0.35 pF; effective g = I/((n+1) Ut) ~ 16 uS: tau_G ~ 20 ns.
- NG: MN3 + ML + MSN gates ~ 326 um^2 ~ 1.6 pF; gm ~ 25 uS: tau_NG ~ 65 ns (outside the core loop).
- Core loop gain at the operating point A = (n+1)/(n+1+ln 8) ~ 0.54, so the closed loop settles with
  tau_cl ~ (tau_PG + tau_G)/(1 - A) ~ 0.28 us; 2 % needs ln 50 = 3.9 tau_cl ~ 1.1 us, plus NG/array pins
  (~0.1 us) and the recovery from the kick's overshoot (PG must climb back ~0.3 V on 3 pF with the loop's current,
  ~0.5-1 us). **Estimate: 1.5-2.5 us** from PD release or the end of a fast ramp, nearly corner-independent because
  the current is PTAT and gm/C scale alike. Measured: 2.0-2.7 us (below). The estimate scales with the PG capacitance,
  i.e. with wta_ibias / Iref (MW dominates): with the earlier 5.5 uA arrays it was 0.6-1.2 us.
  For the 100 us ramp the loop tracks the supply and is settled when the ramp ends (0 us).

## Measured: full form (ss/tt/ff x -40/27/125 + sf/fs 27), loads = the real arrays

### Start-up (full form, load array, commit a9e371adc934+dirty)

| corner | T (C) | ramp 1 ns | ramp 1 us | ramp 100 us | PD release | started | residual (nA) | I_bias on (uA) |
|---|---|---|---|---|---|---|---|---|
| tt | 27 | 2.41 us | 2.10 us | 0.00 us | 2.40 us | 1 | 1.50 | 19.08 |
| tt | -40 | 2.36 us | 2.04 us | 0.00 us | 2.35 us | 1 | 0.15 | 14.09 |
| tt | 125 | 2.36 us | 2.04 us | 0.00 us | 2.39 us | 1 | 11.60 | 26.43 |
| ss | 27 | 2.35 us | 2.07 us | 0.00 us | 2.35 us | 1 | 1.25 | 18.96 |
| ss | -40 | 2.28 us | 2.00 us | 0.00 us | 2.27 us | 1 | 0.14 | 13.90 |
| ss | 125 | 2.32 us | 2.02 us | 0.00 us | 2.34 us | 1 | 8.59 | 26.34 |
| ff | 27 | 2.50 us | 2.15 us | 0.00 us | 2.51 us | 1 | 1.83 | 19.20 |
| ff | -40 | 2.47 us | 2.13 us | 0.00 us | 2.48 us | 1 | 0.16 | 14.27 |
| ff | 125 | 2.43 us | 2.05 us | 0.00 us | 2.46 us | 1 | 15.32 | 26.55 |
| sf | 27 | 2.22 us | 1.91 us | 0.00 us | 2.23 us | 1 | 0.58 | 18.98 |
| fs | 27 | 2.66 us | 2.34 us | 0.00 us | 2.65 us | 1 | 3.75 | 19.21 |

### Trim: reference branch current (uA) per code (full form)

| corner | T (C) | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | span | monotonic | IBW@4 (uA) | IBL@4 (uA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 27 | 0.719 | 0.765 | 0.822 | 0.883 | 0.966 | 1.052 | 1.163 | 1.292 | 1.797 | 1 | 16.154 | 20.186 |
| tt | -40 | 0.521 | 0.554 | 0.595 | 0.640 | 0.700 | 0.762 | 0.842 | 0.934 | 1.795 | 1 | 11.952 | 15.354 |
| tt | 125 | 1.011 | 1.076 | 1.156 | 1.242 | 1.357 | 1.479 | 1.635 | 1.816 | 1.797 | 1 | 22.343 | 27.160 |
| ss | 27 | 0.706 | 0.751 | 0.806 | 0.866 | 0.948 | 1.032 | 1.140 | 1.265 | 1.792 | 1 | 16.085 | 20.389 |
| ss | -40 | 0.505 | 0.537 | 0.577 | 0.620 | 0.678 | 0.738 | 0.815 | 0.902 | 1.785 | 1 | 11.811 | 15.413 |
| ss | 125 | 0.998 | 1.062 | 1.140 | 1.225 | 1.339 | 1.458 | 1.612 | 1.789 | 1.792 | 1 | 22.310 | 27.461 |
| ff | 27 | 0.732 | 0.779 | 0.837 | 0.900 | 0.983 | 1.072 | 1.185 | 1.318 | 1.801 | 1 | 16.224 | 19.975 |
| ff | -40 | 0.535 | 0.570 | 0.612 | 0.658 | 0.719 | 0.784 | 0.867 | 0.963 | 1.800 | 1 | 12.072 | 15.253 |
| ff | 125 | 1.024 | 1.091 | 1.171 | 1.260 | 1.376 | 1.500 | 1.659 | 1.845 | 1.801 | 1 | 22.397 | 26.876 |
| sf | 27 | 0.705 | 0.751 | 0.807 | 0.868 | 0.948 | 1.034 | 1.144 | 1.272 | 1.805 | 1 | 16.099 | 19.288 |
| fs | 27 | 0.734 | 0.780 | 0.838 | 0.899 | 0.983 | 1.070 | 1.182 | 1.310 | 1.786 | 1 | 16.234 | 21.118 |

### Off-state supply current, PD high, bias block alone (full form)

| corner | T (C) | I_off (nA) |
|---|---|---|
| tt | 27 | 0.340 |
| tt | -40 | 0.017 |
| tt | 125 | 47.863 |
| ss | 27 | 0.048 |
| ss | -40 | 0.016 |
| ss | 125 | 10.350 |
| ff | 27 | 2.939 |
| ff | -40 | 0.042 |
| ff | 125 | 227.128 |
| sf | 27 | 0.044 |
| fs | 27 | 5.414 |

### Reference against temperature and supply (full form, code 4)

| corner | T (C) | Iref @1.8 V (uA) | line reg Iref (%/V) | IBW (%/V) | IBL (%/V) |
|---|---|---|---|---|---|
| tt | -40 | 0.700 | 42.2 | 36.1 | 43.2 |
| tt | -10 | 0.819 | 28.3 | 25.1 | 31.3 |
| tt | 27 | 0.965 | 20.2 | 18.5 | 23.8 |
| tt | 60 | 1.096 | 16.2 | 15.1 | 19.8 |
| tt | 90 | 1.216 | 13.7 | 12.9 | 17.3 |
| tt | 125 | 1.357 | 11.7 | 11.1 | 15.1 |
| ss | -40 | 0.678 | 56.9 | 50.1 | 56.8 |
| ss | -10 | 0.800 | 32.6 | 28.9 | 35.0 |
| ss | 27 | 0.948 | 22.1 | 20.1 | 25.5 |
| ss | 60 | 1.078 | 17.3 | 16.1 | 20.9 |
| ss | 90 | 1.198 | 14.5 | 13.7 | 18.0 |
| ss | 125 | 1.339 | 12.3 | 11.7 | 15.6 |
| ff | -40 | 0.719 | 36.1 | 30.8 | 38.0 |
| ff | -10 | 0.837 | 25.5 | 22.6 | 28.9 |
| ff | 27 | 0.983 | 18.7 | 17.1 | 22.5 |
| ff | 60 | 1.114 | 15.1 | 14.1 | 18.9 |
| ff | 90 | 1.234 | 12.9 | 12.2 | 16.6 |
| ff | 125 | 1.376 | 11.1 | 10.6 | 14.6 |

- tt: tempco 4122 ppm/K (ppm/K, linear fit -40..125 C; I(-40) 0.700 uA, I(125) 1.357 uA)
- ss: tempco 4219 ppm/K (ppm/K, linear fit -40..125 C; I(-40) 0.678 uA, I(125) 1.339 uA)
- ff: tempco 4044 ppm/K (ppm/K, linear fit -40..125 C; I(-40) 0.719 uA, I(125) 1.376 uA)


## Measured: short form (tt/27, ss/-40, ff/125) — what `make test` runs

### Start-up (short form, load array, commit a9e371adc934+dirty)

| corner | T (C) | ramp 1 ns | ramp 1 us | ramp 100 us | PD release | started | residual (nA) | I_bias on (uA) |
|---|---|---|---|---|---|---|---|---|
| tt | 27 | 2.42 us | 2.09 us | 0.00 us | 2.40 us | 1 | 1.50 | 19.08 |
| ss | -40 | 2.27 us | 2.00 us | 0.00 us | 2.28 us | 1 | 0.14 | 13.90 |
| ff | 125 | 2.44 us | 2.05 us | 0.00 us | 2.46 us | 1 | 15.32 | 26.55 |

### Trim: reference branch current (uA) per code (short form)

| corner | T (C) | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | span | monotonic | IBW@4 (uA) | IBL@4 (uA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 27 | 0.719 | 0.765 | 0.822 | 0.883 | 0.966 | 1.052 | 1.163 | 1.292 | 1.797 | 1 | 16.154 | 20.186 |
| ss | -40 | 0.505 | 0.537 | 0.577 | 0.620 | 0.678 | 0.738 | 0.815 | 0.902 | 1.785 | 1 | 11.811 | 15.413 |
| ff | 125 | 1.024 | 1.091 | 1.171 | 1.260 | 1.376 | 1.500 | 1.659 | 1.845 | 1.801 | 1 | 22.397 | 26.876 |

### Off-state supply current, PD high, bias block alone (short form)

| corner | T (C) | I_off (nA) |
|---|---|---|
| tt | 27 | 0.340 |
| ss | -40 | 0.016 |
| ff | 125 | 227.128 |

### Reference against temperature and supply (short form, code 4)

| corner | T (C) | Iref @1.8 V (uA) | line reg Iref (%/V) | IBW (%/V) | IBL (%/V) |
|---|---|---|---|---|---|
| tt | -40 | 0.700 | 42.2 | 36.1 | 43.2 |
| tt | -10 | 0.819 | 28.3 | 25.1 | 31.3 |
| tt | 27 | 0.965 | 20.2 | 18.5 | 23.8 |
| tt | 60 | 1.096 | 16.1 | 15.1 | 19.8 |
| tt | 90 | 1.216 | 13.7 | 12.9 | 17.3 |
| tt | 125 | 1.357 | 11.7 | 11.2 | 15.1 |

- tt: tempco 4122 ppm/K (ppm/K, linear fit -40..125 C; I(-40) 0.700 uA, I(125) 1.357 uA)


## Planted fault `startup_open`

`--fault startup_open` writes `build/variants/startup_open/bias.spice` with MSK's drain cut from PG (design/ untouched).
From all nodes at 0 V (`uic`) the loop stays in its zero state: at ss/-40 (and at tt/27) IBW and IBL end at < 5 nA in
all four cases (ramp 1 ns, 1 us, 100 us, PD release); `bias_started` = 0, each case is recorded as 1 s and
`python -m adjudo.benches.startup --fault startup_open` exits 1. `tests/test_bias.py` requires this.

## What is weak / open

- **Line regulation is poor**: 20 %/V at tt/27 (IBW 18, IBL 24 %/V), 57 %/V at ss/-40 where 1.62 V leaves MN2 only
  0.08 V. Cause: uncascoded core (MP1's and MN2's drains follow VDD) and channel-length modulation at L = 4. Next step:
  cascode MP1/MN2 (or a low-voltage cascode on the PMOS mirror) and the output mirrors; headroom at ss/-40 is the limit.
- The reference is strongly PTAT (~4100 ppm/K: 0.70 uA at -40 C, 1.36 uA at 125 C): gm of the arrays follows, speed at
  -40 C is what the 0.7x current gives.
- Settling 2.0-2.7 us uses ~half the 5 us power-up budget; the big MW (128 um) on PG sets it. Raising Iref (shorter
  units) or splitting the output mirror would shorten it.
- `t_valid_powerup` (block core) is not recorded: it needs the decision (core). With the startup bench existing,
  `make check` shows it MISSING. The bias block's own figures are `t_bias_settle`, `bias_started`.
- ngspice's operating point at ss/-40 with the arrays attached is not reliable (it can land in the dead state or fail
  gmin/source stepping): every on-state bench is a transient from zero; only the off state uses `op`.
- Off current rises to 48 nA at tt/125 and 227 nA at ff/125 (junction/sub-threshold leakage of the wide mirrors); the
  row is judged at tt/27 only (0.34 nA).

## The core and the duty cycle

`design/adjudo_core.spice`: `adjudo_core VDD VSS PD T0 T1 T2 IN1..IN8 WOUT1..WOUT8 LOUT1..LOUT8 STB`
(issue order, then STB; STB high = latches transparent, low = hold). The core holds bias, wta8, lta8, 16 restoring buffers
(`design/restore.spice`: NOR2(IN, PD) then an inverter; the threshold VM is 0.81 V at tt/ss/ff 27 C, found by a DC sweep; PD high cuts the
series pull-up so a floating array output draws no crowbar current) and 16 transmission-gate D-latches (`design/latch.spice`,
powered from VDD only). The analog array outputs are nets WA1..8 and LA1..8 (from a bench: `xcore.wa1`). The core also adds PD clamps on the arrays'
bias pins (IBW to VSS, IBL to VDD). Without them the hold current decays through the bias diodes for tens of us (1.8 uA, 5 to 20 us after PD).
Benches: `core_startup`, `core_step`, `sequence`, `offstate` (now the whole core); inputs 0.9 V with IN3 +1 LSB and IN6 -1 LSB, code 4,
valid = right WOUT > 90 % VDD alone and right LOUT < 10 % VDD alone, staying so. Figures below were taken with the arrays/sizes at HEAD
(the array re-sizing in progress in the working tree was not included; see the last point).

### t_valid_powerup (block core, us after the ramp end / PD release; full form)

| corner | T (C) | ramp 1 ns | ramp 1 us | ramp 100 us | PD release | worst |
|---|---|---|---|---|---|---|
| tt | 27 | 0.868 | 0.652 | 0.000 | 0.818 | 0.868 |
| tt | -40 | 0.997 | 0.881 | 0.000 | 0.945 | 0.997 |
| tt | 125 | 0.920 | 0.668 | 0.000 | 0.881 | 0.920 |
| ss | 27 | 0.959 | 0.709 | 0.000 | 0.902 | 0.959 |
| ss | -40 | 1.209 | 1.022 | 0.000 | 1.149 | 1.209 |
| ss | 125 | 0.989 | 0.724 | 0.000 | 0.947 | 0.989 |
| ff | 27 | 0.768 | 0.611 | 0.000 | 0.723 | 0.768 |
| ff | -40 | 0.828 | 0.839 | 0.000 | 0.784 | 0.839 |
| ff | 125 | 0.872 | 0.640 | 0.000 | 0.828 | 0.872 |
| sf | 27 | 0.872 | 0.682 | 0.000 | 0.833 | 0.872 |
| fs | 27 | 0.888 | 0.680 | 0.000 | 0.839 | 0.888 |

The limit is 5 us: the decision is valid before the bias has fully settled (2.0 to 2.7 us to 2 %). For the 100 us ramp, the decision is valid before the ramp ends.
Planted fault `startup_open` at ss/-40: no case reaches a valid decision, so every case is recorded as 1 s and t_valid_powerup FAILs. The bench exits 1.

### Core 1-LSB step with the real bias (core_step, short form)

Winner IN1 to IN2 and loser IN8 to IN7, 1 LSB each. Delay to valid pins: 382 ns at tt/27, 358 ns at ss/-40 and 460 ns at ff/125. All decisions were correct.

### Duty cycle (sequence, full form)

The sequence is: PD released at 10 us, STB high from the release to 2.0 us after it (capture at the fall), PD high 50 ns later, then a 20 us hold.
Energy is the integral of VDD x I(VDD) from the PD release to 1 us after PD goes high.
In every corner the latched WOUT3 and LOUT6 held correctly with PD high.

| corner | T (C) | energy/decision (nJ) | pins valid after PD release (us) | t_latched (us) | I(VDD) hold, 5-20 us after PD (nA) |
|---|---|---|---|---|---|
| tt | 27 | 1.567 | 0.817 | 2.00 | 28.7 |
| tt | -40 | 1.238 | 0.944 | 2.00 | 13.2 |
| tt | 125 | 1.923 | 0.880 | 2.00 | 1203 |
| ss | 27 | 1.432 | 0.904 | 2.00 | 17.8 |
| ss | -40 | 1.065 | 1.146 | 2.00 | 13.4 |
| ss | 125 | 1.776 | 0.942 | 2.00 | 341 |
| ff | 27 | 1.696 | 0.724 | 2.00 | 132 |
| ff | -40 | 1.398 | 0.785 | 2.00 | 14.4 |
| ff | 125 | 2.070 | 0.828 | 2.00 | 5792 |
| sf | 27 | 1.456 | 0.832 | 2.00 | 17.2 |
| fs | 27 | 1.672 | 0.838 | 2.00 | 127.8 |

t_latched is set by the strobe schedule (2.0 us = the worst PD-release decision of 1.15 us at ss/-40, plus margin). A 1.5 us strobe
would cut the energy by about a quarter. Energy is dominated by the arrays' running current (about 0.43 mA at tt/27) over the on-time.

### Off-state supply current, PD high, whole core (operating point, latches holding; full form)

| corner | T (C) | core (nA) | bias alone (nA) |
|---|---|---|---|
| tt | 27 | 15.95 | 0.34 |
| tt | -40 | 0.66 | 0.02 |
| tt | 125 | 1575 | 47.9 |
| ss | 27 | 2.07 | 0.05 |
| ss | -40 | 0.60 | 0.02 |
| ss | 125 | 366 | 10.4 |
| ff | 27 | 152 | 2.94 |
| ff | -40 | 2.23 | 0.04 |
| ff | 125 | 8040 | 227 |
| sf | 27 | 2.97 | 0.04 |
| fs | 27 | 86.2 | 5.41 |

i_off (block core, tt/27) is 15.95 nA against a 50 nA limit. The hot corners are dominated by leakage in the arrays' wide devices.
In the op, each latch's storage node gets a `.nodeset` to a valid state. Without it, ngspice can converge on a latch's metastable point, which read 149 uA at tt/27.

### Open points
- spec/spec.yaml names `bench: startup` for t_valid_powerup. The record is written by `core_startup` (core_startup.json), so `make check`
  will show the row MISSING until the lead points the row at `core_startup` or merges the benches.
- With the array re-sizing in progress in the working tree (wta M1/Ms2/Ms3/Ms4 changed), the WTA did not decide at ff/125 with the
  real bias during one run: all WTA outputs stayed near 0 V, and ramp 1 us and PD release had no valid decision. This needs re-running once that work lands.
