* restore: our restoring buffer, analog array output -> rail-to-rail logic level, same polarity. sky130A.
*
* Ports: VDD VSS PD IN OUT
*   IN   an array output (WTA: winner high; LTA: loser low) on its 0.1 pF cap_mim load
*   OUT  logic level: high when IN is above the switching threshold VM, low below it
*   PD   high = off: forces the first stage low, so an input floating mid-rail (arrays unbiased)
*        draws no crowbar current (the series pull-up is cut by MPD); OUT then sits high.
* Stage 1: NOR2(IN, PD) = !IN while PD is low. Stage 2: inverter.
* Switching threshold (stage 1, PD low, 1.8 V): VM ~ 0.87 V at tt/27 (reports/bias.md, 'The core and
* the duty cycle', measured with a self-biased copy); it moves with corner and temperature like any
* static CMOS gate. The input device pair is small (gate ~3 fF against the 100 fF load).
* Stage 1 devices are L = 0.3 to keep the crowbar current low while IN crosses VM slowly.
.subckt restore VDD VSS PD IN OUT
XP1 N1  PD  VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15
XP2 X   IN  N1  VDD sky130_fd_pr__pfet_01v8 W={restore_wp} L=0.3
XN1 X   IN  VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.6
XN2 X   PD  VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XP3 OUT X   VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15
XN3 OUT X   VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
.ends restore
.param restore_wp = 3
