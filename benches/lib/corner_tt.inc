* Kit models at the typical corner, for block benches run with plain ngspice (outside signoff).
* signoff writes its own corner lines at the top of each run and drops these.
* Needs the kit's .spiceinit (PSP103 and r3_cmc OSDI, sourcepath on the model folder) in the run folder.
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.temp 27
.param vdd=3.3
.param vddd=1.2
