rudbias noise: output current noise of each 50 uA sink at 1 MHz, estimated from .noise
* Whole circuit in transistors on its package, outputs into their bias-diode loads, test mode off.
* ngspice has no periodic noise analysis and the aggressor's clock is not running here: this is the
* small-signal noise about the operating point, an estimate. Run by benches/twopass.py in two passes: a
* 45 us transient from a 1 us supply ramp, in which the IP starts itself, then the operating point of
* .noise solved from the transient's end state; it must carry the transient's output currents (within
* 1 %), or benches/post/figures.py noise refuses the run. Each sink's pin current is turned into
* a voltage by a bench CCVS of 1 ohm (noiseless), so its output noise in V/rtHz is the current noise in
* A/rtHz. Written to meas.txt: tran.<out>, dc.<out>, noise.<sink> in A/rtHz.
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
Hn0 hn_isnk50_0 0 visnk50_0 1
Hn1 hn_isnk50_1 0 visnk50_1 1
Hn2 hn_isnk50_2 0 visnk50_2 1
Hn3 hn_isnk50_3 0 visnk50_3 1
* gear and reltol 1e-4 as in every whole-circuit bench; the default sparse solver (KLU breaks .noise)
.options method=gear reltol=1e-4
* The transient ends at 45 us (it ran to 60 us; design review E5): the figures come from the operating
* point that pass 2 solves, and the transient only has to leave the IP started, within the 1 % that the
* state check asks; at 40 us the filters have had 23 us, 5 of their time constants at ss_cold (4 us),
* after settle opens at the start-up block's latest allowed 16 us after 3.0 V.
.control
set num_threads=1
save i(visnk50_0) i(visnk50_1) i(visnk50_2) i(visnk50_3) i(visnk100) i(visrc50) i(visrc20_0) i(visrc20_1)
tran 20n 45u 0 200n
echo "f 1e6" > meas.txt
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
foreach o isnk50_0 isnk50_1 isnk50_2 isnk50_3
  noise v(hn_$o) vdd lin 1 1meg 1meg
  let mn = onoise_spectrum
  echo "noise.$o $&mn" >> meas.txt
end
.endc
.end
