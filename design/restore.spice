* restore_w / restore_l: our restoring buffers, analog array output -> rail-to-rail logic level, same
* polarity. sky130A. Their switching thresholds are placed between the array's decision levels
* (reports/steering.md, spec/ties.md): a decided WTA winner sits near VDD (>= 1.6 V) and a tied or
* runner-up output at its steering clamp (<= 1.1 V); a decided LTA loser near VSS (<= 0.2 V) and a tied
* one at its clamp (>= 0.8 V). The benches judge every array output against the threshold of its own
* buffer, measured in every deck by a self-biased copy of the first stage (common.threshold_probe).
*
* Ports: VDD VSS PD IN OUT
*   IN   an array output on its 0.1 pF cap_mim load
*   OUT  logic level: high when IN is above the switching threshold VM, low below it
*   PD   high = off: stage 1 is forced to a rail with its series device cut, so an input floating
*        mid-rail (arrays unbiased) draws no crossbar current; OUT then sits high (restore_w) or low
*        (restore_l)
*
* restore_w, stage 1 (X = !IN): a weak lvt PMOS pull-up against an NMOS whose source sits on a
* diode-connected NMOS: VM ~ 2 Vt(nfet) + overdrives ~ 1.35 V at tt, 1.22 (sf) .. 1.49 V (fs), nearly
* flat in temperature, and it tracks the nfet threshold like the WTA's clamp level.
.subckt restore_w VDD VSS PD IN OUT
XP1 N1  PD  VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15
XP2 X   IN  N1  VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35
XN1 X   IN  S1  VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15
XND S1  S1  VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15
XN2 X   PD  VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XP3 OUT X   VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15
XN3 OUT X   VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
.ends restore_w
* restore_l, stage 1 (X = !IN): a strong lvt NMOS pull-down against a weak lvt PMOS whose source hangs
* from a diode-connected lvt PMOS: VM ~ 0.46 V at tt/27, 0.34 (sf/125) .. 0.58 V (fs/-40), just above the
* nfet_lvt threshold. (It was 0.62 V: too close to the LTA's clamp level, which the LTA's Ms1
* degeneration needs room for, reports/steering.md.) PD high: X forced high (pull-down cut), OUT low.
.subckt restore_l VDD VSS PD IN OUT
XIP PDB PD  VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XIN PDB PD  VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XPD S1  S1  VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=1
XP1 X   IN  S1  VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=1
XN1 X   IN  N1  VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15
XN2 N1  PDB VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15
XP2 X   PDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XP3 OUT X   VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15
XN3 OUT X   VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
.ends restore_l
