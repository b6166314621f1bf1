rudbias stability: phase margin of every regulated-cascode loop, and each M2's saturation margin
* Test mode off. Run by benches/twopass.py on the netlist opened in place (below): pass 1 an .op started
* in the working state by nodesets (benches/lib/seeds.inc, mode 8; the copies' below), pass 2
* .op and .ac from its state, so that each .ac's operating point starts from every node.
* Saturation first (review R3): each bench copy's M2 vds - vdsat (PSP's vdss) from the operating point,
* as m2.<copy>; for the masters VGS(M1) - VGS(M3) - VDSAT(M2). All are read on copies (the extraction's
* devices have no names); the masters' and feeder's must sit at the IP's X and diode voltages.
* Loops, each opened at X / XS by Vp<k> (XS = X + Vp) and Ip<k> into XS; figures.py stability forms
* Middlebrook's T from the two .ac runs and each phase margin (worst_pm_deg):
* - master_n, master_p in place (design review F2): twopass.py runs this deck on a copy of the run's
*   netlist whose M3 gates of Xmn, Xmp sit on xmn_s, xmp_s (benches/inplace.py);
* - feeder, outputs and replicas on bench copies (the IP's own are tied X = XS), hung on the live gate
*   lines and M4 bias with their loads: the feeder into master_p's copy (in place, its opened loop
*   leaves pb - M4 - G2 - X - M1 - pb a positive loop above 1 at ff_hot), outputs into the test bed's
*   wire and bias diode, replicas into the ATEST path (3.3 kohm on-switch, 50 ohm, 20 pF, 1.5 V) or
*   their dump rail (3.3 kohm).
.include benches/lib/harness.sp
.include ip/rudbias.sp
* the copies' cells (schematic, no wiring capacitance); the run's rudbias_mirrors comes first and wins
.include ip/rudbias_mirrors.sp
.include benches/lib/testbed_base.inc
.include benches/lib/loads_sinks.inc
.include benches/lib/loads_sources.inc
.include benches/lib/idle_inputs.inc
.include benches/lib/seeds.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param tvdd=1u mode=8
Vdd vdd_pkg 0 DC {vdd}
* ---- masters' copies, for the M2 margins (loops closed) ----
* master_n fed by a copy of the core's cascoded output pair (XPO, XPCO of rudbias_core)
XPt1 t1 xdut.kick vdd_ip vdd_ip sg13_hv_pmos w=20u l=10u ng=2
XPt2 c_mn xdut.xcore.pcb t1 vdd_ip sg13_hv_pmos w=20u l=3u ng=2
Xc_mn c_mn c_mn x_mn x_mn xdut.pb vdd_ip vss_d rudbias_rgcn n=2
Xc_mp c_mp c_mp x_mp x_mp xdut.nb vdd_ip vss_d rudbias_rgcp n=10
* ---- bench copies, opened at X / XS ----
* feeder on nb into master_p's copy
Xc_fd c_mp xdut.nb x_fd xs_fd xdut.pb vdd_ip vss_d rudbias_rgcn n=2
* sinks on nbf into the front end's PMOS diode through the output wire
Xc_s50 d_s50 xdut.nbf x_s50 xs_s50 xdut.pb vdd_ip vss_d rudbias_rgcn n=10
Xw_s50 d_s50 l_s50 vss_d rb_wire
XMl_s50 l_s50 l_s50 vdd_d vdd_d sg13_hv_pmos w=20u l=1u
Xc_s100 d_s100 xdut.nbf x_s100 xs_s100 xdut.pb vdd_ip vss_d rudbias_rgcn n=20
Xw_s100 d_s100 l_s100 vss_d rb_wire
XMl_s100 l_s100 l_s100 vdd_d vdd_d sg13_hv_pmos w=40u l=1u
* sources on pbf into the front end's NMOS diode through the output wire
Xc_p50 d_p50 xdut.pbf x_p50 xs_p50 xdut.nb vdd_ip vss_d rudbias_rgcp n=50
Xw_p50 d_p50 l_p50 vss_d rb_wire
XMl_p50 l_p50 l_p50 vss_d vss_d sg13_hv_nmos w=10u l=1u
Xc_p20 d_p20 xdut.pbf x_p20 xs_p20 xdut.nb vdd_ip vss_d rudbias_rgcp n=20
Xw_p20 d_p20 l_p20 vss_d rb_wire
XMl_p20 l_p20 l_p20 vss_d vss_d sg13_hv_nmos w=4u l=1u
* replicas: into the ATEST path (a) and into their dump rail (d)
Vtc tc 0 1.5
Rtc tc tcab 50
Ctc tcab 0 20p
Xc_r50a d_r50a xdut.nbf x_r50a xs_r50a xdut.pb vdd_ip vss_d rudbias_rgcn n=1
Rs_r50a d_r50a tcab 3.3k
Xc_r50d d_r50d xdut.nbf x_r50d xs_r50d xdut.pb vdd_ip vss_d rudbias_rgcn n=1
Rs_r50d d_r50d vdd_ip 3.3k
Xc_r100a d_r100a xdut.nbf x_r100a xs_r100a xdut.pb vdd_ip vss_d rudbias_rgcn n=2
Rs_r100a d_r100a tcab 3.3k
Xc_q5a d_q5a xdut.pbf x_q5a xs_q5a xdut.nb vdd_ip vss_d rudbias_rgcp n=5
Rs_q5a d_q5a tcab 3.3k
Xc_q5d d_q5d xdut.pbf x_q5d xs_q5d xdut.nb vdd_ip vss_d rudbias_rgcp n=5
Rs_q5d d_q5d vss_d 3.3k
Xc_q2a d_q2a xdut.pbf x_q2a xs_q2a xdut.nb vdd_ip vss_d rudbias_rgcp n=2
Rs_q2a d_q2a tcab 3.3k
Xc_q2d d_q2d xdut.pbf x_q2d xs_q2d xdut.nb vdd_ip vss_d rudbias_rgcp n=2
Rs_q2d d_q2d vss_d 3.3k
* probes in place
Vpimn xdut.xmir.xmn_s xdut.xmir.xmn dc 0 ac 0
Ipimn 0 xdut.xmir.xmn_s dc 0 ac 0
Vpimp xdut.xmir.xmp_s xdut.xmir.xmp dc 0 ac 0
Ipimp 0 xdut.xmir.xmp_s dc 0 ac 0
* probes on the copies
Vpfd xs_fd x_fd dc 0 ac 0
Ipfd 0 xs_fd dc 0 ac 0
Vps50 xs_s50 x_s50 dc 0 ac 0
Ips50 0 xs_s50 dc 0 ac 0
Vps100 xs_s100 x_s100 dc 0 ac 0
Ips100 0 xs_s100 dc 0 ac 0
Vpp50 xs_p50 x_p50 dc 0 ac 0
Ipp50 0 xs_p50 dc 0 ac 0
Vpp20 xs_p20 x_p20 dc 0 ac 0
Ipp20 0 xs_p20 dc 0 ac 0
Vpr50a xs_r50a x_r50a dc 0 ac 0
Ipr50a 0 xs_r50a dc 0 ac 0
Vpr50d xs_r50d x_r50d dc 0 ac 0
Ipr50d 0 xs_r50d dc 0 ac 0
Vpr100a xs_r100a x_r100a dc 0 ac 0
Ipr100a 0 xs_r100a dc 0 ac 0
Vpq5a xs_q5a x_q5a dc 0 ac 0
Ipq5a 0 xs_q5a dc 0 ac 0
Vpq5d xs_q5d x_q5d dc 0 ac 0
Ipq5d 0 xs_q5d dc 0 ac 0
Vpq2a xs_q2a x_q2a dc 0 ac 0
Ipq2a 0 xs_q2a dc 0 ac 0
Vpq2d xs_q2d x_q2d dc 0 ac 0
Ipq2d 0 xs_q2d dc 0 ac 0
* the copies' seeds, from the state at tt (NMOS cells' X and G2 near VSS, PMOS cells' near VDD)
.nodeset v(t1)={vdd-0.64} v(c_mn)=1.10 v(c_mp)={vdd-1.25} v(tc)=1.5 v(tcab)=1.5
.nodeset v(x_mn)=0.72 v(x_fd)=0.72 v(xs_fd)=0.72 v(xc_mn.g2)=1.63 v(xc_fd.g2)=1.61
.nodeset v(x_mp)={vdd-0.81} v(xc_mp.g2)={vdd-1.89}
.nodeset v(x_s50)=0.72 v(xs_s50)=0.72 v(xc_s50.g2)=1.61 v(d_s50)={vdd-1.05} v(l_s50)={vdd-1.05}
.nodeset v(x_s100)=0.72 v(xs_s100)=0.72 v(xc_s100.g2)=1.61 v(d_s100)={vdd-1.06} v(l_s100)={vdd-1.05}
.nodeset v(x_p50)={vdd-0.81} v(xs_p50)={vdd-0.81} v(xc_p50.g2)={vdd-1.88} v(d_p50)=0.94 v(l_p50)=0.93
.nodeset v(x_p20)={vdd-0.81} v(xs_p20)={vdd-0.81} v(xc_p20.g2)={vdd-1.88} v(d_p20)=0.93 v(l_p20)=0.92
.nodeset v(x_r50a)=0.72 v(xs_r50a)=0.72 v(xc_r50a.g2)=1.62 v(d_r50a)=1.48
.nodeset v(x_r50d)=0.72 v(xs_r50d)=0.72 v(xc_r50d.g2)=1.58 v(d_r50d)={vdd-0.02}
.nodeset v(x_r100a)=0.72 v(xs_r100a)=0.72 v(xc_r100a.g2)=1.62 v(d_r100a)=1.47
.nodeset v(x_q5a)={vdd-0.81} v(xs_q5a)={vdd-0.81} v(xc_q5a.g2)={vdd-1.89} v(d_q5a)=1.52
.nodeset v(x_q5d)={vdd-0.81} v(xs_q5d)={vdd-0.81} v(xc_q5d.g2)={vdd-1.87} v(d_q5d)=0.02
.nodeset v(x_q2a)={vdd-0.81} v(xs_q2a)={vdd-0.81} v(xc_q2a.g2)={vdd-1.89} v(d_q2a)=1.51
.nodeset v(x_q2d)={vdd-0.81} v(xs_q2d)={vdd-0.81} v(xc_q2d.g2)={vdd-1.87} v(d_q2d)=0.01
.options method=gear reltol=1e-4
.control
set num_threads=1
echo "loops 14" > meas.txt
op
* ==== pass 2: from pass 1's end state ====
op
foreach o isnk50_0 isnk50_1 isnk50_2 isnk50_3 isnk100 isrc50 isrc20_0 isrc20_1
  let md = i(v$o)
  echo "dc.$o $&md" >> meas.txt
end
* M2 margins, on the copies; the masters' and feeder's copies checked against the IP's X and diode nodes
foreach k mn fd mp
  let dx = v(x_{$k}) - v(xdut.xmir.x{$k})
  echo "dx.$k $&dx" >> meas.txt
end
let dd = v(c_mn) - v(xdut.nb)
echo "dd.mn $&dd" >> meas.txt
let dd = v(c_mp) - v(xdut.pb)
echo "dd.mp $&dd" >> meas.txt
foreach c mn fd s50 s100 r50a r50d r100a
  let mm = @n.xc_{$c}.xm2.nsg13_hv_nmos[vds] - @n.xc_{$c}.xm2.nsg13_hv_nmos[vdss]
  echo "m2.$c $&mm" >> meas.txt
end
foreach c mp p50 p20 q5a q5d q2a q2d
  let mm = abs(@n.xc_{$c}.xm2.nsg13_hv_pmos[vds]) - abs(@n.xc_{$c}.xm2.nsg13_hv_pmos[vdss])
  echo "m2.$c $&mm" >> meas.txt
end
foreach k mn mp
  alter vpi$k acmag = 1
  ac dec 20 1 1g
  wrdata loop_in_{$k}_v.txt v(xdut.xmir.x{$k}) v(xdut.xmir.x{$k}_s)
  alter vpi$k acmag = 0
  alter ipi$k acmag = 1
  ac dec 20 1 1g
  wrdata loop_in_{$k}_i.txt i(vpi$k)
  alter ipi$k acmag = 0
  echo "loop.in_$k 1" >> meas.txt
end
foreach k fd s50 s100 p50 p20 r50a r50d r100a q5a q5d q2a q2d
  alter vp$k acmag = 1
  ac dec 20 1 1g
  wrdata loop_{$k}_v.txt v(x_$k) v(xs_$k)
  alter vp$k acmag = 0
  alter ip$k acmag = 1
  ac dec 20 1 1g
  wrdata loop_{$k}_i.txt i(vp$k)
  alter ip$k acmag = 0
  echo "loop.$k 1" >> meas.txt
end
.endc
.end
