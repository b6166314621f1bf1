rudbias model block run: the core's output current against the supply, and its noise
* Block run of bench `model` (benches/model_bench.py), one corner. The core is the run's own rudbias_core
* ($SIGNOFF_NETLIST: the drawn core's C-only extraction), with the start-up block that loads its sense
* and kick nets in the top cell (rudbias_startup, schematic). Bench elements are ideal: nb is held at
* @VNB@ V (about master_n's level) by Vnb; the start-up block's other inputs sit where the running IP
* holds them (msn near VSS and msp near VDD, each copy in triode against its 8 Mohm load; pb at
* master_p's level below VDD), so its detectors read current and its pulls are off. The operating
* point starts from .nodeset guesses on the core's own nets, and benches/model_bench.py refuses a run
* whose nb current is not near the designed 10 uA.
* Written to core.txt: i.nb (A, into the held nb), the levels of sense and kick, ac columns at 100 Hz and 1 MHz of the nb current
* with 1 V on VDD (dIref/dVDD) and with 1 V on nb (the core's own output admittance), and the noise
* current into nb at 1 MHz (A/rtHz, from .noise through a 1 ohm CCVS).
.options method=gear reltol=1e-4
Vdd VDD 0 dc {vdd} ac 0
Xc VDD 0 nb kick sense rudbias_core
Vnb dnb 0 dc @VNB@ ac 0
Vm nb dnb 0
Xst VDD 0 sense kick nb msn msp pbs settle settle_b rudbias_startup
Vmsn msn 0 dc 0.06
Vmsp msp VDD dc -0.06
Vpbs pbs VDD dc -1.25
Hn hn 0 Vm 1
.nodeset v(sense)=@VSENSE@ v(kick)=@VKICK@ v(xc.ng)=1.0 v(xc.ncb)=@VNCB@ v(xc.pcb)=@VPCB@
.control
set num_threads=1
op
let ii = i(vm)
echo "i.nb $&ii" > core.txt
let vs = v(sense)
echo "v.sense $&vs" >> core.txt
let vk = v(kick)
echo "v.kick $&vk" >> core.txt
alter vdd acmag = 1
ac lin 1 100 100
let g = i(vm)
let gr = real(g)
let gi = imag(g)
echo "dd.100.re $&gr" >> core.txt
echo "dd.100.im $&gi" >> core.txt
ac lin 1 1meg 1meg
let g = i(vm)
let gr = real(g)
let gi = imag(g)
echo "dd.1meg.re $&gr" >> core.txt
echo "dd.1meg.im $&gi" >> core.txt
alter vdd acmag = 0
alter vnb acmag = 1
ac lin 1 1meg 1meg
let g = i(vm)
let gr = real(g)
let gi = imag(g)
echo "nb.1meg.re $&gr" >> core.txt
echo "nb.1meg.im $&gi" >> core.txt
alter vnb acmag = 0
noise v(hn) vdd lin 1 1meg 1meg
let nn = onoise_spectrum
echo "noise.nb $&nn" >> core.txt
.endc
.end
