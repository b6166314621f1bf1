rudbias iq: quiescent supply current with test mode off, output currents excluded, from a transient
* Whole circuit in transistors on its package, outputs into their bias-diode loads, test mode off,
* replicas on their dump rails. The IP's own VDD and VDDD pin currents (i(vidd), i(viddd)) and the
* three sourced output currents are averaged over 40 to 45 us after a 1 us supply ramp. The sinks' loads
* are fed beside vidd, so only the sourced currents are taken off. Written to meas.txt: idd, iddd,
* out.<source> in A. benches/post/figures.py iq prints iq_ua.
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
* The run ends at 45 us (it ran to 60 us; design review E5): the row is at typical only, where the
* filters' time constant is 2.5 us, and 40 us leaves 9 of them after settle opens at the start-up
* block's latest allowed 16 us after 3.0 V.
.control
set num_threads=1
save i(vidd) i(viddd) i(visrc50) i(visrc20_0) i(visrc20_1)
tran 20n 45u 0 200n
unlet m1 m2
meas tran m1 avg i(vidd) from=40u to=45u > /dev/null
meas tran m2 avg i(viddd) from=40u to=45u > /dev/null
echo "idd $&m1" > meas.txt
echo "iddd $&m2" >> meas.txt
foreach o isrc50 isrc20_0 isrc20_1
  unlet m3
  meas tran m3 avg i(v$o) from=40u to=45u > /dev/null
  echo "out.$o $&m3" >> meas.txt
end
.endc
.end
