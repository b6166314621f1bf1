* Block bench of the ATEST pad with the IP unpowered: rudbias_dec + rudbias_mux, VDD and VDDD held at
* 0 V (supplies off, low impedance), the tester's force swept from 0 to 1.5 V through its 50 ohm.
* What it answers: the current that ATEST carries with VDD off (positive: into the pad), for the
* datasheet's tester procedure.
* With VDD at 0 every mux gate node sits at 0 V, so each ATEST PMOS (gate AP at 0 V) turns on once the
* pad rises past its threshold, and its ATEST-side p+ junction in the n-well (VDD) forward-biases; the
* replica side reaches VDD (0 V) through the sink dump PMOS (gate DP at 0 V) and the source replicas'
* PMOS drain junctions. Replica stand-ins as in benches/blocks/mux.sp with their reference currents off
* (the real replicas' gates sit at 0 V too); their drain junctions are smaller than the array's.
* Figures: atest_ua_at_<v> (pad current in uA at a forced 0.2, 0.3, 0.4, 0.5, 1.0 and 1.5 V), and the
* forced voltage at which the pad current first reaches 1 uA and 100 uA (v_at_1ua, v_at_100ua).
* Run from build/blocks/atest_off (the kit's .spiceinit there): make block B=atest_off
.include ../lib/corner_tt.inc
.include sg13g2_stdcell.spice
.include ../../ip/rudbias_dec.sp
.include ../../ip/rudbias_mux.sp
.options method=gear reltol=1e-4

* supplies off: held at 0 V
VVDD  VDD 0 0
VVDDD VDDD 0 0
* tester on ATEST: force VT through 50 ohm (cable capacitance plays no part at DC)
VT   tf 0 0
RT   tf cab 50
VAT  cab ATEST 0
* digital inputs from the tester, also off
RTE  TEST_EN 0 1k
RS0  SEL0 0 1k
RS1  SEL1 0 1k
RS2  SEL2 0 1k

Xdec VDDD 0 TEST_EN SEL0 SEL1 SEL2 en0 en1 en2 en3 en4 en5 en6 en7 rudbias_dec
* settle_b on VDD, at 0 V like every start-up node of the unpowered IP
Xmux VDD 0 VDDD VDD en0 en1 en2 en3 en4 en5 en6 en7 rep0 rep1 rep2 rep3 rep4 rep5 rep6 rep7 ATEST
+ rudbias_mux

* replica stand-ins (mirror output devices with their gates at 0 V)
XO0 rep0 0 0 0 sg13_hv_nmos w=2u l=2u
XO1 rep1 0 0 0 sg13_hv_nmos w=2u l=2u
XO2 rep2 0 0 0 sg13_hv_nmos w=2u l=2u
XO3 rep3 0 0 0 sg13_hv_nmos w=2u l=2u
XO4 rep4 0 0 0 sg13_hv_nmos w=2u l=2u
XO5 rep5 VDD VDD VDD sg13_hv_pmos w=2u l=2u
XO6 rep6 VDD VDD VDD sg13_hv_pmos w=2u l=2u
XO7 rep7 VDD VDD VDD sg13_hv_pmos w=2u l=2u

.control
set num_threads=1
dc VT 0 1.51 0.005
let ipad = i(VAT)
let nfail = 0
foreach v 0.2 0.3 0.4 0.5 1.0 1.5
  unlet m
  let m = -999
  meas dc m find ipad at=$v
  if m = -999
    let nfail = nfail + 1
  end
  let mu = 1e6 * m
  echo "atest_ua_at_$v = $&mu"
end
let v1 = -999
let v100 = -999
meas dc v1 when ipad=1u rise=1
meas dc v100 when ipad=100u rise=1
echo "v_at_1ua = $&v1"
echo "v_at_100ua = $&v100"
echo "meas_failures = $&nfail"
.endc
.end
