rudbias noise: output current noise of each 50 uA sink at 1 MHz, estimated from .noise
* Test mode off, the aggressor still: small-signal noise about the operating point (ngspice has no
* periodic noise), an estimate. Operating point started in the working state by nodesets
* (benches/lib/seeds.inc, mode 8); a transient-op fallback is refused from run.log by
* benches/post/figures.py. Each sink's pin current into a noiseless 1 ohm CCVS: V/rtHz = A/rtHz.
* meas.txt: dc.<out> in A, noise.<sink> in A/rtHz.
.include benches/lib/harness.sp
.include ip/rudbias.sp
.include benches/lib/testbed_base.inc
.include benches/lib/loads_sinks.inc
.include benches/lib/loads_sources.inc
.include benches/lib/idle_inputs.inc
.include benches/lib/seeds.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param tvdd=1u mode=8
Vdd vdd_pkg 0 DC {vdd} AC 1
Hn0 hn_isnk50_0 0 visnk50_0 1
Hn1 hn_isnk50_1 0 visnk50_1 1
Hn2 hn_isnk50_2 0 visnk50_2 1
Hn3 hn_isnk50_3 0 visnk50_3 1
* default sparse solver: KLU breaks .noise
.options method=gear reltol=1e-4
.control
set num_threads=1
op
echo "f 1e6" > meas.txt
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
