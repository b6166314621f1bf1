rudbias model block run: the output mirror array as a multiport, and schematic copies of its cells
* Block run of bench `model` (benches/model_bench.py), one corner. The array is the run's own rudbias_mirrors
* ($SIGNOFF_NETLIST: the drawn array's C-only extraction), so every admittance read here carries its
* wiring capacitance. Bench elements are ideal: Iref into nb is an ideal current source of the core's
* current at this corner (from the core block run), and the ports are held by bias tees.
* Ports nb, pb, nbf, pbf and the eight pins: DC through a 1e7 H choke (nbf from nb, pbf from pb, each pin
* from its bias-diode load as in benches/lib/loads_*.inc), AC held by 1 mF to a driver source V<port>.
* Port voltages are rail-referred: nb, nbf and the source pins to VSS (0), pb, pbf and the sink pins to
* VDD (their drivers follow VDD in the column dd). Replicas sit on their dump rails (sink replicas on
* VDD, source replicas on VSS), as with the test mux deselected. msn and msp go to the start-up block
* (rudbias_startup, schematic) as in the top cell: their 8 Mohm loads leave both sense copies in triode,
* so they couple nb and pb to nodes that move; its sense and kick inputs are held at the core block
* run's levels, referred to VDD.
* Columns, .ac 1 Hz to 100 MHz, 10 a decade: dd (VDD with every port at its rail), nb, pb, nbf, pbf
* (that port alone, 1 V). The bias tees are sized for the solver: with 1 F and 1e9 H the 1 MHz point of a
* sweep from 100 Hz read pbf's coupling 20 % off a fresh single-point .ac; with 1 mF and 1e7 H the sweep
* and the single point agree to 0.05 %. Written: col_<c>.txt, the drivers' currents i(V<port>) as ngspice gives them
* (into the driver's + node): benches/model_bench.py turns them into currents into the array and output currents.
* Copies (schematic rudbias_rgcn / rudbias_rgcp, on bench VCVS copies of the live lines, so that they
* load nothing): c_s50 (a 50 uA sink, n=10), c_p50 (a 50 uA source, n=50), c_mn, c_fd, c_mp (master_n,
* feeder, master_p). Written to op.txt: port voltages, pin currents, and each copy's device gm, gds,
* cgg; noise of c_s50 and c_mn at 1 MHz (A/rtHz) from .noise to noise.txt.
.include @CELLCOPIES@
.options method=gear reltol=1e-4
Vdd VDD 0 dc {vdd} ac 0
Iref VDD nb dc @IREF@
Xmir VDD 0 nb pb nbf pbf msn msp s0 s1 s2 s3 s4 p5 p6 p7 r0 r1 r2 r3 r4 r5 r6 r7 rudbias_mirrors
* gate lines: nb and pb are the masters' own nodes (DC from Iref and the feeder); nbf, pbf from them
Cnb nb dnb 1m
Vnb dnb 0 dc 0 ac 0
Lnbf nb nbf 1e7
Cnbf nbf dnbf 1m
Vnbf dnbf 0 dc 0 ac 0
Cpb pb dpb 1m
Vpb dpb 0 dc 0 ac 0
Lpbf pb pbf 1e7
Cpbf pbf dpbf 1m
Vpbf dpbf 0 dc 0 ac 0
* pins: each through a 0 V meter Vm<pin> and a 1e9 H choke into its bias-diode load as in the test bed
* (benches/lib/loads_sinks.inc, loads_sources.inc); AC held by 1 F from the pin to its driver V<pin>
Vms0 s0 ms0 0
Lcs0 ms0 ls0 1e7
XLs0 ls0 ls0 VDD VDD sg13_hv_pmos w=20u l=1u
Chs0 s0 ds0 1m
Vs0 ds0 0 dc 0 ac 0
Vms1 s1 ms1 0
Lcs1 ms1 ls1 1e7
XLs1 ls1 ls1 VDD VDD sg13_hv_pmos w=20u l=1u
Chs1 s1 ds1 1m
Vs1 ds1 0 dc 0 ac 0
Vms2 s2 ms2 0
Lcs2 ms2 ls2 1e7
XLs2 ls2 ls2 VDD VDD sg13_hv_pmos w=20u l=1u
Chs2 s2 ds2 1m
Vs2 ds2 0 dc 0 ac 0
Vms3 s3 ms3 0
Lcs3 ms3 ls3 1e7
XLs3 ls3 ls3 VDD VDD sg13_hv_pmos w=20u l=1u
Chs3 s3 ds3 1m
Vs3 ds3 0 dc 0 ac 0
Vms4 s4 ms4 0
Lcs4 ms4 ls4 1e7
XLs4 ls4 ls4 VDD VDD sg13_hv_pmos w=40u l=1u
Chs4 s4 ds4 1m
Vs4 ds4 0 dc 0 ac 0
Vmp5 p5 mp5 0
Lcp5 mp5 lp5 1e7
XLp5 lp5 lp5 0 0 sg13_hv_nmos w=10u l=1u
Chp5 p5 dp5 1m
Vp5 dp5 0 dc 0 ac 0
Vmp6 p6 mp6 0
Lcp6 mp6 lp6 1e7
XLp6 lp6 lp6 0 0 sg13_hv_nmos w=4u l=1u
Chp6 p6 dp6 1m
Vp6 dp6 0 dc 0 ac 0
Vmp7 p7 mp7 0
Lcp7 mp7 lp7 1e7
XLp7 lp7 lp7 0 0 sg13_hv_nmos w=4u l=1u
Chp7 p7 dp7 1m
Vp7 dp7 0 dc 0 ac 0
* replicas on their dump rails, start-up sense copies on fixed levels
Vr0 r0 VDD 0
Vr1 r1 VDD 0
Vr2 r2 VDD 0
Vr3 r3 VDD 0
Vr4 r4 VDD 0
Vr5 r5 0 0
Vr6 r6 0 0
Vr7 r7 0 0
* the start-up block's nb input (its ceiling and window devices) on a VCVS copy of nb, so that it reads
* nb's level but loads nothing here: the core's block run carries those devices on nb, and with them here
* as well the model counted their coupling from VDD into nb twice (model_agreement 4.9 dB at tt on the
* sinks; docs/failures.md)
Enbc nbc 0 nb 0 1
Xst VDD 0 sense kick nbc msn msp pb settle settle_b rudbias_startup
Vsense sense VDD dc @USENSE@
Vkick kick VDD dc @UKICK@
* ---- schematic copies on VCVS copies of the live lines (no load on the array) ----
Ecnb cnb 0 nb 0 1
Ecpb cpb 0 pb 0 1
Ecnbf cnbf 0 nbf 0 1
Ecpbf cpbf 0 pbf 0 1
Ecs0 cs0 0 s0 0 1
Ecp5 cp5 0 p5 0 1
Xc_s50 ds50 cnbf xs50 xs50 cpb VDD 0 rudbias_rgcn n=10
Vc_s50 cs0 ds50 0
Xc_p50 dp50 cpbf xp50 xp50 cnb VDD 0 rudbias_rgcp n=50
Vc_p50 dp50 cp5 0
Xc_mn dmn cnb xmn xmn cpb VDD 0 rudbias_rgcn n=2
Vc_mn cnb dmn 0
Xc_fd dfd cnb xfd xfd cpb VDD 0 rudbias_rgcn n=2
Vc_fd cpb dfd 0
Xc_mp dmp cpb xmp xmp cnb VDD 0 rudbias_rgcp n=10
Vc_mp dmp cpb 0
Hn_s50 hn_s50 0 Vc_s50 1
Hn_mn hn_mn 0 Vc_mn 1
.nodeset v(msn)=0.06 v(msp)=@VMSP0@ v(nb)=@VNB0@ v(pb)=@VPB0@ v(nbf)=@VNB0@ v(pbf)=@VPB0@
.control
set num_threads=1
op
let vnb = v(nb)
let vpb = v(pb)
let vnbf = v(nbf)
let vpbf = v(pbf)
echo "v.nb $&vnb" > op.txt
echo "v.pb $&vpb" >> op.txt
echo "v.nbf $&vnbf" >> op.txt
echo "v.pbf $&vpbf" >> op.txt
let vv = v(vdd)
echo "v.vdd $&vv" >> op.txt
let ii = -i(vms0)
echo "i.s0 $&ii" >> op.txt
let ii = -i(vms1)
echo "i.s1 $&ii" >> op.txt
let ii = -i(vms2)
echo "i.s2 $&ii" >> op.txt
let ii = -i(vms3)
echo "i.s3 $&ii" >> op.txt
let ii = -i(vms4)
echo "i.s4 $&ii" >> op.txt
let ii = i(vmp5)
echo "i.p5 $&ii" >> op.txt
let ii = i(vmp6)
echo "i.p6 $&ii" >> op.txt
let ii = i(vmp7)
echo "i.p7 $&ii" >> op.txt
let vx = v(xs50)
echo "v.x_s50 $&vx" >> op.txt
let vx = v(xp50)
echo "v.x_p50 $&vx" >> op.txt
let ic = i(vc_s50)
echo "i.c_s50 $&ic" >> op.txt
let ic = i(vc_p50)
echo "i.c_p50 $&ic" >> op.txt
let pv = @n.xc_s50.xm1.nsg13_hv_nmos[gm]
echo "dev.s50.xm1.gm $&pv" >> op.txt
let pv = @n.xc_s50.xm1.nsg13_hv_nmos[gds]
echo "dev.s50.xm1.gds $&pv" >> op.txt
let pv = @n.xc_s50.xm1.nsg13_hv_nmos[cgg]
echo "dev.s50.xm1.cgg $&pv" >> op.txt
let pv = @n.xc_s50.xm2.nsg13_hv_nmos[gm]
echo "dev.s50.xm2.gm $&pv" >> op.txt
let pv = @n.xc_s50.xm2.nsg13_hv_nmos[gds]
echo "dev.s50.xm2.gds $&pv" >> op.txt
let pv = @n.xc_s50.xm2.nsg13_hv_nmos[cgg]
echo "dev.s50.xm2.cgg $&pv" >> op.txt
let pv = @n.xc_s50.xm3.nsg13_hv_nmos[gm]
echo "dev.s50.xm3.gm $&pv" >> op.txt
let pv = @n.xc_s50.xm3.nsg13_hv_nmos[gds]
echo "dev.s50.xm3.gds $&pv" >> op.txt
let pv = @n.xc_s50.xm3.nsg13_hv_nmos[cgg]
echo "dev.s50.xm3.cgg $&pv" >> op.txt
let pv = @n.xc_s50.xm4.nsg13_hv_pmos[gds]
echo "dev.s50.xm4.gds $&pv" >> op.txt
let pv = @n.xc_mn.xm1.nsg13_hv_nmos[gm]
echo "dev.mn.xm1.gm $&pv" >> op.txt
let pv = @n.xc_mn.xm1.nsg13_hv_nmos[gds]
echo "dev.mn.xm1.gds $&pv" >> op.txt
let pv = @n.xc_mn.xm1.nsg13_hv_nmos[cgg]
echo "dev.mn.xm1.cgg $&pv" >> op.txt
let pv = @n.xc_mn.xm2.nsg13_hv_nmos[gm]
echo "dev.mn.xm2.gm $&pv" >> op.txt
let pv = @n.xc_mn.xm2.nsg13_hv_nmos[gds]
echo "dev.mn.xm2.gds $&pv" >> op.txt
let pv = @n.xc_mn.xm2.nsg13_hv_nmos[cgg]
echo "dev.mn.xm2.cgg $&pv" >> op.txt
let pv = @n.xc_mn.xm3.nsg13_hv_nmos[gm]
echo "dev.mn.xm3.gm $&pv" >> op.txt
let pv = @n.xc_mn.xm3.nsg13_hv_nmos[gds]
echo "dev.mn.xm3.gds $&pv" >> op.txt
let pv = @n.xc_mn.xm3.nsg13_hv_nmos[cgg]
echo "dev.mn.xm3.cgg $&pv" >> op.txt
let pv = @n.xc_mn.xm4.nsg13_hv_pmos[gds]
echo "dev.mn.xm4.gds $&pv" >> op.txt
let pv = @n.xc_fd.xm1.nsg13_hv_nmos[gm]
echo "dev.fd.xm1.gm $&pv" >> op.txt
let pv = @n.xc_fd.xm1.nsg13_hv_nmos[gds]
echo "dev.fd.xm1.gds $&pv" >> op.txt
let pv = @n.xc_fd.xm1.nsg13_hv_nmos[cgg]
echo "dev.fd.xm1.cgg $&pv" >> op.txt
let pv = @n.xc_fd.xm2.nsg13_hv_nmos[gm]
echo "dev.fd.xm2.gm $&pv" >> op.txt
let pv = @n.xc_fd.xm2.nsg13_hv_nmos[gds]
echo "dev.fd.xm2.gds $&pv" >> op.txt
let pv = @n.xc_fd.xm2.nsg13_hv_nmos[cgg]
echo "dev.fd.xm2.cgg $&pv" >> op.txt
let pv = @n.xc_fd.xm3.nsg13_hv_nmos[gm]
echo "dev.fd.xm3.gm $&pv" >> op.txt
let pv = @n.xc_fd.xm3.nsg13_hv_nmos[gds]
echo "dev.fd.xm3.gds $&pv" >> op.txt
let pv = @n.xc_fd.xm3.nsg13_hv_nmos[cgg]
echo "dev.fd.xm3.cgg $&pv" >> op.txt
let pv = @n.xc_fd.xm4.nsg13_hv_pmos[gds]
echo "dev.fd.xm4.gds $&pv" >> op.txt
let pv = @n.xc_p50.xm1.nsg13_hv_pmos[gm]
echo "dev.p50.xm1.gm $&pv" >> op.txt
let pv = @n.xc_p50.xm1.nsg13_hv_pmos[gds]
echo "dev.p50.xm1.gds $&pv" >> op.txt
let pv = @n.xc_p50.xm1.nsg13_hv_pmos[cgg]
echo "dev.p50.xm1.cgg $&pv" >> op.txt
let pv = @n.xc_p50.xm2.nsg13_hv_pmos[gm]
echo "dev.p50.xm2.gm $&pv" >> op.txt
let pv = @n.xc_p50.xm2.nsg13_hv_pmos[gds]
echo "dev.p50.xm2.gds $&pv" >> op.txt
let pv = @n.xc_p50.xm2.nsg13_hv_pmos[cgg]
echo "dev.p50.xm2.cgg $&pv" >> op.txt
let pv = @n.xc_p50.xm3.nsg13_hv_pmos[gm]
echo "dev.p50.xm3.gm $&pv" >> op.txt
let pv = @n.xc_p50.xm3.nsg13_hv_pmos[gds]
echo "dev.p50.xm3.gds $&pv" >> op.txt
let pv = @n.xc_p50.xm3.nsg13_hv_pmos[cgg]
echo "dev.p50.xm3.cgg $&pv" >> op.txt
let pv = @n.xc_p50.xm4.nsg13_hv_nmos[gds]
echo "dev.p50.xm4.gds $&pv" >> op.txt
let pv = @n.xc_mp.xm1.nsg13_hv_pmos[gm]
echo "dev.mp.xm1.gm $&pv" >> op.txt
let pv = @n.xc_mp.xm1.nsg13_hv_pmos[gds]
echo "dev.mp.xm1.gds $&pv" >> op.txt
let pv = @n.xc_mp.xm1.nsg13_hv_pmos[cgg]
echo "dev.mp.xm1.cgg $&pv" >> op.txt
let pv = @n.xc_mp.xm2.nsg13_hv_pmos[gm]
echo "dev.mp.xm2.gm $&pv" >> op.txt
let pv = @n.xc_mp.xm2.nsg13_hv_pmos[gds]
echo "dev.mp.xm2.gds $&pv" >> op.txt
let pv = @n.xc_mp.xm2.nsg13_hv_pmos[cgg]
echo "dev.mp.xm2.cgg $&pv" >> op.txt
let pv = @n.xc_mp.xm3.nsg13_hv_pmos[gm]
echo "dev.mp.xm3.gm $&pv" >> op.txt
let pv = @n.xc_mp.xm3.nsg13_hv_pmos[gds]
echo "dev.mp.xm3.gds $&pv" >> op.txt
let pv = @n.xc_mp.xm3.nsg13_hv_pmos[cgg]
echo "dev.mp.xm3.cgg $&pv" >> op.txt
let pv = @n.xc_mp.xm4.nsg13_hv_nmos[gds]
echo "dev.mp.xm4.gds $&pv" >> op.txt
* column dd: VDD, and every VDD-referred port with it
alter vdd acmag = 1
alter vpb acmag = 1
alter vpbf acmag = 1
alter vs0 acmag = 1
alter vs1 acmag = 1
alter vs2 acmag = 1
alter vs3 acmag = 1
alter vs4 acmag = 1
ac dec 10 1 100meg
wrdata col_dd.txt i(vnb) i(vpb) i(vnbf) i(vpbf) i(vs0) i(vs1) i(vs2) i(vs3) i(vs4) i(vp5) i(vp6) i(vp7)
alter vdd acmag = 0
alter vpb acmag = 0
alter vpbf acmag = 0
alter vs0 acmag = 0
alter vs1 acmag = 0
alter vs2 acmag = 0
alter vs3 acmag = 0
alter vs4 acmag = 0
alter vnb acmag = 1
ac dec 10 1 100meg
wrdata col_nb.txt i(vnb) i(vpb) i(vnbf) i(vpbf) i(vs0) i(vs1) i(vs2) i(vs3) i(vs4) i(vp5) i(vp6) i(vp7)
alter vnb acmag = 0
alter vpb acmag = 1
ac dec 10 1 100meg
wrdata col_pb.txt i(vnb) i(vpb) i(vnbf) i(vpbf) i(vs0) i(vs1) i(vs2) i(vs3) i(vs4) i(vp5) i(vp6) i(vp7)
alter vpb acmag = 0
alter vnbf acmag = 1
ac dec 10 1 100meg
wrdata col_nbf.txt i(vnb) i(vpb) i(vnbf) i(vpbf) i(vs0) i(vs1) i(vs2) i(vs3) i(vs4) i(vp5) i(vp6) i(vp7)
alter vnbf acmag = 0
alter vpbf acmag = 1
ac dec 10 1 100meg
wrdata col_pbf.txt i(vnb) i(vpb) i(vnbf) i(vpbf) i(vs0) i(vs1) i(vs2) i(vs3) i(vs4) i(vp5) i(vp6) i(vp7)
alter vpbf acmag = 0
noise v(hn_s50) vdd lin 1 1meg 1meg
let nn = onoise_spectrum
echo "noise.c_s50 $&nn" > noise.txt
noise v(hn_mn) vdd lin 1 1meg 1meg
let nn = onoise_spectrum
echo "noise.c_mn $&nn" >> noise.txt
.endc
.end
