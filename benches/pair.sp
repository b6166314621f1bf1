rudbias pair: error of the 100 uA sink against twice the 50 uA source (the Gilbert bleed pair)
* Whole circuit in transistors on its package, outputs into their bias-diode loads, test mode off.
* Run once for each fixed-seed mismatch sample; the pins' currents are averaged over 55 to 60 us after a
* 1 us supply ramp. Written to meas.txt: isnk100, isrc50 in A. benches/post/figures.py pair prints the
* signed ratio_error_pct = (ISNK100 / (2 ISRC50) - 1) x 100 of this sample.
.include benches/lib/harness.sp
.include ip/rudbias.sp
.include benches/lib/testbed.inc
.include benches/lib/loads_sinks.inc
.include benches/lib/loads_sources.inc
.include benches/lib/idle_inputs.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
* tvdd: the end of the VDD ramp, after which benches/lib/idle_inputs.inc ramps VDDD, then the ATEST force
.param tvdd=1u
Vdd vdd_pkg 0 PWL(0 0 1u {vdd})
.options method=gear reltol=1e-4
.control
set num_threads=1
save i(visnk100) i(visrc50)
tran 20n 60u 0 200n
unlet m1 m2
meas tran m1 avg i(visnk100) from=55u to=60u > /dev/null
meas tran m2 avg i(visrc50) from=55u to=60u > /dev/null
echo "isnk100 $&m1" > meas.txt
echo "isrc50 $&m2" >> meas.txt
.endc
.end
