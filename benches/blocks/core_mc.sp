* Block bench of rudbias_core for the production tester's guard band (datasheet, production test): the
* reference's own spread over mismatch at 27 C, which moves every output and its replica together.
* Plain ngspice on the schematic core at the corner of corner.inc in the run folder, which
* `make core-spread` writes with the kit's mismatch sections (mos_*_mismatch, res_*_mismatch) for tt and
* for each MOS x passives pair. Stand-ins as in benches/blocks/core.sp; no kick: the nodesets of the
* started state lead each operating point there, and a sample under 5 uA (the zero state) fails.
* 30 samples, seeds 1 to 30 (setseed, then mc_source draws the kit's mismatch parameters again). Prints
* the nb copy's mean over the samples in uA and its sigma in % of the mean (population form), taken from
* each sample's deviation against sample 1 so that the sums keep their digits.
.include corner.inc
.include ../../ip/rudbias_core.sp
.options method=gear reltol=1e-4
Vdd VDD 0 dc {vdd}
Vnb nb nbm 0
Xmn nbm nbm 0 0 sg13_hv_nmos w=12u l=10u
Vse sense sensem 0
Xms sensem sensem 0 0 sg13_hv_nmos w=1.2u l=10u
Xc VDD 0 nb kick sense rudbias_core
.nodeset v(kick)=2.0 v(xc.ng)=0.9 v(xc.ncb)=1.2 v(xc.pcb)=1.7
.control
set num_threads=1
set ok = 1
let n = 30
let s = 1
let sd = 0
let sd2 = 0
while s <= n
  setseed $&s
  mc_source
  op
  let x = i(Vnb)
  if x < 5e-6
    echo "ERROR: sample $&s: the core is off"
    set ok = 0
  end
  if s = 1
    set ref = $&x
  end
  let d = 100*(x/$ref - 1)
  let sd = sd + d
  let sd2 = sd2 + d*d
  let s = s + 1
end
let md = sd/n
let sigma = sqrt(sd2/n - md*md)
let meanua = $ref*(1 + md/100)*1e6
let sigpct = sigma/(1 + md/100)
echo "samples = $&n"
echo "mean_ua = $&meanua"
echo "sigma_pct = $&sigpct"
echo "bench_ok = $ok"
.endc
.end
