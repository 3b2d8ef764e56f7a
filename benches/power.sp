* Adjudo -- power bench of the 8-input arrays, filled in by adjudo/benches/power.py.
* One array instance per (block, input pattern), each on its own ideal supply VDD_<tag> with its bias
* instrument (the WTA's IBIAS current is drawn from the same supply: it is part of the cell's power).
* Operating point at each supply voltage; the figure is the supply current of each instance.
* The runner prepends `.lib ... <corner>` and `.temp`.
%%NETLIST%%
%%INSTANCES%%
.control
%%SWEEP%%
echo "@@ done 1"
.endc
