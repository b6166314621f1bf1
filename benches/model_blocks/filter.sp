rudbias model block run: the two gate-line filters as the top cell wires them
* Block run of bench `model` (benches/model_bench.py), one corner. The filters are the run's own rudbias_filter
* ($SIGNOFF_NETLIST, schematic), wired as in ip/rudbias.sp: the sink line's with RAIL = VSS, the source
* line's with RAIL = VDD; bypass open (settle at VSS, settle_b at VDD), as after start-up. Each IN and
* OUT is held by a source at the array block run's line level, referred to its rail: the sink filter's
* to VSS, the source filter's to VDD (so they follow VDD in the column dd).
* Columns at 100 Hz and 1 MHz: dd (1 V on VDD) and out (1 V on both OUT holds). Written to filter.txt:
* the currents i(V) of the holds (into each source's + node), real and imaginary parts.
.options method=gear reltol=1e-4
Vdd VDD 0 dc {vdd} ac 0
Vst settle 0 0
Vstb settle_b VDD 0
Xfn in_n out_n 0 VDD 0 settle settle_b rudbias_filter
Xfp in_p out_p VDD VDD 0 settle settle_b rudbias_filter
Vin_n in_n 0 dc @VNB@
Vout_n out_n 0 dc @VNB@ ac 0
Vin_p in_p VDD dc @UPB@
Vout_p out_p VDD dc @UPB@ ac 0
.control
set num_threads=1
op
alter vdd acmag = 1
ac lin 1 100 100
let gr = real(i(vin_n))
let gi = imag(i(vin_n))
echo "dd.100.vin_n.re $&gr" >> filter.txt
echo "dd.100.vin_n.im $&gi" >> filter.txt
let gr = real(i(vout_n))
let gi = imag(i(vout_n))
echo "dd.100.vout_n.re $&gr" >> filter.txt
echo "dd.100.vout_n.im $&gi" >> filter.txt
let gr = real(i(vin_p))
let gi = imag(i(vin_p))
echo "dd.100.vin_p.re $&gr" >> filter.txt
echo "dd.100.vin_p.im $&gi" >> filter.txt
let gr = real(i(vout_p))
let gi = imag(i(vout_p))
echo "dd.100.vout_p.re $&gr" >> filter.txt
echo "dd.100.vout_p.im $&gi" >> filter.txt
ac lin 1 1meg 1meg
let gr = real(i(vin_n))
let gi = imag(i(vin_n))
echo "dd.1meg.vin_n.re $&gr" >> filter.txt
echo "dd.1meg.vin_n.im $&gi" >> filter.txt
let gr = real(i(vout_n))
let gi = imag(i(vout_n))
echo "dd.1meg.vout_n.re $&gr" >> filter.txt
echo "dd.1meg.vout_n.im $&gi" >> filter.txt
let gr = real(i(vin_p))
let gi = imag(i(vin_p))
echo "dd.1meg.vin_p.re $&gr" >> filter.txt
echo "dd.1meg.vin_p.im $&gi" >> filter.txt
let gr = real(i(vout_p))
let gi = imag(i(vout_p))
echo "dd.1meg.vout_p.re $&gr" >> filter.txt
echo "dd.1meg.vout_p.im $&gi" >> filter.txt
alter vdd acmag = 0
alter vout_n acmag = 1
alter vout_p acmag = 1
ac lin 1 100 100
let gr = real(i(vin_n))
let gi = imag(i(vin_n))
echo "out.100.vin_n.re $&gr" >> filter.txt
echo "out.100.vin_n.im $&gi" >> filter.txt
let gr = real(i(vout_n))
let gi = imag(i(vout_n))
echo "out.100.vout_n.re $&gr" >> filter.txt
echo "out.100.vout_n.im $&gi" >> filter.txt
let gr = real(i(vin_p))
let gi = imag(i(vin_p))
echo "out.100.vin_p.re $&gr" >> filter.txt
echo "out.100.vin_p.im $&gi" >> filter.txt
let gr = real(i(vout_p))
let gi = imag(i(vout_p))
echo "out.100.vout_p.re $&gr" >> filter.txt
echo "out.100.vout_p.im $&gi" >> filter.txt
ac lin 1 1meg 1meg
let gr = real(i(vin_n))
let gi = imag(i(vin_n))
echo "out.1meg.vin_n.re $&gr" >> filter.txt
echo "out.1meg.vin_n.im $&gi" >> filter.txt
let gr = real(i(vout_n))
let gi = imag(i(vout_n))
echo "out.1meg.vout_n.re $&gr" >> filter.txt
echo "out.1meg.vout_n.im $&gi" >> filter.txt
let gr = real(i(vin_p))
let gi = imag(i(vin_p))
echo "out.1meg.vin_p.re $&gr" >> filter.txt
echo "out.1meg.vin_p.im $&gi" >> filter.txt
let gr = real(i(vout_p))
let gi = imag(i(vout_p))
echo "out.1meg.vout_p.re $&gr" >> filter.txt
echo "out.1meg.vout_p.im $&gi" >> filter.txt
.endc
.end
