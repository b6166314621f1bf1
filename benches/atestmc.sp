rudbias atestmc: ATEST x 10 against the selected branch for every SEL code, over mismatch samples
* One operating point per SEL code, static inputs, started in the working state by nodesets
* (benches/lib/seeds.inc); a failed .op falls back to ngspice's transient op, which
* benches/post/figures.py refuses from run.log. The transient form is benches/atestmc_tran.sp.
* meas.txt: atest.<code>, out.<code>.<output> in A.
.include benches/lib/harness.sp
.include ip/rudbias.sp
.include benches/lib/testbed_base.inc
.include benches/lib/loads_sinks.inc
.include benches/lib/loads_sources.inc
.include benches/lib/seeds.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
* mode: SEL code 0 to 7 with TEST_EN high; 8 test mode off
.param mode=0
Vdd vdd_pkg 0 {vdd}
Vddd vddd_pkg 0 {vddd}
Vtst atest_src 0 1.5
Vten ten_src 0 {mode < 8 ? vddd : 0}
Vs0 sel0_src 0 {mode == 1 || mode == 3 || mode == 5 || mode == 7 ? vddd : 0}
Vs1 sel1_src 0 {mode == 2 || mode == 3 || mode == 6 || mode == 7 ? vddd : 0}
Vs2 sel2_src 0 {mode >= 4 && mode <= 7 ? vddd : 0}
.options method=gear reltol=1e-4
.control
set num_threads=1
echo "ratio 10" > meas.txt
set outs = ( isnk50_0 isnk50_1 isnk50_2 isnk50_3 isnk100 isrc50 isrc20_0 isrc20_1 )
let c = 0
foreach o $outs
  alterparam mode = $&c
  reset
  op
  wrnodev state_{$&c}.ic
  let ma = i(vatest)
  let mo = i(v$o)
  echo "atest.{$&c} $&ma" >> meas.txt
  echo "out.{$&c}.$o $&mo" >> meas.txt
  let c = c + 1
end
.endc
.end
