* lta8: eight lta_cell with steering cells, shared CN, one steering
* node SN<i> per cell (NOT shared: a shared SN fixes the total steering current and lets a 2-way tie
* give two winners; per-cell SN makes the steering grow with the number of high outputs), the tail-tracking
* bias VT, the bias branch for VCN
* and a 0.1 pF cap_mim_m3_1 load on each output. IBIAS is the VBP node: a current sourced OUT of this pin (into an NMOS mirror below) biases the array.
.subckt lta8 VDD VSS IBIAS IN1 IN2 IN3 IN4 IN5 IN6 IN7 IN8 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 OUT8
XC1 VDD VSS IN1 OUT1 CN SN1 IBIAS VCN VT lta_cell
XC2 VDD VSS IN2 OUT2 CN SN2 IBIAS VCN VT lta_cell
XC3 VDD VSS IN3 OUT3 CN SN3 IBIAS VCN VT lta_cell
XC4 VDD VSS IN4 OUT4 CN SN4 IBIAS VCN VT lta_cell
XC5 VDD VSS IN5 OUT5 CN SN5 IBIAS VCN VT lta_cell
XC6 VDD VSS IN6 OUT6 CN SN6 IBIAS VCN VT lta_cell
XC7 VDD VSS IN7 OUT7 CN SN7 IBIAS VCN VT lta_cell
XC8 VDD VSS IN8 OUT8 CN SN8 IBIAS VCN VT lta_cell
* cascode bias: a narrow NMOS diode (MB1) fed by a PMOS mirror leg (MB2) sets VCN = Vgs(MB1)
XMB1 VCN VCN VSS VSS sky130_fd_pr__nfet_01v8_lvt W={lta_mb1_w} L={lta_mb1_l} nf={lta_mb1_nf}
XMB2 VCN IBIAS VDD VDD sky130_fd_pr__pfet_01v8 W={lta_mb2_w} L={lta_mb2_l} nf={lta_mb2_nf}
* tail-tracking bias (wta_cell/lta_cell, reports/steering.md): MT takes every cell's 1/4 copies of its
* M1 and steering currents (their sum is the tail current T0) and biases the sinks, steering tails and
* keep-alives of all cells through VT
XMT VT VT VDD VDD sky130_fd_pr__pfet_01v8 W={lta_mt_w} L={lta_mt_l} nf={lta_mt_nf}
XCL1 OUT1 VSS sky130_fd_pr__cap_mim_m3_1 W={lta_cl_w} L={lta_cl_l}
XCL2 OUT2 VSS sky130_fd_pr__cap_mim_m3_1 W={lta_cl_w} L={lta_cl_l}
XCL3 OUT3 VSS sky130_fd_pr__cap_mim_m3_1 W={lta_cl_w} L={lta_cl_l}
XCL4 OUT4 VSS sky130_fd_pr__cap_mim_m3_1 W={lta_cl_w} L={lta_cl_l}
XCL5 OUT5 VSS sky130_fd_pr__cap_mim_m3_1 W={lta_cl_w} L={lta_cl_l}
XCL6 OUT6 VSS sky130_fd_pr__cap_mim_m3_1 W={lta_cl_w} L={lta_cl_l}
XCL7 OUT7 VSS sky130_fd_pr__cap_mim_m3_1 W={lta_cl_w} L={lta_cl_l}
XCL8 OUT8 VSS sky130_fd_pr__cap_mim_m3_1 W={lta_cl_w} L={lta_cl_l}
.ends lta8
