rudbias compliance: each sink's change from its 2.0 V value over outputs from 1.5 to 3.0 V
* Whole circuit in transistors on its package, test mode off; the sources feed their bias-diode loads.
* The far end of each sink's output wire is forced by a bench source: it ramps with VDD to 2.0 V, holds it for
* 60 us, then 1.5, 1.75, 2.5 and 3.0 V for 10 us each. Each sink's pin current is averaged over the last
* 2 us of each plateau.
* Written to meas.txt: i.<sink>.<volts> in A. benches/post/figures.py compliance prints pct_<sink>, the
* largest change against the 2.0 V value in %, and worst_pct. The run also leaves its waveforms in
* compliance_curve.txt (ngspice wrdata, one time column, a header of vector names): the forced voltage
* and each sink's pin current, for docs/plots/curves.py.
.include benches/lib/harness.sp
.include ip/rudbias.sp
.include benches/lib/testbed_base.inc
.include benches/lib/guide.inc
.include benches/lib/loads_sources.inc
.include benches/lib/idle_inputs.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
* tvdd: the end of the VDD ramp, after which benches/lib/idle_inputs.inc ramps VDDD, then the ATEST force
.param tvdd=1u
Vdd vdd_pkg 0 PWL(0 0 1u {vdd})
Vout vforce 0 PWL(0 0 1u 2.0 60u 2.0 60.2u 1.5 70u 1.5 70.2u 1.75 80u 1.75 80.2u 2.5 90u 2.5 90.2u 3.0 100u 3.0)
Vf0 ld_isnk50_0 vforce 0
Vf1 ld_isnk50_1 vforce 0
Vf2 ld_isnk50_2 vforce 0
Vf3 ld_isnk50_3 vforce 0
Vf4 ld_isnk100 vforce 0
* No KLU here, unlike the other transient-only benches: with it this deck ran over 11 minutes at ss_cold
* and ff_hot, against about 2 minutes with the default solver (docs/failures.md).
.options method=gear reltol=1e-4
.control
set num_threads=1
save i(visnk50_0) i(visnk50_1) i(visnk50_2) i(visnk50_3) i(visnk100) v(vforce)
tran 20n 100u 0 200n
set wr_singlescale
set wr_vecnames
wrdata compliance_curve.txt v(vforce) i(visnk50_0) i(visnk50_1) i(visnk50_2) i(visnk50_3) i(visnk100)
echo "vref 2.0" > meas.txt
foreach o isnk50_0 isnk50_1 isnk50_2 isnk50_3 isnk100
  unlet m0 m1 m2 m3 m4
  meas tran m0 avg i(v$o) from=58u to=60u > /dev/null
  meas tran m1 avg i(v$o) from=68u to=70u > /dev/null
  meas tran m2 avg i(v$o) from=78u to=80u > /dev/null
  meas tran m3 avg i(v$o) from=88u to=90u > /dev/null
  meas tran m4 avg i(v$o) from=98u to=100u > /dev/null
  echo "i.{$o}.2.0 $&m0" >> meas.txt
  echo "i.{$o}.1.5 $&m1" >> meas.txt
  echo "i.{$o}.1.75 $&m2" >> meas.txt
  echo "i.{$o}.2.5 $&m3" >> meas.txt
  echo "i.{$o}.3.0 $&m4" >> meas.txt
end
.endc
.end
