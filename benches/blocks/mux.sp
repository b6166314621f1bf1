* Block bench of the test mux and its decoder: rudbias_dec + rudbias_mux, replicas as bench stand-ins.
* Tester: ATEST forced to 1.5 V through 50 ohm and 20 pF of cable. TEST_EN and SEL0..2 from 1.2 V
* sources with 1 ns edges through 1 kohm. Stand-ins: each replica is a bench reference current into a
* simple hv mirror (one diode device, one output device), 5, 5, 5, 5, 10 uA sinks and 5, 2, 2 uA sources,
* so a replica left floating collapses as a real one would.
* Timeline: 0.5 us TEST_EN high; SEL = k during 0.5+k .. 1.5+k us (k = 0..7); 8.5 us TEST_EN low (idle);
* 9.5 us TEST_EN high again with SEL = 7; 10.5 to 10.6 us VDDD falls to 0 V (modem rail off); end 12 us.
* Figures: per code err_k = I(ATEST)/I(rep_k) - 1 in % (the tester's x10 reading against the branch's
* replica, switch drop and leakage included), atest10_k = 10 x I(ATEST) in uA; idle ATEST leakage;
* switch drop rep_k - ATEST in mV; idle supply current of mux + decoder (dump currents of the sink
* replicas taken out) and in test mode; rep voltages and currents at their dump rails; VDDD-off state and
* time to deselect; ATEST current extremes and rep excursions while switching; break-before-make gaps of
* a sink (channel 0) and a source (channel 5) channel; meas_failures counts measures that did not run.
* Run from build/h_mux (the kit's .spiceinit there): ngspice -b ../../benches/blocks/mux.sp
.include ../lib/corner_tt.inc
* the kit's standard cells, found on the sourcepath that the kit's .spiceinit sets
.include sg13g2_stdcell.spice
.include ../../ip/rudbias_dec.sp
.include ../../ip/rudbias_mux.sp
.options method=gear reltol=1e-4

* supplies; 0 V sources read the mux's own pins
VVDD  VDD 0 {vdd}
VVDDD VDDDs 0 PWL(0 {vddd} 10.5u {vddd} 10.6u 0)
VID   VDDDs VDDD 0
VMD   VDD vddm 0
VMS   vssm 0 0

* tester on ATEST
VT   tf 0 1.5
RT   tf cab 50
CT   cab 0 20p
VAT  cab ATEST 0

* digital inputs, 1 ns edges through 1 kohm
VTE  te_s 0 PWL(0 0 0.5u 0 0.501u {vddd} 8.5u {vddd} 8.501u 0 9.5u 0 9.501u {vddd})
RTE  te_s TEST_EN 1k
VS0  s0_s 0 PWL(0 0 1.5u 0 1.501u {vddd} 2.5u {vddd} 2.501u 0 3.5u 0 3.501u {vddd} 4.5u {vddd} 4.501u 0
+ 5.5u 0 5.501u {vddd} 6.5u {vddd} 6.501u 0 7.5u 0 7.501u {vddd})
RS0  s0_s SEL0 1k
VS1  s1_s 0 PWL(0 0 2.5u 0 2.501u {vddd} 4.5u {vddd} 4.501u 0 6.5u 0 6.501u {vddd})
RS1  s1_s SEL1 1k
VS2  s2_s 0 PWL(0 0 4.5u 0 4.501u {vddd})
RS2  s2_s SEL2 1k

Xdec VDDD vssm TEST_EN SEL0 SEL1 SEL2 en0 en1 en2 en3 en4 en5 en6 en7 rudbias_dec
* settle_b on the mux's VDD: the start-up block's release has come (the IP runs), so the power-up hold is off
Xmux vddm vssm VDDD vddm en0 en1 en2 en3 en4 en5 en6 en7 rep0 rep1 rep2 rep3 rep4 rep5 rep6 rep7 ATEST
+ rudbias_mux

* replica stand-ins; VRk reads the current the stand-in actually carries (positive: into a sink)
IR0 VDD g0 5u
XD0 g0 g0 0 0 sg13_hv_nmos w=2u l=2u
XO0 r0 g0 0 0 sg13_hv_nmos w=2u l=2u
VR0 rep0 r0 0
IR1 VDD g1 5u
XD1 g1 g1 0 0 sg13_hv_nmos w=2u l=2u
XO1 r1 g1 0 0 sg13_hv_nmos w=2u l=2u
VR1 rep1 r1 0
IR2 VDD g2 5u
XD2 g2 g2 0 0 sg13_hv_nmos w=2u l=2u
XO2 r2 g2 0 0 sg13_hv_nmos w=2u l=2u
VR2 rep2 r2 0
IR3 VDD g3 5u
XD3 g3 g3 0 0 sg13_hv_nmos w=2u l=2u
XO3 r3 g3 0 0 sg13_hv_nmos w=2u l=2u
VR3 rep3 r3 0
IR4 VDD g4 10u
XD4 g4 g4 0 0 sg13_hv_nmos w=2u l=2u
XO4 r4 g4 0 0 sg13_hv_nmos w=2u l=2u
VR4 rep4 r4 0
IR5 g5 0 5u
XD5 g5 g5 VDD VDD sg13_hv_pmos w=2u l=2u
XO5 r5 g5 VDD VDD sg13_hv_pmos w=2u l=2u
VR5 rep5 r5 0
IR6 g6 0 2u
XD6 g6 g6 VDD VDD sg13_hv_pmos w=2u l=2u
XO6 r6 g6 VDD VDD sg13_hv_pmos w=2u l=2u
VR6 rep6 r6 0
IR7 g7 0 2u
XD7 g7 g7 VDD VDD sg13_hv_pmos w=2u l=2u
XO7 r7 g7 VDD VDD sg13_hv_pmos w=2u l=2u
VR7 rep7 r7 0

.control
set num_threads=1
save i(VAT) i(VMD) i(VMS) i(VID) v(rep0) v(rep1) v(rep2) v(rep3) v(rep4) v(rep5) v(rep6) v(rep7)
+ i(VR0) i(VR1) i(VR2) i(VR3) i(VR4) i(VR5) i(VR6) i(VR7) v(ATEST)
+ v(VDDD) v(xmux.x0.dp) v(xmux.x0.an) v(xmux.x5.dpb) v(xmux.x5.an)
tran 1n 12u
let nfail = 0
let ia0 = -999
let ir0 = -999
meas tran ia0 avg i(VAT) from=1.3u to=1.5u
meas tran ir0 avg i(VR0) from=1.3u to=1.5u
if ia0 = -999 or ir0 = -999
  let nfail = nfail + 1
end
let err0 = 100 * (ia0 / ir0 - 1)
let at0 = 1e7 * ia0
echo "err0_pct = $&err0"
echo "atest10_0_ua = $&at0"
let vs0 = -999
let dr0 = v(rep0) - v(ATEST)
meas tran vs0 avg dr0 from=1.3u to=1.5u
if vs0 = -999
  let nfail = nfail + 1
end
let vsm0 = 1e3 * vs0
echo "sw_drop0_mv = $&vsm0"
let ia1 = -999
let ir1 = -999
meas tran ia1 avg i(VAT) from=2.3u to=2.5u
meas tran ir1 avg i(VR1) from=2.3u to=2.5u
if ia1 = -999 or ir1 = -999
  let nfail = nfail + 1
end
let err1 = 100 * (ia1 / ir1 - 1)
let at1 = 1e7 * ia1
echo "err1_pct = $&err1"
echo "atest10_1_ua = $&at1"
let vs1 = -999
let dr1 = v(rep1) - v(ATEST)
meas tran vs1 avg dr1 from=2.3u to=2.5u
if vs1 = -999
  let nfail = nfail + 1
end
let vsm1 = 1e3 * vs1
echo "sw_drop1_mv = $&vsm1"
let ia2 = -999
let ir2 = -999
meas tran ia2 avg i(VAT) from=3.3u to=3.5u
meas tran ir2 avg i(VR2) from=3.3u to=3.5u
if ia2 = -999 or ir2 = -999
  let nfail = nfail + 1
end
let err2 = 100 * (ia2 / ir2 - 1)
let at2 = 1e7 * ia2
echo "err2_pct = $&err2"
echo "atest10_2_ua = $&at2"
let vs2 = -999
let dr2 = v(rep2) - v(ATEST)
meas tran vs2 avg dr2 from=3.3u to=3.5u
if vs2 = -999
  let nfail = nfail + 1
end
let vsm2 = 1e3 * vs2
echo "sw_drop2_mv = $&vsm2"
let ia3 = -999
let ir3 = -999
meas tran ia3 avg i(VAT) from=4.3u to=4.5u
meas tran ir3 avg i(VR3) from=4.3u to=4.5u
if ia3 = -999 or ir3 = -999
  let nfail = nfail + 1
end
let err3 = 100 * (ia3 / ir3 - 1)
let at3 = 1e7 * ia3
echo "err3_pct = $&err3"
echo "atest10_3_ua = $&at3"
let vs3 = -999
let dr3 = v(rep3) - v(ATEST)
meas tran vs3 avg dr3 from=4.3u to=4.5u
if vs3 = -999
  let nfail = nfail + 1
end
let vsm3 = 1e3 * vs3
echo "sw_drop3_mv = $&vsm3"
let ia4 = -999
let ir4 = -999
meas tran ia4 avg i(VAT) from=5.3u to=5.5u
meas tran ir4 avg i(VR4) from=5.3u to=5.5u
if ia4 = -999 or ir4 = -999
  let nfail = nfail + 1
end
let err4 = 100 * (ia4 / ir4 - 1)
let at4 = 1e7 * ia4
echo "err4_pct = $&err4"
echo "atest10_4_ua = $&at4"
let vs4 = -999
let dr4 = v(rep4) - v(ATEST)
meas tran vs4 avg dr4 from=5.3u to=5.5u
if vs4 = -999
  let nfail = nfail + 1
end
let vsm4 = 1e3 * vs4
echo "sw_drop4_mv = $&vsm4"
let ia5 = -999
let ir5 = -999
meas tran ia5 avg i(VAT) from=6.3u to=6.5u
meas tran ir5 avg i(VR5) from=6.3u to=6.5u
if ia5 = -999 or ir5 = -999
  let nfail = nfail + 1
end
let err5 = 100 * (ia5 / ir5 - 1)
let at5 = 1e7 * ia5
echo "err5_pct = $&err5"
echo "atest10_5_ua = $&at5"
let vs5 = -999
let dr5 = v(rep5) - v(ATEST)
meas tran vs5 avg dr5 from=6.3u to=6.5u
if vs5 = -999
  let nfail = nfail + 1
end
let vsm5 = 1e3 * vs5
echo "sw_drop5_mv = $&vsm5"
let ia6 = -999
let ir6 = -999
meas tran ia6 avg i(VAT) from=7.3u to=7.5u
meas tran ir6 avg i(VR6) from=7.3u to=7.5u
if ia6 = -999 or ir6 = -999
  let nfail = nfail + 1
end
let err6 = 100 * (ia6 / ir6 - 1)
let at6 = 1e7 * ia6
echo "err6_pct = $&err6"
echo "atest10_6_ua = $&at6"
let vs6 = -999
let dr6 = v(rep6) - v(ATEST)
meas tran vs6 avg dr6 from=7.3u to=7.5u
if vs6 = -999
  let nfail = nfail + 1
end
let vsm6 = 1e3 * vs6
echo "sw_drop6_mv = $&vsm6"
let ia7 = -999
let ir7 = -999
meas tran ia7 avg i(VAT) from=8.3u to=8.5u
meas tran ir7 avg i(VR7) from=8.3u to=8.5u
if ia7 = -999 or ir7 = -999
  let nfail = nfail + 1
end
let err7 = 100 * (ia7 / ir7 - 1)
let at7 = 1e7 * ia7
echo "err7_pct = $&err7"
echo "atest10_7_ua = $&at7"
let vs7 = -999
let dr7 = v(rep7) - v(ATEST)
meas tran vs7 avg dr7 from=8.3u to=8.5u
if vs7 = -999
  let nfail = nfail + 1
end
let vsm7 = 1e3 * vs7
echo "sw_drop7_mv = $&vsm7"
let vd0 = -999
let id0 = -999
meas tran vd0 avg v(rep0) from=9.0u to=9.5u
meas tran id0 avg i(VR0) from=9.0u to=9.5u
if vd0 = -999 or id0 = -999
  let nfail = nfail + 1
end
let idu0 = 1e6 * id0
echo "dump_v0 = $&vd0"
echo "dump_i0_ua = $&idu0"
let vd1 = -999
let id1 = -999
meas tran vd1 avg v(rep1) from=9.0u to=9.5u
meas tran id1 avg i(VR1) from=9.0u to=9.5u
if vd1 = -999 or id1 = -999
  let nfail = nfail + 1
end
let idu1 = 1e6 * id1
echo "dump_v1 = $&vd1"
echo "dump_i1_ua = $&idu1"
let vd2 = -999
let id2 = -999
meas tran vd2 avg v(rep2) from=9.0u to=9.5u
meas tran id2 avg i(VR2) from=9.0u to=9.5u
if vd2 = -999 or id2 = -999
  let nfail = nfail + 1
end
let idu2 = 1e6 * id2
echo "dump_v2 = $&vd2"
echo "dump_i2_ua = $&idu2"
let vd3 = -999
let id3 = -999
meas tran vd3 avg v(rep3) from=9.0u to=9.5u
meas tran id3 avg i(VR3) from=9.0u to=9.5u
if vd3 = -999 or id3 = -999
  let nfail = nfail + 1
end
let idu3 = 1e6 * id3
echo "dump_v3 = $&vd3"
echo "dump_i3_ua = $&idu3"
let vd4 = -999
let id4 = -999
meas tran vd4 avg v(rep4) from=9.0u to=9.5u
meas tran id4 avg i(VR4) from=9.0u to=9.5u
if vd4 = -999 or id4 = -999
  let nfail = nfail + 1
end
let idu4 = 1e6 * id4
echo "dump_v4 = $&vd4"
echo "dump_i4_ua = $&idu4"
let vd5 = -999
let id5 = -999
meas tran vd5 avg v(rep5) from=9.0u to=9.5u
meas tran id5 avg i(VR5) from=9.0u to=9.5u
if vd5 = -999 or id5 = -999
  let nfail = nfail + 1
end
let idu5 = 1e6 * id5
echo "dump_v5 = $&vd5"
echo "dump_i5_ua = $&idu5"
let vd6 = -999
let id6 = -999
meas tran vd6 avg v(rep6) from=9.0u to=9.5u
meas tran id6 avg i(VR6) from=9.0u to=9.5u
if vd6 = -999 or id6 = -999
  let nfail = nfail + 1
end
let idu6 = 1e6 * id6
echo "dump_v6 = $&vd6"
echo "dump_i6_ua = $&idu6"
let vd7 = -999
let id7 = -999
meas tran vd7 avg v(rep7) from=9.0u to=9.5u
meas tran id7 avg i(VR7) from=9.0u to=9.5u
if vd7 = -999 or id7 = -999
  let nfail = nfail + 1
end
let idu7 = 1e6 * id7
echo "dump_v7 = $&vd7"
echo "dump_i7_ua = $&idu7"
let ilk = -999
let ivdd = -999
let ivdd_pk = -999
let ivddd = -999
meas tran ilk avg i(VAT) from=9.0u to=9.5u
meas tran ivdd avg i(VMD) from=9.0u to=9.5u
meas tran ivddd avg i(VID) from=9.0u to=9.5u
if ilk = -999 or ivdd = -999 or ivddd = -999
  let nfail = nfail + 1
end
* the sink replicas' dump currents enter at the mux's VDD pin: take them out
let iown = ivdd - (id0 + id1 + id2 + id3 + id4)
let ilk_na = 1e9 * ilk
let iown_na = 1e9 * iown
let ivddd_na = 1e9 * ivddd
echo "idle_atest_leak_na = $&ilk_na"
echo "idle_mux_vdd_own_na = $&iown_na"
echo "idle_vddd_na = $&ivddd_na"
* selected state (code 7) current of the mux+decoder, 10.0 - 10.5 us: VDD pin less sink dumps
let is7 = -999
meas tran is7 avg i(VMD) from=10.0u to=10.5u
let isd = -999
meas tran isd avg i(VR0) from=10.0u to=10.5u
if is7 = -999 or isd = -999
  let nfail = nfail + 1
end
let isel_na = 1e9 * (is7 - 4 * isd - id4)
echo "test_mux_vdd_own_na = $&isel_na"
* VDDD off (10.6 us on), TEST_EN still driven high: everything must be deselected
let ioff = -999
let voff7 = -999
let voff0 = -999
meas tran ioff avg i(VAT) from=11.5u to=12u
meas tran voff7 avg v(rep7) from=11.5u to=12u
meas tran voff0 avg v(rep0) from=11.5u to=12u
if ioff = -999 or voff7 = -999 or voff0 = -999
  let nfail = nfail + 1
end
* time from VDDD falling through half its value to rep7 back at its dump rail (below 0.3 V)
let tvf = -1
let tr7 = -1
meas tran tvf when v(VDDD)=0.6 fall=1
meas tran tr7 when v(rep7)=0.3 fall=1 from=10.4u
if tvf = -1 or tr7 = -1
  let nfail = nfail + 1
end
let tdes_ns = 1e9 * (tr7 - tvf)
echo "vdddoff_deselect_ns = $&tdes_ns"
let ioff_na = 1e9 * ioff
echo "vdddoff_atest_na = $&ioff_na"
echo "vdddoff_rep7_v = $&voff7"
echo "vdddoff_rep0_v = $&voff0"
* switching: ATEST current peak, sink replicas' lowest and source replicas' highest voltage
let ipk = -999
let ipn = 999
meas tran ipk max i(VAT) from=0.4u to=12u
meas tran ipn min i(VAT) from=0.4u to=12u
if ipk = -999 or ipn = 999
  let nfail = nfail + 1
end
let vmin_snk = 99
let vmax_src = -99
let m0 = -999
meas tran m0 min v(rep0) from=0.4u to=12u
if m0 < vmin_snk
  let vmin_snk = m0
end
let m1 = -999
meas tran m1 min v(rep1) from=0.4u to=12u
if m1 < vmin_snk
  let vmin_snk = m1
end
let m2 = -999
meas tran m2 min v(rep2) from=0.4u to=12u
if m2 < vmin_snk
  let vmin_snk = m2
end
let m3 = -999
meas tran m3 min v(rep3) from=0.4u to=12u
if m3 < vmin_snk
  let vmin_snk = m3
end
let m4 = -999
meas tran m4 min v(rep4) from=0.4u to=12u
if m4 < vmin_snk
  let vmin_snk = m4
end
let m5 = 999
meas tran m5 max v(rep5) from=0.4u to=12u
if m5 > vmax_src
  let vmax_src = m5
end
let m6 = 999
meas tran m6 max v(rep6) from=0.4u to=12u
if m6 > vmax_src
  let vmax_src = m6
end
let m7 = 999
meas tran m7 max v(rep7) from=0.4u to=12u
if m7 > vmax_src
  let vmax_src = m7
end
let ipk_ua = 1e6 * ipk
let ipn_ua = 1e6 * ipn
echo "atest_max_ua = $&ipk_ua"
echo "atest_min_ua = $&ipn_ua"
echo "sink_rep_min_v = $&vmin_snk"
echo "source_rep_max_v = $&vmax_src"
* break-before-make gaps (ns): dump switch open (sink: DP above VDD - 0.7 V; source: DPB below 0.5 V)
* to ATEST gate on (AN above 2.2 V for a sink at 1.5 V, 0.5 V for a source starting at VSS), and back
let t1 = -1
let t2 = -1
let t3 = -1
let t4 = -1
let t5 = -1
let t6 = -1
let t7 = -1
let t8 = -1
meas tran t1 when v(xmux.x0.dp)=2.6 rise=1
meas tran t2 when v(xmux.x0.an)=2.2 rise=1
meas tran t3 when v(xmux.x0.an)=2.2 fall=1
meas tran t4 when v(xmux.x0.dp)=2.6 fall=1
meas tran t5 when v(xmux.x5.dpb)=0.5 fall=1
meas tran t6 when v(xmux.x5.an)=0.5 rise=1
meas tran t7 when v(xmux.x5.an)=0.5 fall=1
meas tran t8 when v(xmux.x5.dpb)=0.5 rise=1
if t1 = -1 or t2 = -1 or t3 = -1 or t4 = -1 or t5 = -1 or t6 = -1 or t7 = -1 or t8 = -1
  let nfail = nfail + 1
end
let gs0 = 1e9 * (t2 - t1)
let gd0 = 1e9 * (t4 - t3)
let gs5 = 1e9 * (t6 - t5)
let gd5 = 1e9 * (t8 - t7)
echo "bbm_gap_sel_ch0_ns = $&gs0"
echo "bbm_gap_desel_ch0_ns = $&gd0"
echo "bbm_gap_sel_ch5_ns = $&gs5"
echo "bbm_gap_desel_ch5_ns = $&gd5"
echo "meas_failures = $&nfail"
.endc
.end
