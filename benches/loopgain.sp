* Adjudo -- steering-loop gain of an 8-input array in a tied state, filled in by adjudo/benches/loopgain.py.
* The loop OUT -> Ms1 -> P -> Ms3 -> CN -> M1 -> mirror -> OUT is broken at the gates of Ms1 of the k tied
* cells together (their common mode, the mode that oscillated): each broken gate is driven from node G,
* which follows the first tied output at DC through LB (1 GH, a DC short, an AC open) and takes the AC
* stimulus through CB (1 F). Loop gain T = -v(OUT)/v(G). LB, CB and the AC source are bench instruments.
%%NETLIST%%
%%INSTANCES%%
.control
op
echo "@@ vout $&v(%%OUT%%)"
%%BIASPROBE%%
ac dec 40 1e3 3e9
wrdata loop.dat v(g) v(%%OUT%%)
echo "@@ done 1"
.endc
