rudbias model: the whole circuit's supply rejection at 1 MHz and against frequency, from .ac
* The deck of bench psrr (benches/psrr.sp), run again by bench `model` (benches/model_bench.py) at its own
* corner, with one more .ac: 1 kHz to 100 MHz, 10 a decade, each output's current written to
* psrr_curve.txt (wrdata: frequency, real, imaginary per output, in the order of the foreach below),
* which the model's plot draws beside its own curve.
* Test mode off; the operating point started in the working state by nodesets (benches/lib/seeds.inc,
* mode 8); a transient-op fallback is refused from run.log by benches/post/figures.py.
* meas.txt: dc.<out> in A, ac.<out> in A per V of supply, vdd in V.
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
Vvdd vdd_val 0 {vdd}
.options method=gear reltol=1e-4
.control
set num_threads=1
op
let vset = v(vdd_val)
echo "vdd $&vset" > meas.txt
foreach o isnk50_0 isnk50_1 isnk50_2 isnk50_3 isnk100 isrc50 isrc20_0 isrc20_1
  let md = i(v$o)
  echo "dc.$o $&md" >> meas.txt
end
ac lin 1 1meg 1meg
foreach o isnk50_0 isnk50_1 isnk50_2 isnk50_3 isnk100 isrc50 isrc20_0 isrc20_1
  let ma = mag(i(v$o))
  echo "ac.$o $&ma" >> meas.txt
end
ac dec 10 1k 100meg
wrdata psrr_curve.txt i(visnk50_0) i(visnk50_1) i(visnk50_2) i(visnk50_3) i(visnk100) i(visrc50) i(visrc20_0) i(visrc20_1)
.endc
.end
