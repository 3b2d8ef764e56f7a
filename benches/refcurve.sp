* Adjudo -- reference current against supply at one temperature (issue 4), filled in by
* adjudo/benches/refcurve.py. Supply up from zero (uic) to the first level, then stepped through
* the levels; the reference branch current (MP1), IBW, IBL and I(VDD) are averaged at the end of
* each level. Trim code 4 (nominal).
%%NETLIST%%
VDD vdd 0 PWL(%%VDDPWL%%)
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
