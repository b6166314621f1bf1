rudbias ripple: the whole circuit doing its job while the modem's logic switches
* Test mode off, started in the working state: the transient's operating point from the nodesets of
* benches/lib/seeds.inc (mode 8; the aggressor's nodes unseeded). The aggressor (eight sg13g2 inverters
* switching 8 pF at 100 MHz from their own bonded 1.2 V rail, sharing the VSS bond) switches from 1 to
* 3 us. meas.txt: each output's mean and peak-to-peak over the last 1 us (mean.<out>, pp.<out> in A).
.include benches/lib/harness.sp
.include ip/rudbias.sp
.include benches/lib/testbed_base.inc
.include benches/lib/loads_sinks.inc
.include benches/lib/loads_sources.inc
.include benches/lib/idle_inputs.inc
.include benches/lib/seeds.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param tvdd=1u mode=8
Vdd vdd_pkg 0 {vdd}
Vmod vddm_pkg 0 {vddd}
Vagg agg_in 0 PULSE(0 {vddd} 1u 100p 100p 4.9n 10n)
Xagg vddm_pkg vss_d agg_in rb_aggressor
* reltol 1e-3 (ngspice's default, not the other benches' 1e-4): the 2 us of 100 MHz edges are this
* bench's cost (design review E5); chgtol 1e-12 C so that the bonds' 1 nH do not hold the step near 10 ps;
* no KLU: it refuses the nodesets (an element missing from its matrix)
.options method=gear reltol=1e-3 chgtol=1e-12
.control
set num_threads=1
save i(visnk50_0) i(visnk50_1) i(visnk50_2) i(visnk50_3) i(visnk100) i(visrc50) i(visrc20_0) i(visrc20_1)
tran 50p 3u 0 1u
echo "tagg 1e-6" > meas.txt
foreach o isnk50_0 isnk50_1 isnk50_2 isnk50_3 isnk100 isrc50 isrc20_0 isrc20_1
  unlet m1 m2
  meas tran m1 avg i(v$o) from=2u to=3u > /dev/null
  meas tran m2 pp i(v$o) from=2u to=3u > /dev/null
  echo "mean.$o $&m1" >> meas.txt
  echo "pp.$o $&m2" >> meas.txt
end
.endc
.end
