* adjudo_core: the Adjudo tile core (issue 4 item 3): bias + WTA/LTA arrays + restoring buffers + latches. sky130A.
*
* Ports (issue 4 order, then STB): VDD VSS PD T0 T1 T2 IN1..IN8 WOUT1..WOUT8 LOUT1..LOUT8 STB
*   PD    high = off (bias, arrays with their bias pins clamped, restoring buffers' first stages); the latches stay powered from VDD
*   T2..T0 trim code of the bias (1.8 V logic), nominal 4
*   WOUTk high marks the highest input, LOUTk low marks the lowest (rail-to-rail logic levels)
*   STB   latch strobe (added pin, after LOUT8): high = transparent (WOUT/LOUT follow the decision),
*         low = hold. Tie STB high for a free-running core; for a duty cycle pulse it, drop it, then raise PD.
* Analog array outputs (for a future probe mux): nets WA1..WA8 (= XW's OUT1..OUT8) and LA1..LA8
* (= XL's OUT1..OUT8), seen from a bench as xcore.wa1 etc.; each carries its array's 0.1 pF cap_mim load.
* Restored logic (before the latches): WR1..WR8, LR1..LR8.
* Self-contained given the kit's model library: includes below are relative to this file.
.include "sizes.spice"
.include "wta_cell.spice"
.include "wta8.spice"
.include "lta_cell.spice"
.include "lta8.spice"
.include "bias.spice"
.include "restore.spice"
.include "latch.spice"
.subckt adjudo_core VDD VSS PD T0 T1 T2 IN1 IN2 IN3 IN4 IN5 IN6 IN7 IN8 WOUT1 WOUT2 WOUT3 WOUT4 WOUT5 WOUT6 WOUT7 WOUT8 LOUT1 LOUT2 LOUT3 LOUT4 LOUT5 LOUT6 LOUT7 LOUT8 STB
XB VDD VSS PD T0 T1 T2 IBW IBL bias
* PD clamps on the arrays' bias pins: with PD high the WTA's VBN (IBW) is pulled to VSS and the LTA's
* VBP (IBL) to VDD at once, instead of leaking away through the bias diodes for tens of us (their
* wide mirrors would carry uA meanwhile). Local PD inverter: PDBC.
XCPI PDBC PD VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XCNI PDBC PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XCLW IBW PD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XCLL IBL PDBC VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15
XW VDD VSS IBW IN1 IN2 IN3 IN4 IN5 IN6 IN7 IN8 WA1 WA2 WA3 WA4 WA5 WA6 WA7 WA8 wta8
XL VDD VSS IBL IN1 IN2 IN3 IN4 IN5 IN6 IN7 IN8 LA1 LA2 LA3 LA4 LA5 LA6 LA7 LA8 lta8
XRW1 VDD VSS PD WA1 WR1 restore_w
XQW1 VDD VSS STB WR1 WOUT1 dlatch
XRW2 VDD VSS PD WA2 WR2 restore_w
XQW2 VDD VSS STB WR2 WOUT2 dlatch
XRW3 VDD VSS PD WA3 WR3 restore_w
XQW3 VDD VSS STB WR3 WOUT3 dlatch
XRW4 VDD VSS PD WA4 WR4 restore_w
XQW4 VDD VSS STB WR4 WOUT4 dlatch
XRW5 VDD VSS PD WA5 WR5 restore_w
XQW5 VDD VSS STB WR5 WOUT5 dlatch
XRW6 VDD VSS PD WA6 WR6 restore_w
XQW6 VDD VSS STB WR6 WOUT6 dlatch
XRW7 VDD VSS PD WA7 WR7 restore_w
XQW7 VDD VSS STB WR7 WOUT7 dlatch
XRW8 VDD VSS PD WA8 WR8 restore_w
XQW8 VDD VSS STB WR8 WOUT8 dlatch
XRL1 VDD VSS PD LA1 LR1 restore_l
XQL1 VDD VSS STB LR1 LOUT1 dlatch
XRL2 VDD VSS PD LA2 LR2 restore_l
XQL2 VDD VSS STB LR2 LOUT2 dlatch
XRL3 VDD VSS PD LA3 LR3 restore_l
XQL3 VDD VSS STB LR3 LOUT3 dlatch
XRL4 VDD VSS PD LA4 LR4 restore_l
XQL4 VDD VSS STB LR4 LOUT4 dlatch
XRL5 VDD VSS PD LA5 LR5 restore_l
XQL5 VDD VSS STB LR5 LOUT5 dlatch
XRL6 VDD VSS PD LA6 LR6 restore_l
XQL6 VDD VSS STB LR6 LOUT6 dlatch
XRL7 VDD VSS PD LA7 LR7 restore_l
XQL7 VDD VSS STB LR7 LOUT7 dlatch
XRL8 VDD VSS PD LA8 LR8 restore_l
XQL8 VDD VSS STB LR8 LOUT8 dlatch
.ends adjudo_core
