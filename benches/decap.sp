rudbias decap: the decoupling block alone against its bonds, .ac
* Xdie: each supply through its bond (package side at AC ground), 1 A AC into the die's node, so
* v(dvdd) and v(dvddd) are the impedances seen there. Xblk: the block's ports driven by 1 V AC, so its
* impedance at 1 GHz reads as a series R and C. Figures: the peak impedance at each die node from 10 MHz
* to 30 GHz; worst_peak_ratio, the larger peak over the design's sqrt(L/C), 7.07 ohm (1 nH, 20 pF) on VDD
* and 10 ohm (1 nH, 10 pF) on VDDD; at 1 GHz, the block's R and C on each supply and the resonance with
* the bond (1 nH against C and the 0.3 pF pad).
.include ip/rudbias_decap.sp
.include benches/lib/harness.sp
Vp   pvdd  0 {vdd}
Vpd  pvddd 0 {vddd}
Xbv  pvdd  dvdd  rb_bond
Xbd  pvddd dvddd rb_bond
Xdie dvdd 0 dvddd rudbias_decap
Iv   0 dvdd  dc 0 ac 1
Id   0 dvddd dc 0 ac 1
Vbv  bvdd  0 dc {vdd}  ac 1
Vbd  bvddd 0 dc {vddd} ac 1
Xblk bvdd 0 bvddd rudbias_decap
.control
set num_threads=1
save v(dvdd) v(dvddd) i(Vbv) i(Vbd)
ac dec 200 1e7 3e10
let zpk_vdd = vecmax(mag(v(dvdd)))
let zpk_vddd = vecmax(mag(v(dvddd)))
ac lin 1 1e9 1e9
let w = 2*pi*1e9
let ratio_vdd = ac1.zpk_vdd/sqrt(1e-9/20e-12)
let ratio_vddd = ac1.zpk_vddd/sqrt(1e-9/10e-12)
let worst = ratio_vdd
if ratio_vddd > worst
  let worst = ratio_vddd
end
echo "zpk_vdd_ohm = $&ac1.zpk_vdd"
echo "zpk_vddd_ohm = $&ac1.zpk_vddd"
echo "worst_peak_ratio = $&worst"
* the block's own R and C, where any current flows into its port (none where nothing hangs on it)
let yv = mag(i(Vbv))
let yd = mag(i(Vbd))
if yv > 0
  let zv = -1/i(Vbv)
  let r_vdd = real(zv)
  let cp_vdd = -1e12/(w*imag(zv))
  let f0_vdd = 1/(2*pi*sqrt(1e-9*(cp_vdd*1e-12 + 0.3e-12)))/1e9
  echo "r_vdd_ohm = $&r_vdd"
  echo "c_vdd_pf = $&cp_vdd"
  echo "f0_vdd_ghz = $&f0_vdd"
else
  echo "no current into the block's VDD port at 1 GHz"
end
if yd > 0
  let zd = -1/i(Vbd)
  let r_vddd = real(zd)
  let cp_vddd = -1e12/(w*imag(zd))
  let f0_vddd = 1/(2*pi*sqrt(1e-9*(cp_vddd*1e-12 + 0.3e-12)))/1e9
  echo "r_vddd_ohm = $&r_vddd"
  echo "c_vddd_pf = $&cp_vddd"
  echo "f0_vddd_ghz = $&f0_vddd"
else
  echo "no current into the block's VDDD port at 1 GHz"
end
.endc
.end
