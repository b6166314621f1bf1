rudbias atest_powerup: the tester forces ATEST during the supply ramp; outputs 20 us after 3.0 V, pad current
* Design review D4: a tester that forces 1.5 V on ATEST before VDD is up. Whole circuit in transistors on
* its package, outputs into their bias-diode loads, test mode off (TEST_EN and SEL low), no aggressor.
* VDD ramps from 0 V to {vdd} in 1 us; the tester's force on ATEST rises from 0 V to 1.5 V over the first
* 0.3 us (through 50 ohm and 20 pF of cable), so it is at 1.5 V while VDD is still near 1 V and the mux's
* level shifters are not yet defined; VDDD follows VDD (1 to 2 us). The supply crosses 3.0 V at
* 3.0 / vdd us (tcross). The run ends 151 us after t = 0. Written to meas.txt:
*   tcross                  in s
*   at20.<out>, final.<out> each output's pin current at tcross + 20 us, and averaged over the last 10 us
*   atest.peak, atest.at20  the largest current into the ATEST pin (either sign) over the run, and the
*                           current into it at tcross + 20 us, in A
* benches/post/figures.py atest_powerup prints error_pct_<out>, worst_error_pct, atest_peak_ua and
* atest_at20_ua.
.include benches/lib/harness.sp
.include ip/rudbias.sp
.include benches/lib/testbed_base.inc
.include benches/lib/guide.inc
.include benches/lib/loads_sinks.inc
.include benches/lib/loads_sources.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
Vdd vdd_pkg 0 PWL(0 0 1u {vdd})
Vvdd vdd_val 0 {vdd}
Vddd vddd_pkg 0 PWL(0 0 1u 0 2u {vddd})
Vtst atest_src 0 PWL(0 0 0.3u 1.5)
Vten ten_src 0 0
Vs0 sel0_src 0 0
Vs1 sel1_src 0 0
Vs2 sel2_src 0 0
* gear and reltol 1e-4 as in every whole-circuit bench; chgtol 1e-13 C as in the start-up bench.
.options method=gear reltol=1e-4 chgtol=1e-13
.control
set num_threads=1
save i(visnk50_0) i(visnk50_1) i(visnk50_2) i(visnk50_3) i(visnk100) i(visrc50) i(visrc20_0) i(visrc20_1) i(vatest) v(vdd_val)
op
let vset = v(vdd_val)
let tcross = 1u * 3.0 / vset
let t20 = tcross + 20u
set t20s = "$&t20"
set tcrosss = "$&tcross"
tran 7.55n 151u 0 1u
echo "tcross $tcrosss" > meas.txt
foreach o isnk50_0 isnk50_1 isnk50_2 isnk50_3 isnk100 isrc50 isrc20_0 isrc20_1
  unlet m1 m2
  meas tran m1 find i(v$o) at=$t20s > /dev/null
  meas tran m2 avg i(v$o) from=141u to=151u > /dev/null
  echo "at20.$o $&m1" >> meas.txt
  echo "final.$o $&m2" >> meas.txt
end
unlet ma mb mc
meas tran ma max i(vatest) from=0 to=151u > /dev/null
meas tran mb min i(vatest) from=0 to=151u > /dev/null
meas tran mc find i(vatest) at=$t20s > /dev/null
let mpk = ma
if abs(mb) > abs(ma)
  let mpk = mb
end
echo "atest.peak $&mpk" >> meas.txt
echo "atest.at20 $&mc" >> meas.txt
.endc
.end
