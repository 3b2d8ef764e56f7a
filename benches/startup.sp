* Adjudo -- start-up bench of the bias block (issue 4), filled in by adjudo/benches/startup.py.
* One case per deck: a supply ramp from 0 V (PD low) or a PD release with the supply up. Every node
* starts at 0 V (uic). IBW / IBL are measured by the 0 V sources VMW / VML in series with the loads.
* PROBES / KNODE / ISU: the start-up node K and the residual current of XSU2 (design netlist only: an
* extracted bias has no hierarchical device names, so they are left out and i_startup_residual is not recorded).
* The runner prepends `.lib ... <corner>` and `.temp`.
%%NETLIST%%
VDD vdd 0 PWL(%%VDDPWL%%)
VPD pd 0 PWL(%%PDPWL%%)
%%SOURCES%%
%%DUT%%
.save v(vdd) i(vdd) i(vmw_c) i(vml_c) %%PROBES%%
* gear integration: trapezoidal rule rings (point-to-point +-2 %) on the ammeter currents
.options method=gear
.control
tran %%TSTEP%% %%TSTOP%% 0 %%TMAX%% uic
wrdata waves.dat i(vmw_c) i(vml_c) i(vdd) %%KNODE%%
%%ISU%%
meas tran idd_end avg i(vdd) from=%%TAVG0%% to=%%TSTOP%%
echo "@@ idd $&idd_end"
echo "@@ done 1"
.endc
