* Adjudo -- start-up bench of the bias block (issue 4), filled in by adjudo/benches/startup.py.
* One case per deck: a supply ramp from 0 V (PD low) or a PD release with the supply up. Every node
* starts at 0 V (uic). IBW / IBL are measured by the 0 V sources VMW / VML in series with the loads.
* The runner prepends `.lib ... <corner>` and `.temp`.
%%NETLIST%%
VDD vdd 0 PWL(%%VDDPWL%%)
VPD pd 0 PWL(%%PDPWL%%)
%%SOURCES%%
%%DUT%%
.save v(vdd) i(vdd) i(vmw_c) i(vml_c) v(xbc.k) v(xbc.pg) v(xbc.g1d) @m.xbc.xsu2.msky130_fd_pr__pfet_01v8[id]
* gear integration: trapezoidal rule rings (point-to-point +-2 %) on the ammeter currents
.options method=gear
.control
tran %%TSTEP%% %%TSTOP%% 0 %%TMAX%% uic
wrdata waves.dat i(vmw_c) i(vml_c) i(vdd) v(xbc.k)
let isu = @m.xbc.xsu2.msky130_fd_pr__pfet_01v8[id]
meas tran isu_end avg isu from=%%TAVG0%% to=%%TSTOP%%
meas tran idd_end avg i(vdd) from=%%TAVG0%% to=%%TSTOP%%
echo "@@ isu $&isu_end"
echo "@@ idd $&idd_end"
echo "@@ done 1"
.endc
