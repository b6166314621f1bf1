* Block bench of rudbias_core at the corner of the included corner file (tt here).
* Stand-ins outside the block: master_n is a diode-connected sg13_hv_nmos w=12u l=10u on nb, read by a
* 0 V meter; the start-up block's sense input is a diode-connected sg13_hv_nmos w=1.2u l=10u; the kick
* is a bench current pulse (5 uA out of kick for 2 us), as the start-up block would do.
* Runs: (1) a transient that starts the core at vdd, then holds VDD at vdd, 3.0, 3.6 and 2.4 V: Iref and
* the nb copy at each, line regulation in %/V, the core's supply current from the transient, and the nb
* copy at 2.4 V against 3.0 V (headroom: a stacked branch must hold at 2.4 V);
* (2) an operating point checked against the transient's state at vdd, then .ac with 1 V on VDD:
* supply rejection (dI/I)/(dV/V) of the nb copy at 1 MHz.
.include ../lib/corner_tt.inc
.include ../../ip/rudbias_core.sp
.options method=gear reltol=1e-4
Vdd VDD 0 dc {vdd} pwl(0 {vdd} 30u {vdd} 32u 3.0 60u 3.0 62u 3.6 90u 3.6 92u 2.4 110u 2.4) ac 1
Vnb nb nbm 0
Xmn nbm nbm 0 0 sg13_hv_nmos w=12u l=10u
Vse sense sensem 0
Xms sensem sensem 0 0 sg13_hv_nmos w=1.2u l=10u
Ikick kick 0 dc 0 pwl(0 0 0.1u 5u 2u 5u 2.1u 0)
Xc VDD 0 nb kick sense rudbias_core
.nodeset v(kick)=2.0 v(xc.ng)=0.9 v(xc.ncb)=1.2 v(xc.pcb)=1.7
.control
set num_threads=1
save i(Vnb) i(Vse) i(Vdd) v(VDD) v(kick) v(xc.ng) v(xc.a2) v(xc.b2) v(xc.a1) v(xc.b1) v(xc.o1) v(nb)
tran 20n 110u
meas tran i33 avg i(Vnb) from=25u to=30u
meas tran i30 avg i(Vnb) from=55u to=60u
meas tran i36 avg i(Vnb) from=85u to=90u
meas tran i24 avg i(Vnb) from=105u to=110u
meas tran is33 avg i(Vse) from=25u to=30u
meas tran idd33 avg i(Vdd) from=25u to=30u
set ok = 1
if i33 < 1e-6
  set ok = 0
end
let inb_ua = i33*1e6
let err24_pct = 100*(i24 - i30)/i30
let isense_ua = is33*1e6
let iq_core_ua = -idd33*1e6
let iq_core_own_ua = (-idd33 - i33 - is33)*1e6
let linereg_pct_v = 100*(i36 - i30)/i33/0.6
echo "inb_ua = $&inb_ua"
echo "inb_at_2v4_vs_3v0_pct = $&err24_pct"
echo "isense_ua = $&isense_ua"
echo "iq_core_total_ua = $&iq_core_ua"
echo "iq_core_without_copies_ua = $&iq_core_own_ua"
echo "linereg_nb_pct_per_v = $&linereg_pct_v"
set i33s = $&i33
op
let iop = i(Vnb)
let dop = 100*(iop - $i33s)/$i33s
echo "op_vs_tran_pct = $&dop"
set iops = $&iop
let vopv = v(VDD)
set vop = $&vopv
let inb_op_ua = i(Vnb)*1e6
echo "inb_op_ua = $&inb_op_ua"
if abs(dop) > 0.5
  echo "ERROR: operating point is not the started state"
  set ok = 0
end
ac dec 20 1k 100meg
let psr = 99
let iac1m = 99
let imag = mag(i(Vnb))
meas ac iac1m find imag at=1e6
let psr = iac1m/abs($iops)*$vop
if psr > 0.15
  set ok = 0
end
let psr_db = 20*log10(psr)
echo "psr_nb_1mhz = $&psr"
echo "psr_nb_1mhz_db = $&psr_db"
echo "bench_ok = $ok"
.endc
.end
