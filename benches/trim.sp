* Adjudo -- trim sweep of the bias block (issue 4), filled in by adjudo/benches/trim.py.
* Supply up in 1 us from all nodes at 0 V (uic), then the trim code steps 0..7, one window each;
* the reference branch current (MP1) and IBW / IBL are averaged over the end of each window.
%%NETLIST%%
VDD vdd 0 PWL(0 0 10n 0 1.01u %%VDD%%)
VPD pd 0 0
%%SOURCES%%
%%DUT%%
.save i(vdd) i(vmw_c) i(vml_c) @m.xbc.xmp1.msky130_fd_pr__pfet_01v8_lvt[id]
* gear integration: trapezoidal rule rings (point-to-point +-2 %) on the ammeter currents
.options method=gear
.control
tran 10n %%TSTOP%% 0 50n uic
let iref = abs(@m.xbc.xmp1.msky130_fd_pr__pfet_01v8_lvt[id])
%%MEAS%%
echo "@@ done 1"
.endc
