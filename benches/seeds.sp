rudbias seeds: the working state for each mode of the operating-point decks (make seeds)
* Run with --at mode=0..8 at tt, nominal: the operating point with test mode off from the hand seeds,
* then TEST_EN and SEL step to the mode at 0.5 us (mode 8: test mode off) and the circuit settles for
* 5.5 us. state.ic: every node at the end, v(seed_mode) naming the mode; benches/seeds.py types them
* into benches/lib/seeds.inc.
.include benches/lib/harness.sp
.include ip/rudbias.sp
.include benches/lib/testbed_base.inc
.include benches/lib/loads_sinks.inc
.include benches/lib/loads_sources.inc
.include benches/lib/seeds_hand.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
Vmode seed_mode 0 {mode}
Vdd vdd_pkg 0 {vdd}
Vddd vddd_pkg 0 {vddd}
Vtst atest_src 0 1.5
Vten ten_src 0 PWL(0 0 0.5u 0 0.6u {mode < 8 ? vddd : 0})
Vs0 sel0_src 0 PWL(0 0 0.5u 0 0.6u {mode == 1 || mode == 3 || mode == 5 || mode == 7 ? vddd : 0})
Vs1 sel1_src 0 PWL(0 0 0.5u 0 0.6u {mode == 2 || mode == 3 || mode == 6 || mode == 7 ? vddd : 0})
Vs2 sel2_src 0 PWL(0 0 0.5u 0 0.6u {mode >= 4 && mode <= 7 ? vddd : 0})
.options method=gear reltol=1e-4 chgtol=1e-13
.control
set num_threads=1
save i(vatest)
tran 20n 6u 0 200n
wrnodev state.ic
let ia = i(vatest)[length(i(vatest)) - 1]
print ia
.endc
.end
