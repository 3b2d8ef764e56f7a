* lta_cell: one cell of the 8-input loser-take-all, the full NMOS/PMOS dual of wta_cell
* (Donckers et al., section 7 / Fig. 7). PMOS input M1 in its own n-well tied to its source (CN,
* no body effect); low-voltage NMOS cascode mirror M2/M4 -> M3/M5; PMOS source M7 on OUT; PMOS
* tail M6 (weak inversion, L = l_tail); PMOS bias diode M8 (VBP, 1:4 into the tail: diode x I_D1). Convention: the loser's OUT goes LOW, the others high.
* Steering: Ms1 PMOS senses OUT (source on its SN, one per cell in lta8), Ms2/Ms3 NMOS mirror pull the sensed
* current out of CN (Ms1 small: its gate loads OUT), Ms4 PMOS steering tail on SN, Ms5 PMOS keep-alive on the steering mirror.
.subckt lta_cell VDD VSS IN OUT CN SN VBP VCN
XM1  A   IN  CN  CN  sky130_fd_pr__pfet_01v8_lvt W={lta_m1_w} L={lta_m1_l}
XM2  X   A   VSS VSS sky130_fd_pr__nfet_01v8_lvt W={lta_m2_w} L={lta_m2_l}
XM4  A   VCN X   VSS sky130_fd_pr__nfet_01v8_lvt W={lta_m4_w} L={lta_m4_l}
XM3  Y   A   VSS VSS sky130_fd_pr__nfet_01v8_lvt W={lta_m3_w} L={lta_m3_l}
XM5  OUT VCN Y   VSS sky130_fd_pr__nfet_01v8_lvt W={lta_m5_w} L={lta_m5_l}
XM6  CN  VBP VDD VDD sky130_fd_pr__pfet_01v8 W={lta_m6_w} L={lta_m6_l}
XM7  OUT VBP VDD VDD sky130_fd_pr__pfet_01v8 W={lta_m7_w} L={lta_m7_l}
XM8  VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 W={lta_m8_w} L={lta_m8_l}
XMS1 P   OUT SN  VDD sky130_fd_pr__pfet_01v8_lvt W={lta_ms1_w} L={lta_ms1_l}
XMS2 P   P   VSS VSS sky130_fd_pr__nfet_01v8_lvt W={lta_ms2_w} L={lta_ms2_l}
XMS3 CN  P   VSS VSS sky130_fd_pr__nfet_01v8_lvt W={lta_ms3_w} L={lta_ms3_l}
XMS4 SN  VBP VDD VDD sky130_fd_pr__pfet_01v8 W={lta_ms4_w} L={lta_ms4_l}
XMS5 P   VBP VDD VDD sky130_fd_pr__pfet_01v8 W={lta_ms5_w} L={lta_ms5_l}
.ends lta_cell
