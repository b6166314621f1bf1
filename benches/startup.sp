rudbias startup: each output 20 us after the supply reaches 3.0 V, against its final value
* Whole circuit in transistors on its package, outputs into their bias-diode loads, test mode off, no
* aggressor. The package supply ramps linearly from 0 V to {vdd} in {ramp}: the row startup's 1 us
* and 100 us, the project's row startup_slow_ramp's 10 ms; 10 us and 1 ms outside CI. It crosses 3.0 V
* at ramp x 3.0 / vdd. Each output's pin current at that time plus 20 us, and its final value averaged
* over the last 10 us of a run that ends 150 us after the ramp, are written to meas.txt: at20.<out>,
* final.<out> in A.
* benches/post/figures.py startup prints error_pct_<out> and worst_error_pct.
.include benches/lib/harness.sp
.include ip/rudbias.sp
.include benches/lib/testbed.inc
.include benches/lib/loads_sinks.inc
.include benches/lib/loads_sources.inc
.include benches/lib/idle_inputs.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
Vdd vdd_pkg 0 PWL(0 0 {ramp} {vdd})
Vramp ramp_val 0 {ramp}
Vvdd vdd_val 0 {vdd}
* gear and reltol 1e-4 as in every whole-circuit bench; chgtol 1e-13 C (in place of 1e-14): with the
* default the 100 us ramp stopped at tt at 15.8 us (VDD near 0.5 V) with 'timestep too small'.
.options method=gear reltol=1e-4 chgtol=1e-13
.control
set num_threads=1
save i(visnk50_0) i(visnk50_1) i(visnk50_2) i(visnk50_3) i(visnk100) i(visrc50) i(visrc20_0) i(visrc20_1) v(ramp_val) v(vdd_val)
op
let tramp = v(ramp_val)
let vset = v(vdd_val)
let tcross = tramp * 3.0 / vset
let t20 = tcross + 20u
let tend = tramp + 150u
let tfin = tend - 10u
let tstep = tend / 20000
* largest step: 1 us, or a 2000th of a slow ramp (the supply moves 1.7 mV a step on the 10 ms ramp)
let tmaxv = tramp / 2000
if tmaxv < 1u
  let tmaxv = 1u
end
* keep the times as strings: the op plot's vectors are out of reach once tran makes its own plot
set t20s = "$&t20"
set tends = "$&tend"
set tfins = "$&tfin"
set tcrosss = "$&tcross"
set tmaxs = "$&tmaxv"
tran $&tstep $&tend 0 $tmaxs
echo "tcross $tcrosss" > meas.txt
foreach o isnk50_0 isnk50_1 isnk50_2 isnk50_3 isnk100 isrc50 isrc20_0 isrc20_1
  unlet m1 m2
  meas tran m1 find i(v$o) at=$t20s > /dev/null
  meas tran m2 avg i(v$o) from=$tfins to=$tends > /dev/null
  echo "at20.$o $&m1" >> meas.txt
  echo "final.$o $&m2" >> meas.txt
end
.endc
.end
