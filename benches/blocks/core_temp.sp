* Block bench of rudbias_core for the production tester's guard band (datasheet, production test): the
* reference's temperature coefficient about the test floor's 27 C. Plain ngspice on the schematic core at
* the corner of corner.inc in the run folder, which `make core-spread` writes for tt and for each MOS x
* passives pair (the kit's nominal sections). Stand-ins as in benches/blocks/core.sp: master_n is a
* diode-connected sg13_hv_nmos w=12u l=10u on nb, read by a 0 V meter; the start-up block's sense input a
* diode-connected w=1.2u l=10u; the kick a bench current pulse (5 uA out of kick for 2 us).
* Runs: a transient at 27 C that starts the core (its nb copy over 25 to 30 us), then operating points at
* 27, 24 and 30 C from the started state's nodesets; the one at 27 C must agree with the transient within
* 0.5 % and each must carry over 5 uA (no zero state). Prints the nb copy (10 uA at tt, one fifth of a
* 50 uA output, which the mirrors only scale) at each temperature and the coefficient
* tc_pct_per_c = 100 (I(30 C) - I(24 C)) / (6 C x I(27 C)).
.include corner.inc
.include ../../ip/rudbias_core.sp
.options method=gear reltol=1e-4
Vdd VDD 0 dc {vdd}
Vnb nb nbm 0
Xmn nbm nbm 0 0 sg13_hv_nmos w=12u l=10u
Vse sense sensem 0
Xms sensem sensem 0 0 sg13_hv_nmos w=1.2u l=10u
Ikick kick 0 dc 0 pwl(0 0 0.1u 5u 2u 5u 2.1u 0)
Xc VDD 0 nb kick sense rudbias_core
.nodeset v(kick)=2.0 v(xc.ng)=0.9 v(xc.ncb)=1.2 v(xc.pcb)=1.7
.control
set num_threads=1
save i(Vnb)
set ok = 1
tran 20n 30u
meas tran itr avg i(Vnb) from=25u to=30u
set itrs = $&itr
foreach t 27 24 30
  option temp=$t
  op
  let iop = i(Vnb)
  if iop < 5e-6
    echo "ERROR: the core is off at $t C"
    set ok = 0
  end
  set i$t = $&iop
  let iua = iop*1e6
  echo "iref_ua_$t = $&iua"
end
let dop = 100*($i27 - $itrs)/$itrs
echo "op_vs_tran_pct = $&dop"
if abs(dop) > 0.5
  echo "ERROR: the operating point at 27 C is not the started state"
  set ok = 0
end
let tc = 100*($i30 - $i24)/(6*$i27)
echo "tc_pct_per_c = $&tc"
echo "bench_ok = $ok"
.endc
.end
