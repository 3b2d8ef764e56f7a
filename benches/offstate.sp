* Adjudo -- off-state supply current of the bias block (issue 4), filled in by adjudo/benches/offstate.py.
* PD high (= VDD): operating point; the block's own supply current I(VDD). The loads (arrays) sit on
* their own supply (EVL_c), so only the bias block is counted. Trim code %%CODE%%.
%%NETLIST%%
VDD vdd 0 %%VDD%%
VPD pd 0 %%VDD%%
%%SOURCES%%
%%DUT%%
.control
foreach code 0 7
%%ALTER%%
end
echo "@@ done 1"
.endc
