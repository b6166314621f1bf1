* Loop stability of the regulated cascodes of rudbias_mirrors, at the corner of the include.
* The array is written out here from the cell subcircuits of ip/rudbias_mirrors.sp with the same
* instances, unit counts and wire loads (kept in step with that file by hand), so that four loops
* can be opened: master_n, master_p, the ISNK50_0 sink and the ISRC20_0 source. Each is opened at its
* X / XS port pair by a 0 V source Vp (XS = X + Vp) and a current injector Ip into XS; two .ac runs
* (voltage, then current injection) give Tv = -v(X)/v(XS) and Ti = i(Vp)/(Ip - i(Vp)), and the loop gain
* T = (Tv Ti - 1)/(Tv + Ti + 2) (Middlebrook's double injection). Before the margins the deck prints
* each probed M2's vds - vdsat from .op, so a loop stuck at a rail is not read as stable.
* Loads as in mirrors.sp; filters in place with the bypass open; ideal 10 uA Iref into nb.
.include ../lib/corner_tt.inc
.include ../../ip/rudbias_mirrors.sp
.include ../../ip/rudbias_filter.sp
.options rshunt=1e12

VDD VDD 0 {vdd}
Iref VDD nb 10u
Vst settle 0 0
Vstb settle_b VDD 0
Xfn nb nbf 0 VDD 0 settle settle_b rudbias_filter
Xfp pb pbf VDD VDD 0 settle settle_b rudbias_filter

* probes: Vp<k> XS X (0 V), Ip<k> injects into XS
Vpmn xsmn xmn dc 0 ac 0
Ipmn 0 xsmn dc 0 ac 0
Vpmp xsmp xmp dc 0 ac 0
Ipmp 0 xsmp dc 0 ac 0
Vps0 xss0 xs0 dc 0 ac 0
Ips0 0 xss0 dc 0 ac 0
Vpp6 xsp6 xp6 dc 0 ac 0
Ipp6 0 xsp6 dc 0 ac 0

* the array (as in ip/rudbias_mirrors.sp), probed cells with separate X and XS nodes
Xmn nb nb xmn xsmn pb VDD 0 rudbias_rgcn n=2
Xfd pb nb xfd xfd pb VDD 0 rudbias_rgcn n=2
Xmp pb pb xmp xsmp nb VDD 0 rudbias_rgcp n=10
Xs0 o_s0 nbf xs0 xss0 pb VDD 0 rudbias_rgcn n=10
Xs1 o_s1 nbf xs1 xs1 pb VDD 0 rudbias_rgcn n=10
Xs2 o_s2 nbf xs2 xs2 pb VDD 0 rudbias_rgcn n=10
Xs3 o_s3 nbf xs3 xs3 pb VDD 0 rudbias_rgcn n=10
Xs4 o_s4 nbf xs4 xs4 pb VDD 0 rudbias_rgcn n=20
Xp5 o_p5 pbf xp5 xp5 nb VDD 0 rudbias_rgcp n=50
Xp6 o_p6 pbf xp6 xsp6 nb VDD 0 rudbias_rgcp n=20
Xp7 o_p7 pbf xp7 xp7 nb VDD 0 rudbias_rgcp n=20
Xr0 r0 nbf xr0 xr0 pb VDD 0 rudbias_rgcn n=1
Xr1 r1 nbf xr1 xr1 pb VDD 0 rudbias_rgcn n=1
Xr2 r2 nbf xr2 xr2 pb VDD 0 rudbias_rgcn n=1
Xr3 r3 nbf xr3 xr3 pb VDD 0 rudbias_rgcn n=1
Xr4 r4 nbf xr4 xr4 pb VDD 0 rudbias_rgcn n=2
Xr5 r5 pbf xr5 xr5 nb VDD 0 rudbias_rgcp n=5
Xr6 r6 pbf xr6 xr6 nb VDD 0 rudbias_rgcp n=2
Xr7 r7 pbf xr7 xr7 nb VDD 0 rudbias_rgcp n=2
XMsn msn nb 0 0 sg13_hv_nmos w=1.5u l=19u
XMsp msp pb VDD VDD sg13_hv_pmos w=2.5u l=12u
Cwn nbf 0 120f
Cwp pbf VDD 120f
Rw0 o_s0 s0 5
Rw6 o_p6 p6 5
Cw0 s0 0 10f
Cw6 p6 0 10f
Vmsn msn 0 1.5
Vmsp msp 0 1.5

* loads
.subckt sinkload PIN VDD VSS mult=1
Rw PIN b 100
Cwa PIN VSS 50f
Cwb b VSS 50f
XL b b VDD VDD sg13_hv_pmos w=10u l=1u m={mult}
.ends
.subckt srcload PIN VDD VSS mult=1
Rw PIN b 100
Cwa PIN VSS 50f
Cwb b VSS 50f
XL b b VSS VSS sg13_hv_nmos w=5u l=1u m={mult}
.ends
XL0 s0 VDD 0 sinkload mult=2
XL1 o_s1 VDD 0 sinkload mult=2
XL2 o_s2 VDD 0 sinkload mult=2
XL3 o_s3 VDD 0 sinkload mult=2
XL4 o_s4 VDD 0 sinkload mult=4
XL5 o_p5 VDD 0 srcload mult=2
XL6 p6 VDD 0 srcload mult=1
XL7 o_p7 VDD 0 srcload mult=1
Vr0 r0 0 1.5
Vr1 r1 0 1.5
Vr2 r2 0 1.5
Vr3 r3 0 1.5
Vr4 r4 0 1.5
Vr5 r5 0 1.5
Vr6 r6 0 1.5
Vr7 r7 0 1.5

* The array also has a zero state (pb near VDD, so every sink-cell M4 is off, and the feeder and
* master_n cascodes with them); in the IP the start-up block pulls pb out of it. Here a bench source
* stands in for it: it pulls up to 5 uA from pb while pb is above VDD - 0.9 V, and under 1 pA (0.1 ppm of
* master_p's current) at the working point (pb = VDD - 1.25 V at tt). rshunt (1 Tohm on every node,
* 1 pA) lets the operating point converge by source stepping; every figure below is read in that state.
Bkick pb 0 i = 2.5u*(1 + tanh((v(pb) - v(VDD) + 0.9)/0.04))
.control
set num_threads=1
op
let m2_mn = @n.xmn.xm2.nsg13_hv_nmos[vds] - @n.xmn.xm2.nsg13_hv_nmos[vdss]
let m2_mp = abs(@n.xmp.xm2.nsg13_hv_pmos[vds]) - abs(@n.xmp.xm2.nsg13_hv_pmos[vdss])
let m2_s0 = @n.xs0.xm2.nsg13_hv_nmos[vds] - @n.xs0.xm2.nsg13_hv_nmos[vdss]
let m2_p6 = abs(@n.xp6.xm2.nsg13_hv_pmos[vds]) - abs(@n.xp6.xm2.nsg13_hv_pmos[vdss])
echo "m2_sat_master_n = $&m2_mn"
echo "m2_sat_master_p = $&m2_mp"
echo "m2_sat_isnk50_0 = $&m2_s0"
echo "m2_sat_isrc20_0 = $&m2_p6"
let isnk50_0_ua = i(vdd)*0
foreach k mn mp s0 p6
  alter vp$k acmag = 1
  ac dec 20 1e3 1e9
  alter vp$k acmag = 0
  alter ip$k acmag = 1
  ac dec 20 1e3 1e9
  alter ip$k acmag = 0
end
* plots ac1..ac8 in the order above
setplot ac1
let tv = -ac1.v(xmn)/ac1.v(xsmn)
let ti = ac2.i(vpmn)/(1 - ac2.i(vpmn))
let tmn = (tv*ti - 1)/(tv + ti + 2)
let tv = -ac3.v(xmp)/ac3.v(xsmp)
let ti = ac4.i(vpmp)/(1 - ac4.i(vpmp))
let tmp = (tv*ti - 1)/(tv + ti + 2)
let tv = -ac5.v(xs0)/ac5.v(xss0)
let ti = ac6.i(vps0)/(1 - ac6.i(vps0))
let ts0 = (tv*ti - 1)/(tv + ti + 2)
let tv = -ac7.v(xp6)/ac7.v(xsp6)
let ti = ac8.i(vpp6)/(1 - ac8.i(vpp6))
let tp6 = (tv*ti - 1)/(tv + ti + 2)
foreach k mn mp s0 p6
  let mag_$k = mag(t$k)
  let ph_$k = 180/pi*cph(t$k)
  let mtmp = mag_$k
  let dc_db_$k = db(mtmp[0])
  let g1m_$k = mtmp[60]
  meas ac fc_$k when mag_$k=1 fall=1
  meas ac phc_$k find ph_$k when mag_$k=1 fall=1
  let pm_$k = 180 + phc_$k
  let fc_mhz_$k = fc_$k/1e6
end
echo "master_n_dc_loop_gain_db = $&dc_db_mn"
echo "master_n_fc_mhz = $&fc_mhz_mn"
echo "master_n_pm_deg = $&pm_mn"
echo "master_p_dc_loop_gain_db = $&dc_db_mp"
echo "master_p_fc_mhz = $&fc_mhz_mp"
echo "master_p_pm_deg = $&pm_mp"
echo "isnk50_0_dc_loop_gain_db = $&dc_db_s0"
echo "isnk50_0_fc_mhz = $&fc_mhz_s0"
echo "isnk50_0_pm_deg = $&pm_s0"
echo "isrc20_0_dc_loop_gain_db = $&dc_db_p6"
echo "isrc20_0_fc_mhz = $&fc_mhz_p6"
echo "isrc20_0_pm_deg = $&pm_p6"
echo "master_n_loop_gain_at_1mhz = $&g1m_mn"
echo "master_p_loop_gain_at_1mhz = $&g1m_mp"
echo "isnk50_0_loop_gain_at_1mhz = $&g1m_s0"
echo "isrc20_0_loop_gain_at_1mhz = $&g1m_p6"
.endc
.end
