rudbias ripple: the whole circuit doing its job while the modem's logic switches
* Whole circuit in transistors on its package, outputs into their bias-diode loads, test mode off. The
* aggressor (eight sg13g2 inverters switching 8 pF at 100 MHz from their own bonded 1.2 V rail, sharing
* the VSS bond) is held still through the 1 us supply ramp and 60 us of settling, then switches for 2 us,
* from 60 to 62 us. Each output's pin current over the last 1 us of those 2 us: its mean and its
* peak-to-peak, written to meas.txt as mean.<out>, pp.<out> in A. benches/post/figures.py ripple prints
* error_pct_<out> against nominal, worst_error_pct, worst_share_error_pct (against its designed multiple
* of the mean of the four 50 uA sinks) and the reported ripple, ripple_pp_pct_<out>, worst_ripple_pp_pct.
.include benches/lib/harness.sp
.include ip/rudbias.sp
.include benches/lib/testbed_base.inc
.include benches/lib/guide.inc
.include benches/lib/loads_sinks.inc
.include benches/lib/loads_sources.inc
.include benches/lib/idle_inputs.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
* tvdd: the end of the VDD ramp, after which benches/lib/idle_inputs.inc ramps VDDD, then the ATEST force
.param tvdd=1u
Vdd vdd_pkg 0 PWL(0 0 1u {vdd})
Vmod vddm_pkg 0 {vddd}
Vagg agg_in 0 PULSE(0 {vddd} 60u 100p 100p 4.9n 10n)
Xagg vddm_pkg vss_d agg_in rb_aggressor
* Step control: gear; the KLU solver; chgtol 1e-12 C (the floor of the truncation-error tolerance, on
* capacitor charge and on inductor flux) in place of 1e-14, so that the bonds' 1 nH do not hold the step
* near 10 ps at every edge. reltol 1e-3 (ngspice's default) here, not the other benches' 1e-4, so that the
* sign-off fits CI's two cores (design review E5): the 2 us of 100 MHz edges are this bench's whole cost.
* At tt: 293 CPU s against about 600 at 1e-4; mean against nominal 0.124 % against 0.120 % (limit 5),
* share of the sinks' mean 0.0069 % against 0.0012 % (limit 3), both moved by under a hundredth of their
* margins; the reported peak-to-peak reads 2.9 % against 2.2 %, so it is an upper bound here, and the
* datasheet takes it from runs at 1e-4 (docs/ci-cost.md).
* With the fourth start-up block and the on-die decoupling the start-up before the aggressor is fragile
* in this deck (docs/failures.md): 'timestep too small' at the VDD bond at ss_cold with reltol 1e-4 and a
* 1 us largest step (10.46 us), with reltol 1e-3 and 200 ns (12.5 us), and at tt with chgtol 1e-13 (8.67
* us); these options are the ones that ran tt through and ss_cold past 16 us.
.options method=gear reltol=1e-3 chgtol=1e-12 klu
.control
set num_threads=1
save i(visnk50_0) i(visnk50_1) i(visnk50_2) i(visnk50_3) i(visnk100) i(visrc50) i(visrc20_0) i(visrc20_1)
tran 50p 62u 0 1u
echo "tagg 60e-6" > meas.txt
foreach o isnk50_0 isnk50_1 isnk50_2 isnk50_3 isnk100 isrc50 isrc20_0 isrc20_1
  unlet m1 m2
  meas tran m1 avg i(v$o) from=61u to=62u > /dev/null
  meas tran m2 pp i(v$o) from=61u to=62u > /dev/null
  echo "mean.$o $&m1" >> meas.txt
  echo "pp.$o $&m2" >> meas.txt
end
.endc
.end
