* wta_cell: one cell of the 8-input winner-take-all (after Donckers et al., Fig. 2/3), sky130A.
* Basic cell: NMOS input M1 on the shared common node CN, low-voltage PMOS cascode mirror
* (M2/M4 input side, gate of M2 taken at the cascode drain A; M3/M5 output side), NMOS sink M7,
* NMOS tail M6 (weak inversion, L = l_tail: stays saturated at CN ~ 0.05 V), NMOS bias diode M8 (VBN,
* a 1:4 mirror into the tail: it carries diode x I_D1, see spec/sizing.yaml). Steering cell: Ms1 senses OUT with its source on the
* steering node SN (one per cell in wta8, see there), Ms2/Ms3 mirror the sensed current into CN (it is taken from the tails,
* so the M1 currents of all cells drop), Ms4 is this cell's share of the steering tail on SN,
* Ms1 is small (strong inversion): its gate is on OUT and its Cgs adds to the 0.1 pF load.
* Ms5 is a keep-alive sink (keep x tail) on the steering mirror: Ms2/Ms3 never fully cut
* off, so the steering answers without a cold start.
* Sizes (um) are parameters wta_<dev>_w / wta_<dev>_l from sizes.spice.
.subckt wta_cell VDD VSS IN OUT CN SN VBN VCP
XM1  A   IN  CN  VSS sky130_fd_pr__nfet_01v8_lvt W={wta_m1_w} L={wta_m1_l}
XM2  X   A   VDD VDD sky130_fd_pr__pfet_01v8_lvt W={wta_m2_w} L={wta_m2_l}
XM4  A   VCP X   VDD sky130_fd_pr__pfet_01v8_lvt W={wta_m4_w} L={wta_m4_l}
XM3  Y   A   VDD VDD sky130_fd_pr__pfet_01v8_lvt W={wta_m3_w} L={wta_m3_l}
XM5  OUT VCP Y   VDD sky130_fd_pr__pfet_01v8_lvt W={wta_m5_w} L={wta_m5_l}
XM6  CN  VBN VSS VSS sky130_fd_pr__nfet_01v8 W={wta_m6_w} L={wta_m6_l}
XM7  OUT VBN VSS VSS sky130_fd_pr__nfet_01v8 W={wta_m7_w} L={wta_m7_l}
XM8  VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 W={wta_m8_w} L={wta_m8_l}
XMS1 P   OUT SN  VSS sky130_fd_pr__nfet_01v8 W={wta_ms1_w} L={wta_ms1_l}
XMS2 P   P   VDD VDD sky130_fd_pr__pfet_01v8_lvt W={wta_ms2_w} L={wta_ms2_l}
XMS3 CN  P   VDD VDD sky130_fd_pr__pfet_01v8_lvt W={wta_ms3_w} L={wta_ms3_l}
XMS4 SN  VBN VSS VSS sky130_fd_pr__nfet_01v8 W={wta_ms4_w} L={wta_ms4_l}
XMS5 P   VBN VSS VSS sky130_fd_pr__nfet_01v8 W={wta_ms5_w} L={wta_ms5_l}
.ends wta_cell
