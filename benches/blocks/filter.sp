* Block bench of rudbias_filter on its real loads: both filter cells driven by rudbias_mirrors' masters
* (nb, pb) and loaded by the array's gate lines (nbf, pbf), at the corner of the include.
* Runs: two transients with a 1 % step of the ideal 10 uA reference at 1 us, first with the bypass open
* (settle low), then closed (settle high); tau of each line is the time from the step to 63.2 % of the
* filtered line's change at 16 us. Loads and replica sources as in mirrors.sp.
.include ../lib/corner_tt.inc
.include ../../ip/rudbias_mirrors.sp
.include ../../ip/rudbias_filter.sp
.options method=gear reltol=1e-4 rshunt=1e12

VDD VDD 0 {vdd}
Iref VDD nb pulse(10u 10.1u 1u 10n 10n 1 2)
Vst settle 0 0
Vstb settle_b VDD 0
Xfn nb nbf 0 VDD 0 settle settle_b rudbias_filter
Xfp pb pbf VDD VDD 0 settle settle_b rudbias_filter
Xmir VDD 0 nb pb nbf pbf msn msp s0 s1 s2 s3 s4 p5 p6 p7 r0 r1 r2 r3 r4 r5 r6 r7 rudbias_mirrors
Vmsn msn 0 1.5
Vmsp msp 0 1.5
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
XL1 s1 VDD 0 sinkload mult=2
XL2 s2 VDD 0 sinkload mult=2
XL3 s3 VDD 0 sinkload mult=2
XL4 s4 VDD 0 sinkload mult=4
XL5 p5 VDD 0 srcload mult=2
XL6 p6 VDD 0 srcload mult=1
XL7 p7 VDD 0 srcload mult=1
Vr0 r0 0 1.5
Vr1 r1 0 1.5
Vr2 r2 0 1.5
Vr3 r3 0 1.5
Vr4 r4 0 1.5
Vr5 r5 0 1.5
Vr6 r6 0 1.5
Vr7 r7 0 1.5
* stand-in for the start-up block's pull on pb (see mirrors.sp): under 1 pA at the working point
Bkick pb 0 i = 2.5u*(1 + tanh((v(pb) - v(VDD) + 0.9)/0.04))

.control
set num_threads=1
* bypass open (settle low)
tran 20n 16u
  meas tran n0 find v(nbf) at=0.99u
  meas tran n1 find v(nbf) at=16u
  meas tran p0 find v(pbf) at=0.99u
  meas tran p1 find v(pbf) at=16u
  meas tran nb0 find v(nb) at=0.99u
  meas tran pb0 find v(pb) at=0.99u
  let nt = n0 + 0.632*(n1 - n0)
  let pt = p0 + 0.632*(p1 - p0)
  meas tran tn when v(nbf)=nt cross=1
  meas tran tp when v(pbf)=pt cross=1
  let taun = (tn - 1u)*1e6
  let taup = (tp - 1u)*1e6
  let dn = (n1 - n0)*1e3
  let dp = (p1 - p0)*1e3
echo "tau_nbf_us_bypass_open = $&taun"
echo "tau_pbf_us_bypass_open = $&taup"
echo "step_nbf_mv = $&dn"
echo "step_pbf_mv = $&dp"
* bypass closed (settle high)
let vdd0 = v(vdd)[0]
let vddm = -vdd0
alter vst dc = $&vdd0
alter vstb dc = $&vddm
  tran 20n 16u
  meas tran n0 find v(nbf) at=0.99u
  meas tran n1 find v(nbf) at=16u
  meas tran p0 find v(pbf) at=0.99u
  meas tran p1 find v(pbf) at=16u
  meas tran nb0 find v(nb) at=0.99u
  meas tran pb0 find v(pb) at=0.99u
  let nt = n0 + 0.632*(n1 - n0)
  let pt = p0 + 0.632*(p1 - p0)
  meas tran tn when v(nbf)=nt cross=1
  meas tran tp when v(pbf)=pt cross=1
  let taun = (tn - 1u)*1e6
  let taup = (tp - 1u)*1e6
  let dn = (n1 - n0)*1e3
  let dp = (p1 - p0)*1e3
echo "tau_nbf_us_bypass_closed = $&taun"
echo "tau_pbf_us_bypass_closed = $&taup"
echo "nb_v = $&nb0"
echo "pb_v = $&pb0"
.endc
.end
