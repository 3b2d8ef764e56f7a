* Adjudo -- input-referred offset bench (Monte Carlo, tt_mm), filled in by adjudo/benches/offset.py.
* Both arrays on their own supplies. IN1 of each array sits at VMID; IN2 = VMID + VD; the other six
* inputs are far from the contest (WTA: 0.5 V, below; LTA: 1.3 V, above). VD is a slow triangle,
* -SPAN -> +SPAN -> -SPAN (transient: a DC sweep of this regenerative circuit needs gmin stepping at
* every point and is 20x slower); the flip points are where v(OUT2) - v(OUT1) crosses zero on the
* way up and on the way down, the offset of a sample their mean (the response lag and any
* hysteresis cancel in it; their sum is reported as the hysteresis). One process runs a seeded loop: sample k uses seed SEED0 + k (setseed;
* mc_source), so any sample can be replayed alone. Seeds must be >= 1 (ngspice ignores others).
* The sweeps of all samples are appended to sweeps.dat (one block of the linearized triangle per sample).
* The runner prepends `.lib ... tt_mm` and `.temp`.
%%PARAMS%%
%%NETLIST%%
VMID mid 0 %%VMID%%
VD in2 mid PWL(0 -%%SPAN%% %%TRAMP%% %%SPAN%% %%TEND%% -%%SPAN%%)
%%INSTANCES%%
.control
shell rm -f sweeps.dat
set wr_singlescale
set appendwrite
option numdgt=7
let k = 0
let seed = %%SEED0%%
dowhile k < %%N%%
  setseed $&seed
  mc_source
  tran %%TSTEP%% %%TEND%% 0 %%TMAX%%
%%BIASPROBE%%
  linearize
  wrdata sweeps.dat %%VECTORS%%
  echo "@@ seed $&seed"
  destroy all
  let k = k + 1
  let seed = seed + 1
end
echo "@@ done 1"
.endc
