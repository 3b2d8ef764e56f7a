* Adjudo -- step-response bench of an 8-input array (WTA or LTA), filled in by adjudo/benches/step.py.
* One array instance per pattern (tran_deck), or one instance taken through the patterns one after another
* (seq_deck: the control block alters its PWL inputs between transients), each with its own supply and bias
* instruments and PWL inputs that step at T_STEP (1 ns edge). The runner prepends `.lib ... <corner>` and `.temp`.
* XTH_<block> is the self-biased first stage of the block's restoring buffer (restore_w / restore_l): v(vth) is its threshold VM.
* All outputs and v(vth) are written to waves.dat (waves_<k>.dat for pattern k of a sequence); adjudo/benches/step.py measures from them.
%%NETLIST%%
%%PROBE%%
%%INSTANCES%%
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
%%RUNS%%
echo "@@ done 1"
.endc
