rudbias pair: error of the 100 uA sink against twice the 50 uA source (the Gilbert bleed pair)
* Transient form of benches/pair.sp, outside CI (make forms).
* Whole circuit in transistors on its package, outputs into their bias-diode loads, test mode off.
* Run once for each fixed-seed mismatch sample; the pins' currents are averaged over 40 to 45 us after a
* 1 us supply ramp. Written to meas.txt: isnk100, isrc50 in A. benches/post/figures.py pair prints the
* signed ratio_error_pct = (ISNK100 / (2 ISRC50) - 1) x 100 of this sample.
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
* KLU: the sparse solver that ngspice offers for large matrices (the extracted core and array); on the
* atest deck at tt it read every figure to the digits printed with 17 % less CPU (docs/ci-cost.md).
* Transient only: KLU stops the two-pass benches' .op from the transient's end state, and .noise.
.options method=gear reltol=1e-4 klu
* The run ends at 45 us (it ran to 60 us; design review E5): the pair is read at typical only, where the
* filters' time constant is 2.5 us, and 40 us leaves 9 of them after settle opens at the start-up
* block's latest allowed 16 us after 3.0 V.
.control
set num_threads=1
save i(visnk100) i(visrc50)
tran 20n 45u 0 200n
unlet m1 m2
meas tran m1 avg i(visnk100) from=40u to=45u > /dev/null
meas tran m2 avg i(visrc50) from=40u to=45u > /dev/null
echo "isnk100 $&m1" > meas.txt
echo "isrc50 $&m2" >> meas.txt
.endc
.end
