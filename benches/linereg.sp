rudbias linereg: DC line regulation of each output current, package supply 3.0 to 3.6 V
* Whole circuit in transistors on its package, outputs into their bias-diode loads, test mode off.
* The supply ramps from 0 V to 3.0 V in 1 us (the IP starts itself), then steps to 3.3 V and 3.6 V;
* each output's pin current (0 V sources in the test bed) is averaged over the last 5 us of each
* 30 us plateau, well after the gate-line filters settle. This bench sweeps the specified supply range
* at each corner's process and temperature, so it does not use {vdd}.
* Written to meas.txt: lo.<out>, mid.<out>, hi.<out> in A; vlo, vhi in V. benches/post/figures.py linereg
* prints pct_per_v.<out> = (hi - lo) / mid / (vhi - vlo) x 100 and worst_pct_per_v.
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
Vdd vdd_pkg 0 PWL(0 0 1u 3.0 60u 3.0 60.5u 3.3 90u 3.3 90.5u 3.6 120u 3.6)
* KLU: the sparse solver that ngspice offers for large matrices (the extracted core and array); on the
* atest deck at tt it read every figure to the digits printed with 17 % less CPU (docs/ci-cost.md).
* Transient only: KLU stops the two-pass benches' .op from the transient's end state, and .noise.
.options method=gear reltol=1e-4 klu
.control
set num_threads=1
save i(visnk50_0) i(visnk50_1) i(visnk50_2) i(visnk50_3) i(visnk100) i(visrc50) i(visrc20_0) i(visrc20_1)
tran 20n 120u 0 200n
echo "vlo 3.0" > meas.txt
echo "vhi 3.6" >> meas.txt
foreach o isnk50_0 isnk50_1 isnk50_2 isnk50_3 isnk100 isrc50 isrc20_0 isrc20_1
  unlet m1 m2 m3
  meas tran m1 avg i(v$o) from=55u to=60u > /dev/null
  meas tran m2 avg i(v$o) from=85u to=90u > /dev/null
  meas tran m3 avg i(v$o) from=115u to=120u > /dev/null
  echo "lo.$o $&m1" >> meas.txt
  echo "mid.$o $&m2" >> meas.txt
  echo "hi.$o $&m3" >> meas.txt
end
.endc
.end
