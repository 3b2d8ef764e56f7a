* lta_cell: one cell of the 8-input loser-take-all, the full NMOS/PMOS dual of wta_cell
* (Donckers et al., section 7 / Fig. 7). PMOS input M1 with its n-well on VDD: the body effect raises
* |Vth| where the input is low (CN far below VDD) and vanishes at the top of the range (CN near VDD), so
* the pair keeps its drain-source voltage over the NMOS mirror input A at 0.5 V input at ff/125 C (with
* the well on CN it sat in triode there, VSD ~ 50 mV) while the 1.3 V input at ss/-40 C keeps its
* headroom; the well no longer loads CN (reports/steering.md). Low-voltage NMOS cascode mirror
* M2/M4 -> M3/M5; PMOS source M7 on OUT; PMOS
* tail M6 (weak inversion, L = l_tail); PMOS bias diode M8 (VBP, 1:4 into the tail). Convention: the
* loser's OUT goes LOW, the others high.
* Steering: Ms1 PMOS senses OUT (source on its SN through the degeneration MR, a pfet in triode with
* its gate on VSS), Ms2/Ms3 NMOS mirror pull the sensed current out of CN, Ms4 PMOS steering tail on
* SN, Ms5 PMOS keep-alive on the steering mirror.
* The three additions of wta_cell, dualised (reasons there and in reports/steering.md): the tail-
* tracking bias VT (copies M3B/M5B of the output branch and Ms3B of the steering current into the
* array's PMOS diode MT, which biases M7, Ms4 and Ms5), the Ms1 degeneration MR, and the compensation
* capacitor CC on OUT.
.subckt lta_cell VDD VSS IN OUT CN SN VBP VCN VT
XM1  A   IN  CN  VDD sky130_fd_pr__pfet_01v8_lvt W={lta_m1_w} L={lta_m1_l} nf={lta_m1_nf}
XM2  X   A   VSS VSS sky130_fd_pr__nfet_01v8_lvt W={lta_m2_w} L={lta_m2_l} nf={lta_m2_nf}
XM4  A   VCN X   VSS sky130_fd_pr__nfet_01v8_lvt W={lta_m4_w} L={lta_m4_l} nf={lta_m4_nf}
XM3  Y   A   VSS VSS sky130_fd_pr__nfet_01v8_lvt W={lta_m3_w} L={lta_m3_l} nf={lta_m3_nf}
XM5  OUT VCN Y   VSS sky130_fd_pr__nfet_01v8_lvt W={lta_m5_w} L={lta_m5_l} nf={lta_m5_nf}
XM3B YB  A   VSS VSS sky130_fd_pr__nfet_01v8_lvt W={lta_m3b_w} L={lta_m3b_l} nf={lta_m3b_nf}
XM5B VT  VCN YB  VSS sky130_fd_pr__nfet_01v8_lvt W={lta_m5b_w} L={lta_m5b_l} nf={lta_m5b_nf}
XM6  CN  VBP VDD VDD sky130_fd_pr__pfet_01v8 W={lta_m6_w} L={lta_m6_l} nf={lta_m6_nf}
XM7  OUT VT  VDD VDD sky130_fd_pr__pfet_01v8 W={lta_m7_w} L={lta_m7_l} nf={lta_m7_nf}
XM9  A   VT  VDD VDD sky130_fd_pr__pfet_01v8 W={lta_m9_w} L={lta_m9_l} nf={lta_m9_nf}
XM8  VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 W={lta_m8_w} L={lta_m8_l} nf={lta_m8_nf}
XMS1 P   OUT SD  VDD sky130_fd_pr__pfet_01v8_lvt W={lta_ms1_w} L={lta_ms1_l} nf={lta_ms1_nf}
XMR  SD  VSS SN  VDD sky130_fd_pr__pfet_01v8 W={lta_mr_w} L={lta_mr_l} nf={lta_mr_nf}
XMS2 P   P   VSS VSS sky130_fd_pr__nfet_01v8_lvt W={lta_ms2_w} L={lta_ms2_l} nf={lta_ms2_nf}
XMS3 CN  P   VSS VSS sky130_fd_pr__nfet_01v8_lvt W={lta_ms3_w} L={lta_ms3_l} nf={lta_ms3_nf}
XMS3B VT P   VSS VSS sky130_fd_pr__nfet_01v8_lvt W={lta_ms3b_w} L={lta_ms3b_l} nf={lta_ms3b_nf}
XMS4 SN  VT  VDD VDD sky130_fd_pr__pfet_01v8 W={lta_ms4_w} L={lta_ms4_l} nf={lta_ms4_nf}
XMS5 P   VT  VDD VDD sky130_fd_pr__pfet_01v8 W={lta_ms5_w} L={lta_ms5_l} nf={lta_ms5_nf}
XCC  OUT VSS sky130_fd_pr__cap_mim_m3_1 W={lta_cc_w} L={lta_cc_l}
.ends lta_cell
