* Adjudo -- core-level transient bench (issue 4), filled in by adjudo/benches/core_startup.py,
* core_step.py and sequence.py through adjudo/benches/coredeck.py. The DUT is design/adjudo_core.spice
* (or its fault variant under build/variants/). Every node starts at 0 V (uic): the supply ramp or a
* long settle from zero, never an operating point (unreliable at ss/-40 with the self-biased loop).
* One case per deck (waves.dat), or several run one after another in one process (coredeck.seq_deck: the
* sources altered between transients, each from 0 V again, waves_<k>.dat).
* Instruments (ideal, bench): VDD, PD, STB, trim and input sources. The runner prepends `.lib` and `.temp`.
%%NETLIST%%
VDD vdd 0 PWL(%%VDDPWL%%)
VPD pd 0 PWL(%%PDPWL%%)
VSTB stb 0 PWL(%%STBPWL%%)
%%SOURCES%%
%%DUT%%
.save v(vdd) i(vdd) v(pd) v(stb) %%SAVE%%
.options method=gear
.control
%%RUNS%%
echo "@@ done 1"
.endc
