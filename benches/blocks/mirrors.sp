* Block bench of rudbias_mirrors with both rudbias_filter cells in place, at the corner of the include.
* Runs: .op (output currents, replica ratios, the 2:1 pair, master VGS margins, M2 saturation margins,
* array quiescent current); .ac at 1 MHz with the ac source on VDD (rejection of each output); a dc sweep
* of every sink's pin from about 1.3 to 3.1 V (compliance against the 2.0 V value).
* Bench elements are ideal: the 10 uA reference into nb is an ideal current source (its own supply
* dependence removed), settle/settle_b are ideal (bypass open), replicas sit on ideal 1.5 V sources.
.include ../lib/corner_tt.inc
.include ../../ip/rudbias_mirrors.sp
.include ../../ip/rudbias_filter.sp
.options method=gear reltol=1e-4 rshunt=1e12

VDD VDD 0 dc {vdd} ac 1
Iref VDD nb 10u
Vst settle 0 0
Vstb settle_b VDD 0
Xfn nb nbf 0 VDD 0 settle settle_b rudbias_filter
Xfp pb pbf VDD VDD 0 settle settle_b rudbias_filter
Xmir VDD 0 nb pb nbf pbf msn msp s0 s1 s2 s3 s4 p5 p6 p7 r0 r1 r2 r3 r4 r5 r6 r7 rudbias_mirrors
* start-up sense copies into fixed mid-rail nodes
Vmsn msn 0 1.5
Vmsp msp 0 1.5

* Loads (architecture section 5): each pin through a 0 V ammeter, a 100 ohm wire with 2 x 50 fF, into a
* diode-connected hv device sized like the stage it feeds. Sinks: PMOS diode from VDD. Sources: NMOS
* diode to VSS. Esk: a bench offset in series, swept by vcomp for the sink compliance (0 V otherwise).
.subckt sinkload PIN VDD VSS CTL mult=1
Esk PIN a CTL VSS 1
Rw a b 100
Cwa a VSS 50f
Cwb b VSS 50f
XL b b VDD VDD sg13_hv_pmos w=10u l=1u m={mult}
.ends
.subckt srcload PIN VDD VSS mult=1
Rw PIN b 100
Cwa PIN VSS 50f
Cwb b VSS 50f
XL b b VSS VSS sg13_hv_nmos w=5u l=1u m={mult}
.ends
Vctl ctl 0 0
Vm0 s0 l0 0
Vm1 s1 l1 0
Vm2 s2 l2 0
Vm3 s3 l3 0
Vm4 s4 l4 0
Vm5 l5 p5 0
Vm6 l6 p6 0
Vm7 l7 p7 0
XL0 l0 VDD 0 ctl sinkload mult=2
XL1 l1 VDD 0 ctl sinkload mult=2
XL2 l2 VDD 0 ctl sinkload mult=2
XL3 l3 VDD 0 ctl sinkload mult=2
XL4 l4 VDD 0 ctl sinkload mult=4
XL5 l5 VDD 0 srcload mult=2
XL6 l6 VDD 0 srcload mult=1
XL7 l7 VDD 0 srcload mult=1
* Replicas: sinks draw from 1.5 V (ATEST), sources feed 1.5 V. Ammeters read current into the IP pin.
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
* output currents (A), positive = the output's own direction (sink pulls in, source pushes out)
let isnk0 = -i(vm0)
let isnk1 = -i(vm1)
let isnk2 = -i(vm2)
let isnk3 = -i(vm3)
let isnk100 = -i(vm4)
let isrc50 = -i(vm5)
let isrc20_0 = -i(vm6)
let isrc20_1 = -i(vm7)
let rp0 = -i(vr0)
let rp1 = -i(vr1)
let rp2 = -i(vr2)
let rp3 = -i(vr3)
let rp4 = -i(vr4)
let rp5 = i(vr5)
let rp6 = i(vr6)
let rp7 = i(vr7)
let isnk50_0_ua = isnk0*1e6
let isnk50_1_ua = isnk1*1e6
let isnk50_2_ua = isnk2*1e6
let isnk50_3_ua = isnk3*1e6
let isnk100_ua = isnk100*1e6
let isrc50_ua = isrc50*1e6
let isrc20_0_ua = isrc20_0*1e6
let isrc20_1_ua = isrc20_1*1e6
echo "isnk50_0_ua = $&isnk50_0_ua"
echo "isnk50_1_ua = $&isnk50_1_ua"
echo "isnk50_2_ua = $&isnk50_2_ua"
echo "isnk50_3_ua = $&isnk50_3_ua"
echo "isnk100_ua = $&isnk100_ua"
echo "isrc50_ua = $&isrc50_ua"
echo "isrc20_0_ua = $&isrc20_0_ua"
echo "isrc20_1_ua = $&isrc20_1_ua"
* replica ratio errors, % : 10 x replica against its branch
let rep0_err_pct = (10*rp0/isnk0 - 1)*100
let rep1_err_pct = (10*rp1/isnk1 - 1)*100
let rep2_err_pct = (10*rp2/isnk2 - 1)*100
let rep3_err_pct = (10*rp3/isnk3 - 1)*100
let rep4_err_pct = (10*rp4/isnk100 - 1)*100
let rep5_err_pct = (10*rp5/isrc50 - 1)*100
let rep6_err_pct = (10*rp6/isrc20_0 - 1)*100
let rep7_err_pct = (10*rp7/isrc20_1 - 1)*100
echo "rep0_err_pct = $&rep0_err_pct"
echo "rep1_err_pct = $&rep1_err_pct"
echo "rep2_err_pct = $&rep2_err_pct"
echo "rep3_err_pct = $&rep3_err_pct"
echo "rep4_err_pct = $&rep4_err_pct"
echo "rep5_err_pct = $&rep5_err_pct"
echo "rep6_err_pct = $&rep6_err_pct"
echo "rep7_err_pct = $&rep7_err_pct"
let pair_err_pct = (isnk100/(2*isrc50) - 1)*100
echo "pair_err_pct = $&pair_err_pct"
* master conditions (review R3): VGS(M1) - VGS(M3) - VDSAT(M2), V
let mn_vgs_margin = @n.xmir.xmn.xm1.nsg13_hv_nmos[vgs] - @n.xmir.xmn.xm3.nsg13_hv_nmos[vgs] - @n.xmir.xmn.xm2.nsg13_hv_nmos[vdss]
let fd_vgs_margin = @n.xmir.xfd.xm1.nsg13_hv_nmos[vgs] - @n.xmir.xfd.xm3.nsg13_hv_nmos[vgs] - @n.xmir.xfd.xm2.nsg13_hv_nmos[vdss]
let mp_vgs_margin = abs(@n.xmir.xmp.xm1.nsg13_hv_pmos[vgs]) - abs(@n.xmir.xmp.xm3.nsg13_hv_pmos[vgs]) - abs(@n.xmir.xmp.xm2.nsg13_hv_pmos[vdss])
echo "master_n_vgs1_vgs3_vdsat2 = $&mn_vgs_margin"
echo "master_p_vgs1_vgs3_vdsat2 = $&mp_vgs_margin"
* M2 saturation margins vds - vdsat, V
let m2_mn = @n.xmir.xmn.xm2.nsg13_hv_nmos[vds] - @n.xmir.xmn.xm2.nsg13_hv_nmos[vdss]
let m2_fd = @n.xmir.xfd.xm2.nsg13_hv_nmos[vds] - @n.xmir.xfd.xm2.nsg13_hv_nmos[vdss]
let m2_mp = abs(@n.xmir.xmp.xm2.nsg13_hv_pmos[vds]) - abs(@n.xmir.xmp.xm2.nsg13_hv_pmos[vdss])
let m2_s0 = @n.xmir.xs0.xm2.nsg13_hv_nmos[vds] - @n.xmir.xs0.xm2.nsg13_hv_nmos[vdss]
let m2_s4 = @n.xmir.xs4.xm2.nsg13_hv_nmos[vds] - @n.xmir.xs4.xm2.nsg13_hv_nmos[vdss]
let m2_p5 = abs(@n.xmir.xp5.xm2.nsg13_hv_pmos[vds]) - abs(@n.xmir.xp5.xm2.nsg13_hv_pmos[vdss])
let m2_p6 = abs(@n.xmir.xp6.xm2.nsg13_hv_pmos[vds]) - abs(@n.xmir.xp6.xm2.nsg13_hv_pmos[vdss])
let m2_r0 = @n.xmir.xr0.xm2.nsg13_hv_nmos[vds] - @n.xmir.xr0.xm2.nsg13_hv_nmos[vdss]
let m2_r4 = @n.xmir.xr4.xm2.nsg13_hv_nmos[vds] - @n.xmir.xr4.xm2.nsg13_hv_nmos[vdss]
let m2_r5 = abs(@n.xmir.xr5.xm2.nsg13_hv_pmos[vds]) - abs(@n.xmir.xr5.xm2.nsg13_hv_pmos[vdss])
let m2_r6 = abs(@n.xmir.xr6.xm2.nsg13_hv_pmos[vds]) - abs(@n.xmir.xr6.xm2.nsg13_hv_pmos[vdss])
echo "m2_sat_master_n = $&m2_mn"
echo "m2_sat_feeder = $&m2_fd"
echo "m2_sat_master_p = $&m2_mp"
echo "m2_sat_isnk50_0 = $&m2_s0"
echo "m2_sat_isnk100 = $&m2_s4"
echo "m2_sat_isrc50 = $&m2_p5"
echo "m2_sat_isrc20_0 = $&m2_p6"
echo "m2_sat_rep0 = $&m2_r0"
echo "m2_sat_rep4 = $&m2_r4"
echo "m2_sat_rep5 = $&m2_r5"
echo "m2_sat_rep6 = $&m2_r6"
* quiescent current of the array drawn from VDD: outputs, replicas, the start-up copy msn (fed by its
* bench source) and the bench's 10 uA Iref (the core's copy) excluded; feeder, aux loops and msp included
let iq_ua = (-i(vdd) - isnk0 - isnk1 - isnk2 - isnk3 - isnk100 - isrc50 - isrc20_0 - isrc20_1 - rp5 - rp6 - rp7 - 10e-6)*1e6
let irep_ua = (rp0+rp1+rp2+rp3+rp4+rp5+rp6+rp7)*1e6
echo "array_iq_ua = $&iq_ua"
echo "replica_current_ua = $&irep_ua"
* keep dc values for the rejection figures
let vdd0 = v(vdd)
set vddval = $&vdd0
set d0 = $&isnk0
set d1 = $&isnk1
set d2 = $&isnk2
set d3 = $&isnk3
set d4 = $&isnk100
set d5 = $&isrc50
set d6 = $&isrc20_0
set d7 = $&isrc20_1

* rejection at 1 MHz: (|i_ac| / I_dc) x VDD / |v_ac|, v_ac = 1 V on VDD
ac lin 1 1e6 1e6
let vddv = $vddval
let rej_isnk50_0 = mag(i(vm0))/$d0*vddv
let rej_isnk50_1 = mag(i(vm1))/$d1*vddv
let rej_isnk50_2 = mag(i(vm2))/$d2*vddv
let rej_isnk50_3 = mag(i(vm3))/$d3*vddv
let rej_isnk100 = mag(i(vm4))/$d4*vddv
let rej_isrc50 = mag(i(vm5))/$d5*vddv
let rej_isrc20_0 = mag(i(vm6))/$d6*vddv
let rej_isrc20_1 = mag(i(vm7))/$d7*vddv
let rej_isnk50_0_db = db(rej_isnk50_0)
let rej_isnk100_db = db(rej_isnk100)
let rej_isrc50_db = db(rej_isrc50)
let rej_isrc20_0_db = db(rej_isrc20_0)
echo "rej_isnk50_0 = $&rej_isnk50_0"
echo "rej_isnk50_1 = $&rej_isnk50_1"
echo "rej_isnk50_2 = $&rej_isnk50_2"
echo "rej_isnk50_3 = $&rej_isnk50_3"
echo "rej_isnk100 = $&rej_isnk100"
echo "rej_isrc50 = $&rej_isrc50"
echo "rej_isrc20_0 = $&rej_isrc20_0"
echo "rej_isrc20_1 = $&rej_isrc20_1"
echo "rej_isnk50_0_db = $&rej_isnk50_0_db"
echo "rej_isnk100_db = $&rej_isnk100_db"
echo "rej_isrc50_db = $&rej_isrc50_db"
echo "rej_isrc20_0_db = $&rej_isrc20_0_db"

* sink compliance: vctl moves every sink pin together (each through its own ammeter and load), pins from about 0 to 3.5 V;
* each sink's worst change over pins 1.5 to 3.0 V against its value at 2.0 V, %
dc vctl -2.8 1.3 0.01
foreach k 0 1 2 3 4
  meas dc c15_$k when v(s$k)=1.5
  meas dc c30_$k when v(s$k)=3.0
  meas dc i20_$k find i(vm$k) when v(s$k)=2.0
  let lo = c15_$k
  let hi = c30_$k
  meas dc imax_$k max i(vm$k) from=$&lo to=$&hi
  meas dc imin_$k min i(vm$k) from=$&lo to=$&hi
  let cmp_$k = 100*max(abs(imax_$k - i20_$k), abs(imin_$k - i20_$k))/abs(i20_$k)
end
echo "compliance_isnk50_0_pct = $&cmp_0"
echo "compliance_isnk50_1_pct = $&cmp_1"
echo "compliance_isnk50_2_pct = $&cmp_2"
echo "compliance_isnk50_3_pct = $&cmp_3"
echo "compliance_isnk100_pct = $&cmp_4"
* lowest pin voltage at which each sink is still within 0.3 % of its 2.0 V value
foreach k 0 4
  let lim_$k = 0.997*i20_$k
  meas dc vlow_$k find v(s$k) when i(vm$k)=lim_$k cross=1
end
echo "isnk50_0_pin_at_0p3pct_v = $&vlow_0"
echo "isnk100_pin_at_0p3pct_v = $&vlow_4"
.endc
.end
