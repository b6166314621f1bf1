rudbias mirrors_compliance: sink compliance of the output mirror array alone, nb fed by 10 uA
* The array (the drawn and extracted rudbias_mirrors under signoff, or its schematic) is fed as in the IP
* at DC: a 10 uA bench current into nb (the core's copy), nbf tied to nb and pbf to pb (each filter's
* rhigh carries only gate current, so at DC the filtered lines sit on the master nodes). A bench source
* stands in for the start-up block on pb: it pulls up to 5 uA from pb while pb is above VDD - 0.9 V and
* under 1 pA at the working point (pb = VDD - 1.25 V at tt); rshunt (1 Tohm on every node) lets the
* operating point converge by source stepping. The start-up sense outputs msn and msp sit on 1.5 V.
* Loads (architecture section 5): each output pin through a 0 V meter, a 100 ohm wire with 2 x 50 fF,
* into a diode-connected hv device sized like the stage it feeds; replicas on 1.5 V (ATEST). A bench
* offset Esk in series with each sink's load, swept by vctl, moves every sink pin together.
* Prints, for each sink, its current at a 2.0 V pin (uA) and its worst change over pins 1.5 to 3.0 V
* against that value (%), and worst_pct, the largest of the five.
.include ip/rudbias_mirrors.sp
.options method=gear reltol=1e-4 rshunt=1e12

VDD VDD 0 dc {vdd}
Iref VDD nb 10u
Xmir VDD 0 nb pb nb pb msn msp s0 s1 s2 s3 s4 p5 p6 p7 r0 r1 r2 r3 r4 r5 r6 r7 rudbias_mirrors
Vmsn msn 0 1.5
Vmsp msp 0 1.5
Bkick pb 0 i = 2.5u*(1 + tanh((v(pb) - v(VDD) + 0.9)/0.04))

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
XL0 l0 VDD 0 ctl sinkload mult=2
XL1 l1 VDD 0 ctl sinkload mult=2
XL2 l2 VDD 0 ctl sinkload mult=2
XL3 l3 VDD 0 ctl sinkload mult=2
XL4 l4 VDD 0 ctl sinkload mult=4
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

.control
set num_threads=1
save v(s0) v(s1) v(s2) v(s3) v(s4) i(vm0) i(vm1) i(vm2) i(vm3) i(vm4)
* pins from about 1.9 V below the load's diode node to 1.8 V above it: 1.5 to 3.0 V at every corner
dc vctl -2.8 1.8 0.01
let worst = 0
foreach k 0 1 2 3 4
  meas dc c15_$k when v(s$k)=1.5
  meas dc c30_$k when v(s$k)=3.0
  meas dc i20_$k find i(vm$k) when v(s$k)=2.0
  let lo = c15_$k
  let hi = c30_$k
  meas dc imax_$k max i(vm$k) from=$&lo to=$&hi
  meas dc imin_$k min i(vm$k) from=$&lo to=$&hi
  let cmp_$k = 100*max(abs(imax_$k - i20_$k), abs(imin_$k - i20_$k))/abs(i20_$k)
  let i_$k = -1e6*i20_$k
  let worst = max(worst, cmp_$k)
end
echo "isnk50_0_ua = $&i_0"
echo "isnk50_1_ua = $&i_1"
echo "isnk50_2_ua = $&i_2"
echo "isnk50_3_ua = $&i_3"
echo "isnk100_ua = $&i_4"
echo "compliance_isnk50_0_pct = $&cmp_0"
echo "compliance_isnk50_1_pct = $&cmp_1"
echo "compliance_isnk50_2_pct = $&cmp_2"
echo "compliance_isnk50_3_pct = $&cmp_3"
echo "compliance_isnk100_pct = $&cmp_4"
echo "worst_pct = $&worst"
.endc
.end
