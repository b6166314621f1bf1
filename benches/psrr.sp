rudbias psrr: supply rejection of each output current at 1 MHz, from .ac
* Whole circuit in transistors on its package, outputs into their bias-diode loads, test mode off.
* Rejection = 20 log10(|i_ac| / I_dc x VDD / |v_ac|), with the ac source on the package side of the VDD
* bond, for each output separately. Run by benches/twopass.py in two passes: a 45 us transient from a
* 1 us supply ramp, in which the IP starts itself, then the operating point for .ac solved from the
* transient's end state (as .nodeset guesses); it must carry the transient's output currents (within 1 %),
* or benches/post/figures.py psrr refuses the run.
* Written to meas.txt: tran.<out>, dc.<out> in A, ac.<out> in A per V of supply, vdd in V.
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
Vdd vdd_pkg 0 DC {vdd} PWL(0 0 1u {vdd}) AC 1
Vvdd vdd_val 0 {vdd}
.options method=gear reltol=1e-4
* The transient ends at 45 us (it ran to 60 us; design review E5): the figures come from the operating
* point that pass 2 solves, and the transient only has to leave the IP started, within the 1 % that the
* state check asks; at 40 us the filters have had 23 us, 5 of their time constants at ss_cold (4 us),
* after settle opens at the start-up block's latest allowed 16 us after 3.0 V.
.control
set num_threads=1
save i(visnk50_0) i(visnk50_1) i(visnk50_2) i(visnk50_3) i(visnk100) i(visrc50) i(visrc20_0) i(visrc20_1) v(vdd_val)
tran 20n 45u 0 200n
let vset = v(vdd_val)[0]
echo "vdd $&vset" > meas.txt
foreach o isnk50_0 isnk50_1 isnk50_2 isnk50_3 isnk100 isrc50 isrc20_0 isrc20_1
  unlet mt
  meas tran mt avg i(v$o) from=40u to=45u > /dev/null
  echo "tran.$o $&mt" >> meas.txt
end
* ==== pass 2: from the transient's end state ====
op
foreach o isnk50_0 isnk50_1 isnk50_2 isnk50_3 isnk100 isrc50 isrc20_0 isrc20_1
  let md = i(v$o)
  echo "dc.$o $&md" >> meas.txt
end
ac lin 1 1meg 1meg
foreach o isnk50_0 isnk50_1 isnk50_2 isnk50_3 isnk100 isrc50 isrc20_0 isrc20_1
  let ma = mag(i(v$o))
  echo "ac.$o $&ma" >> meas.txt
end
.endc
.end
