rudbias atest: ATEST x 10 against the selected branch for every SEL code, and test-entry disturbance
* Whole circuit in transistors on its package, outputs into their bias-diode loads; the tester forces
* ATEST to 1.5 V through 50 ohm and 20 pF of cable. TEST_EN and SEL come from 1.2 V sources with 1 ns
* edges through 1 kohm. Test mode is off until 60 us (1 us supply ramp), then TEST_EN rises with
* SEL = 0, and SEL counts up every 5 us to 7; the run ends with code 7, at 100 us.
* Each output's pin current before test mode (55 to 60 us), and for each code the ATEST current and
* every output's pin current over the last 1 us of that code's 5 us, are written to meas.txt:
* pre.<out>, atest.<code>, out.<code>.<out> in A.
* benches/post/figures.py atest prints error_pct_sel<code>, worst_error_pct and worst_disturb_pct.
* Cut for CI's time (design review E5): each code held 10 us and the run went on to 150 us to read the
* outputs after test mode (exit.<out>), which no figure read; 5 us a code is the atestmc bench's dwell.
* Each code is read in its last 1 us as before; the figures at 5 us a code against those at 10 us a code
* (commit d2cc07e) stand in the CI cost document, section 'Figures moved'.
.include benches/lib/harness.sp
.include ip/rudbias.sp
.include benches/lib/testbed_base.inc
.include benches/lib/guide.inc
.include benches/lib/loads_sinks.inc
.include benches/lib/loads_sources.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
* Power-up order of a test program (design review D4): VDD first (up at 1 us), then VDDD (1 to 2 us),
* then the ATEST force at 1.5 V (2 to 3 us).
Vdd vdd_pkg 0 PWL(0 0 1u {vdd})
Vddd vddd_pkg 0 PWL(0 0 1u 0 2u {vddd})
Vtst atest_src 0 PWL(0 0 2u 0 3u 1.5)
Vten ten_src 0 PWL(0 0 60u 0 60.001u {vddd})
Vs0 sel0_src 0 PULSE(0 {vddd} 65u 1n 1n 5u 10u 4)
Vs1 sel1_src 0 PULSE(0 {vddd} 70u 1n 1n 10u 20u 2)
Vs2 sel2_src 0 PULSE(0 {vddd} 80u 1n 1n 20u 40u 1)
* gear and reltol 1e-4 as in every whole-circuit bench; chgtol 1e-13 C (in place of 1e-14) so that the
* bonds' 1 nH do not hold the step near 10 ps at every switching edge (see the ripple bench). At tt the
* figures equal those with the default to the digits printed; at ss_cold the default took over 11 minutes.
* chgtol 1e-12 was faster still but stopped 7 of 30 mismatch samples of the atestmc deck at a SEL edge
* with 'timestep too small'; with KLU as well it stopped the supply ramp at ss_cold.
* KLU: the sparse solver that ngspice offers for large matrices (the extracted core and array); on the
* atest deck at tt it read every figure to the digits printed with 17 % less CPU (docs/ci-cost.md).
* Transient only: KLU stops the two-pass benches' .op from the transient's end state, and .noise.
.options method=gear reltol=1e-4 chgtol=1e-13 klu
.control
set num_threads=1
save i(visnk50_0) i(visnk50_1) i(visnk50_2) i(visnk50_3) i(visnk100) i(visrc50) i(visrc20_0) i(visrc20_1) i(vatest)
tran 20n 100u 0 200n
echo "ratio 10" > meas.txt
foreach o isnk50_0 isnk50_1 isnk50_2 isnk50_3 isnk100 isrc50 isrc20_0 isrc20_1
  unlet mp
  meas tran mp avg i(v$o) from=55u to=60u > /dev/null
  echo "pre.$o $&mp" >> meas.txt
end
foreach c 0 1 2 3 4 5 6 7
  let t1 = 64u + $c * 5u
  let t2 = 65u + $c * 5u
  unlet ma
  meas tran ma avg i(vatest) from=$&t1 to=$&t2 > /dev/null
  echo "atest.$c $&ma" >> meas.txt
  foreach o isnk50_0 isnk50_1 isnk50_2 isnk50_3 isnk100 isrc50 isrc20_0 isrc20_1
    unlet mo
    meas tran mo avg i(v$o) from=$&t1 to=$&t2 > /dev/null
    echo "out.{$c}.$o $&mo" >> meas.txt
  end
end
.endc
.end
