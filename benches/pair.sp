rudbias pair: error of the 100 uA sink against twice the 50 uA source (the Gilbert bleed pair)
* Test mode off; one operating point started in the working state by nodesets (benches/lib/seeds.inc,
* mode 8); a transient-op fallback is refused from run.log by benches/post/figures.py. The transient
* form is benches/pair_tran.sp. meas.txt: isnk100, isrc50 in A.
.include benches/lib/harness.sp
.include ip/rudbias.sp
.include benches/lib/testbed_base.inc
.include benches/lib/loads_sinks.inc
.include benches/lib/loads_sources.inc
.include benches/lib/seeds.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param mode=8
Vdd vdd_pkg 0 {vdd}
Vddd vddd_pkg 0 {vddd}
Vtst atest_src 0 1.5
Vten ten_src 0 0
Vs0 sel0_src 0 0
Vs1 sel1_src 0 0
Vs2 sel2_src 0 0
.options method=gear reltol=1e-4
.control
set num_threads=1
op
wrnodev state_8.ic
let m1 = i(visnk100)
let m2 = i(visrc50)
echo "isnk100 $&m1" > meas.txt
echo "isrc50 $&m2" >> meas.txt
.endc
.end
