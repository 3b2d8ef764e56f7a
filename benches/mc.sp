* Adjudo -- Monte Carlo winner correctness (tt_mm), filled in by adjudo/benches/mc.py.
* Both arrays on their own supplies with PULSE input sources (one per input); XTH is the
* self-biased restoring buffer (its v(vth) is the threshold VM, mismatch included).
* Per sample (unrolled by mc.py): setseed SEED0+k; mc_source; alter the input sources to the
* sample's pattern (the winner/loser cell rotates with k) at 2 LSB; tran; print the final outputs;
* alter to 1 LSB; tran; print. Any sample replays alone with the same seed. Seeds must be >= 1.
* The runner prepends `.lib ... tt_mm` and `.temp`.
%%NETLIST%%
%%PROBE%%
%%INSTANCES%%
.control
option numdgt=7
%%SAMPLES%%
echo "@@ done 1"
.endc
