* Adjudo -- device mismatch bench (Monte Carlo, tt_mm corner), filled in by adjudo/mismatch.py.
*
* For each size k there are two independent instances of the same device:
*   XD<k>  diode-connected, fed a constant drain current Id = J * W/L (J in A per square);
*          its VGS at constant current is what an input pair sees (constant-current Vth).
*          Biased first at J1 (moderate inversion), then at J2 = 10*J1 (strong inversion).
*   XF<k>  gate and drain held at the nominal VGS(J1): its drain current gives dId/Id at a fixed bias.
* Both print their BSIM4 operating-point [vth] too.
* One process runs a seeded loop: seed = SEED0 + i for sample i (setseed; mc_source; op), so any
* sample can be replayed alone with the same seed.  Seeds must be >= 1: ngspice ignores others.
*
* Placeholders (%%-delimited names) are replaced by adjudo/mismatch.py; the runner prepends `.lib ... tt_mm`.
%%PARAMS%%
%%DEVICES%%
.control
let k = 0
let seed = %%SEED0%%
dowhile k < %%N%%
  setseed $&seed
  mc_source
  op
  echo "@@ seed $&seed"
%%ECHO_J1%%
%%ALTER_J2%%
  op
%%ECHO_J2%%
* drop this sample's plots: without it the loop slows down as it goes (250 samples: 32 s instead of 5 s)
  destroy all
  let k = k + 1
  let seed = seed + 1
end
echo "@@ done 1"
.endc
