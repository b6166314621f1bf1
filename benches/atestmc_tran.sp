rudbias atestmc: ATEST x 10 against the selected branch for every SEL code, over mismatch samples
* Transient form of benches/atestmc.sp, outside CI (make forms): start-up, then SEL counts up.
* The review's case on the ATEST budget: the one-tenth replicas are 1 to 5 unit devices against 10 to 50,
* so mismatch, not geometry, sets their error. Run for each fixed-seed mismatch sample at typical. Whole
* circuit in transistors on its package, outputs into their bias-diode loads; the tester forces ATEST to
* 1.5 V through 50 ohm and 20 pF of cable. TEST_EN is high from the start (TEST_EN and SEL from 1.2 V
* sources with 1 ns edges through 1 kohm); SEL = 0 until 45 us, then SEL counts up every 5 us to 7. For
* each code, the ATEST current and the selected output's pin current over the last 1 us of the code are
* written to meas.txt as atest.<code> and out.<code>.<out> in A. benches/post/figures.py atestmc prints
* error_pct_sel<code> and worst_error_pct (test-entry disturbance is the atest bench's).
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
Vten ten_src 0 PWL(0 0 1u 0 2u {vddd})
Vs0 sel0_src 0 PULSE(0 {vddd} 45u 1n 1n 5u 10u 4)
Vs1 sel1_src 0 PULSE(0 {vddd} 50u 1n 1n 10u 20u 2)
Vs2 sel2_src 0 PULSE(0 {vddd} 60u 1n 1n 20u 40u 1)
* gear and reltol 1e-4 as in every whole-circuit bench; chgtol 1e-13 C (in place of 1e-14) so that the
* bonds' 1 nH do not hold the step near 10 ps at every switching edge (see the ripple bench): a mismatch
* sample ran in 41 s against 155 s. chgtol 1e-12 was faster still but stopped 7 of 30 mismatch samples
* at a SEL edge with 'timestep too small'; with KLU as well it stopped the supply ramp at ss_cold.
* With the decoder typed from the flow's netlist, sample 18 stopped at 1.66 us ('timestep too small' at
* the VDD bond) with a 200 ns largest step, as channel 0's level shifter flips while VDDD and TEST_EN
* ramp (1 to 2 us); a 50 ns largest step over the whole run carried it through, at 1,600 steps a sample
* (docs/failures.md). In its place (design review E5) a second step guide like benches/lib/guide.inc,
* corners every 20 ns from 1.2 to 2.2 us, holds the steps to 20 ns over that ramp alone, and the largest
* step is 200 ns again, as in the atest bench.
Vguide2 guide2 0 PWL(0 0
+ 1200n 0 1220n 1m 1240n 0 1260n 1m 1280n 0 1300n 1m 1320n 0 1340n 1m
+ 1360n 0 1380n 1m 1400n 0 1420n 1m 1440n 0 1460n 1m 1480n 0 1500n 1m
+ 1520n 0 1540n 1m 1560n 0 1580n 1m 1600n 0 1620n 1m 1640n 0 1660n 1m
+ 1680n 0 1700n 1m 1720n 0 1740n 1m 1760n 0 1780n 1m 1800n 0 1820n 1m
+ 1840n 0 1860n 1m 1880n 0 1900n 1m 1920n 0 1940n 1m 1960n 0 1980n 1m
+ 2000n 0 2020n 1m 2040n 0 2060n 1m 2080n 0 2100n 1m 2120n 0 2140n 1m
+ 2160n 0 2180n 1m 2200n 0)
Rguide2 guide2 0 1meg
* A third guide, corners every 50 ns from 11.5 to 15 us: the start-up block's release at tt (settle's
* slow fall, about 10.4 to 11.2 us after the ramp over the samples with h2's 0.43 pF hold; some 2.3 us
* later with its 1.0 pF (review F6; startup bench, tt, 1 us ramp)), where channel 0's level-shifter
* latch, selected since TEST_EN rose, regenerates as the mux's hold lets go. Approached in 200 ns steps
* that flip stopped sample 27 with 'timestep too small' at the VDD bond (scratch run of the slew-limited
* release; sample 14 too, with a slew-limited mux switch since dropped); with at most 50 ns over the
* window all twelve stopped decks ran through. About 340 more time points a sample (3,151 against 2,811
* on average: the two-core CI runs of 0ec0651 and 7cae39a; docs/failures.md, "The release stopped the
* transients").
Vguide3 guide3 0 PWL(0 0
+ 11500n 0 11550n 1m 11600n 0 11650n 1m 11700n 0 11750n 1m 11800n 0 11850n 1m
+ 11900n 0 11950n 1m 12000n 0 12050n 1m 12100n 0 12150n 1m 12200n 0 12250n 1m
+ 12300n 0 12350n 1m 12400n 0 12450n 1m 12500n 0 12550n 1m 12600n 0 12650n 1m
+ 12700n 0 12750n 1m 12800n 0 12850n 1m 12900n 0 12950n 1m 13000n 0 13050n 1m
+ 13100n 0 13150n 1m 13200n 0 13250n 1m 13300n 0 13350n 1m 13400n 0 13450n 1m
+ 13500n 0 13550n 1m 13600n 0 13650n 1m 13700n 0 13750n 1m 13800n 0 13850n 1m
+ 13900n 0 13950n 1m 14000n 0 14050n 1m 14100n 0 14150n 1m 14200n 0 14250n 1m
+ 14300n 0 14350n 1m 14400n 0 14450n 1m 14500n 0 14550n 1m 14600n 0 14650n 1m
+ 14700n 0 14750n 1m 14800n 0 14850n 1m 14900n 0 14950n 1m 15000n 0)
Rguide3 guide3 0 1meg
* No KLU here, unlike the atest bench: with it mismatch samples 9 and 18 stopped with 'timestep too small'
* at the VDD bond at 11.0 to 11.2 us, at the start-up block's release (two-core CI run of 3565efa); the
* same two decks on the default solver run through (docs/failures.md). It costs about a fifth more CPU.
.options method=gear reltol=1e-4 chgtol=1e-13
.control
set num_threads=1
save i(visnk50_0) i(visnk50_1) i(visnk50_2) i(visnk50_3) i(visnk100) i(visrc50) i(visrc20_0) i(visrc20_1) i(vatest)
tran 20n 80u 0 200n
echo "ratio 10" > meas.txt
foreach c 0 1 2 3 4 5 6 7
  let t1 = 44u + $c * 5u
  let t2 = 45u + $c * 5u
  unlet ma
  meas tran ma avg i(vatest) from=$&t1 to=$&t2 > /dev/null
  echo "atest.$c $&ma" >> meas.txt
end
set outs = ( isnk50_0 isnk50_1 isnk50_2 isnk50_3 isnk100 isrc50 isrc20_0 isrc20_1 )
let c = 0
foreach o $outs
  let t1 = 44u + c * 5u
  let t2 = 45u + c * 5u
  unlet mo
  meas tran mo avg i(v$o) from=$&t1 to=$&t2 > /dev/null
  echo "out.{$&c}.$o $&mo" >> meas.txt
  let c = c + 1
end
.endc
.end
