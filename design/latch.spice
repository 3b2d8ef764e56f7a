* dlatch: our transmission-gate D-latch, transparent while STB is high, holds while STB is low. sky130A.
*
* Ports: VDD VSS STB D Q        (Q = D, same polarity)
* Powered from VDD only (no bias): it holds with PD high and the arrays/bias off.
* D -> TG1 (on while STB high) -> M -> INV1 -> MB -> INV2 -> Q (output driver)
*                                   MB -> INV3 (weak) -> F -> TG2 (on while STB low) -> M   (keeper loop)
* STB is buffered locally (INVS -> SB, INVS2 -> SBB) so the pin sees one small gate.
.subckt dlatch VDD VSS STB D Q
XPS SB  STB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XNS SB  STB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XPS2 S  SB  VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XNS2 S  SB  VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* TG1: D -> M, on while STB high (nfet gate S, pfet gate SB)
XT1N D S M VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XT1P D SB M VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
* INV1: M -> MB
XP1 MB M VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XN1 MB M VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* INV3 (weak feedback): MB -> F
XP3 F MB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5
XN3 F MB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5
* TG2: F -> M, on while STB low
XT2N F SB M VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XT2P F S M VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
* INV2: output driver MB -> Q
XP2 Q MB VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15
XN2 Q MB VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
.ends dlatch
