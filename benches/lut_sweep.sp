* gm/ID lookup-table sweep for %%DEVICE%% (template; adjudo/lut.py fills the %%...%% fields).
* All %%NL%% lengths share the gate, drain, source and bulk nodes: the sources are ideal, so the
* devices do not interact and one dc sweep measures every length at once. Source at 0 V.
* NMOS: the sources carry VGS, VDS, VBS directly. PMOS: they carry -VSG, -VSD and -VSB (the
* Python side passes the signed values and stores magnitudes).
* Per (VBS, VDS) pair one dc sweep of VG; the figures are the devices' own operating-point
* parameters (@m.xmN.m<model>[gm] ...), computed by the model at every sweep point, appended to
* one binary rawfile (one plot per sweep).
Vg g 0 0
Vd d 0 0
Vb b 0 0
%%INSTANCES%%
.control
set filetype=binary
set appendwrite
%%SAVES%%
foreach vbv %%VB_LIST%%
  alter vb dc = $vbv
  foreach vdv %%VD_LIST%%
    alter vd dc = $vdv
    dc vg %%VG_START%% %%VG_STOP%% %%VG_STEP%%
    write %%OUTFILE%%
    destroy all
  end
end
echo "@@ done 1"
.endc
