* bias: PTAT (delta-Vbe) self-biased current reference with a 3-bit res_xhigh_po trim ladder,
* a self-disabling start-up branch, power-down and the distribution mirrors to both arrays. sky130A.
*
* Ports: VDD VSS PD T0 T1 T2 IBW IBL
*   PD   high = off: every current path stops (PG -> VDD, G1D and NG -> VSS, start-up disabled)
*   T2..T0 trim code (1.8 V logic), 0 = slowest/lowest current .. 7 = fastest; nominal code 4
*   IBW  current SOURCED into the WTA's IBIAS pin (its nfet diode VBN), wta_ibias at code 4, tt/27
*   IBL  current SUNK out of the LTA's IBIAS pin (its pfet diode VBP), lta_ibias at code 4, tt/27
* wta_ibias / lta_ibias come from design/sizes.spice (include it first).
*
* Core (reports/bias.md): branch 1 = MP1 -> MN1 (diode, node G1D) -> Q1 (1x W3p40L3p40);
* branch 2 = MP2 (diode, node PG) -> MN2 -> R(code) -> Q2 (8x). MN1 = MN2 force equal Vgs, so
* Vbe1 = Vbe2 + I*R: I = Vt*ln(8)/R(code), PTAT. R(code) = (8 + 4*!T2 + 2*!T1 + 1*!T0) units:
* a set bit shorts its segment with an nfet_01v8_lvt switch, so a larger code gives more current.
* Start-up: see below (MSK kicks while the NMOS reference mirror carries no current).
.param bias_ru_l = 1.6
* reference branch current at code 4, tt, 27 C, measured by the trim bench (reports/bias.md); with the
* output-mirror corrections bias_kw / bias_kl (drain-voltage difference between each mirror's diode and
* its output at the arrays' pin voltages, calibrated at tt/27 code 4 with the real arrays as loads)
* it scales the output mirrors so that IBW = wta_ibias and IBL = lta_ibias at tt/27, code 4.
.param bias_iref_nom = 0.9656e-6 bias_kw = 0.981 bias_kl = 0.970
* Every PMOS of the mirror family (MP1, MP2, MP3, MW) is drawn as fingers of bias_pw/2 = 4 um and every
* NMOS of the LTA leg (MN3, ML) as fingers of 4 um, and the netlist says so (nf): the layout's first
* extraction showed IBW and IBL 11 % low when the schematic simulated MW as one 128 um wide device
* against two 4 um fingers of its diode (narrow-width threshold shift; reports/signoff.md).
* bias_mw / bias_ml: the finger counts of MW and ML (rounded), from the nominal currents.
.param bias_mw = {floor(2*bias_kw*wta_ibias/bias_iref_nom + 0.5)} bias_ml = {floor(bias_kl*lta_ibias/bias_iref_nom + 0.5)}
.param bias_pw = 8 bias_pl = 4
.param bias_nw = 8 bias_nl = 4
.subckt bias VDD VSS PD T0 T1 T2 IBW IBL
* --- power-down inverter
XIP PDB PD VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XIN PDB PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* --- core
XMP1 G1D PG VDD VDD sky130_fd_pr__pfet_01v8_lvt W={bias_pw} L={bias_pl} nf=2
XMP2 PG  PG VDD VDD sky130_fd_pr__pfet_01v8_lvt W={bias_pw} L={bias_pl} nf=2
XMN1 G1D G1D E1 VSS sky130_fd_pr__nfet_01v8_lvt W={bias_nw} L={bias_nl}
XMN2 PG  G1D RT VSS sky130_fd_pr__nfet_01v8_lvt W={bias_nw} L={bias_nl}
XQ1 VSS VSS E1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=8
* --- resistor: 8 fixed units + trim segments 4/2/1 units (RT -> R4 -> R2 -> R1 -> RB -> E2)
XRT1 RT  RA1 VSS sky130_fd_pr__res_xhigh_po_0p69 l={bias_ru_l}
XRT2 RA1 RA2 VSS sky130_fd_pr__res_xhigh_po_0p69 l={bias_ru_l}
XRT3 RA2 RA3 VSS sky130_fd_pr__res_xhigh_po_0p69 l={bias_ru_l}
XRT4 RA3 N4  VSS sky130_fd_pr__res_xhigh_po_0p69 l={bias_ru_l}
XRS4a N4  N4a VSS sky130_fd_pr__res_xhigh_po_0p69 l={bias_ru_l}
XRS4b N4a N4b VSS sky130_fd_pr__res_xhigh_po_0p69 l={bias_ru_l}
XRS4c N4b N4c VSS sky130_fd_pr__res_xhigh_po_0p69 l={bias_ru_l}
XRS4d N4c N2  VSS sky130_fd_pr__res_xhigh_po_0p69 l={bias_ru_l}
XRS2a N2  N2a VSS sky130_fd_pr__res_xhigh_po_0p69 l={bias_ru_l}
XRS2b N2a N1  VSS sky130_fd_pr__res_xhigh_po_0p69 l={bias_ru_l}
XRS1a N1  NB  VSS sky130_fd_pr__res_xhigh_po_0p69 l={bias_ru_l}
XRB1 NB  RB1 VSS sky130_fd_pr__res_xhigh_po_0p69 l={bias_ru_l}
XRB2 RB1 RB2 VSS sky130_fd_pr__res_xhigh_po_0p69 l={bias_ru_l}
XRB3 RB2 RB3 VSS sky130_fd_pr__res_xhigh_po_0p69 l={bias_ru_l}
XRB4 RB3 E2  VSS sky130_fd_pr__res_xhigh_po_0p69 l={bias_ru_l}
* trim switches (bit high shorts its segment)
XSW2 N4 T2 N2 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15
XSW1 N2 T1 N1 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15
XSW0 N1 T0 NB VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15
* --- start-up. Node K is high while the loop is dead and low while it runs:
*   pulled down by MSN, a mirror of the NMOS reference diode NG (carries current only when the loop
*   runs, ~Iref); pulled up weakly by XSU1 (diode) + XSU2 (long, on while PD is low): its current,
*   the residual of the start-up branch, is ~1.5 nA at tt/27 (reports/bias.md); preset to VDD by
*   XSPU while PD is high, so a PD release kicks at once; coupled to VDD by CK, so a supply ramp
*   from zero starts with K high. K high: MSK (long, so the kick is a few uA; + enable MSE, off in
*   PD) sinks current from PG to VSS: the PMOS mirrors conduct, G1D rises and the loop starts; MSN
*   then pulls K low and MSK turns off.
XSU1 SUA SUA VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4
XSU2 K   PD SUA VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20
XMSN K NG VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4
XSPU K PDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XCK  K VDD sky130_fd_pr__cap_mim_m3_1 W=6 L=6
XMSK PG K KS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=4
XMSE KS PDB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5
* --- power-down switches
XPD1 PG PDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XPD2 G1D PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XPD3 NG PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* --- distribution: WTA (PMOS source), LTA (PMOS -> NMOS diode -> NMOS sink)
XMW IBW PG VDD VDD sky130_fd_pr__pfet_01v8_lvt W={bias_mw*bias_pw/2} L={bias_pl} nf={bias_mw}
XMP3 NG PG VDD VDD sky130_fd_pr__pfet_01v8_lvt W={bias_pw} L={bias_pl} nf=2
XMN3 NG NG VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4
XML IBL NG VSS VSS sky130_fd_pr__nfet_01v8 W={4*bias_ml} L=4 nf={bias_ml}
.ends bias
