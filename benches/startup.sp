rudbias startup: each output 20 us after the supply reaches 3.0 V, settle's opening, overshoot, detector margins
* Whole circuit in transistors on its package, outputs into their bias-diode loads, test mode off, no
* aggressor. The package supply ramps linearly from 0 V to {vdd} in {ramp}: the row startup's 1 us and
* 100 us, the project's rows startup_slow_ramp's 10 ms and startup_10us_ramp's 10 us (design review D3);
* 1 ms outside CI (make startup-ramps runs 10 us, 1 ms and 10 ms at every corner). VDDD ramps with VDD and
* the tester's ATEST force follows at the end of the ramp (benches/lib/idle_inputs.inc, review D4).
* The supply crosses 3.0 V at ramp x 3.0 / vdd (tcross). The run ends 150 us after the ramp. Written to
* meas.txt (A, s, V):
*   at20.<out>, final.<out>  each output's pin current at tcross + 20 us, and averaged over the last 10 us
*   peak.<out>               its largest value over the whole run (start-up overshoot, review D2)
*   t1pct.<out>              the last time it lay outside 1 % of final.<out> (its last crossing of the
*                            band's edge; a failed measure leaves text that the post-processor refuses)
*   tcross, tend             tcross and the end of the run
*   settle_fall              the time of settle's last fall through VDD/2 (-1: still high at the end)
*   settle_end               settle's level at the end of the run as a share of the die's VDD
*   copy.<det>, load.<det>   the start-up detectors' margins (review D1), see below
*   gm.<out>                 the gm of the bias-diode load at the far end of each output's wire
*                            (benches/lib/loads_*.inc: the front end's bias devices), as the kit's
*                            model reports it, averaged over the last 10 us as final.<out> is
* The run also leaves its waveforms in startup_curve.txt (ngspice wrdata, one time column, a header of
* vector names): the die's VDD and VSS, settle, and each output's pin current, for docs/plots/curves.py.
* Detector margins: for each detector (sense, msn, msp) a bench copy of its copy device and bench copies
* of the load that opposes it while it reads no current (the entry load: 2940 um of rhigh, its 735 um
* hysteresis section shorted),
* all with their drains held at half the die's VDD, their sources on the IP's rails and their gates on
* the IP's live gate nodes (see the copies below). Their
* currents, averaged over the last 10 us, give copy.<det> and load.<det>: the copy-to-load ratio that
* the detector must exceed to read current, at this corner, supply and temperature.
* benches/post/figures.py startup prints error_pct_<out>, worst_error_pct, overshoot_pct_<out>,
* worst_overshoot_pct, settle_opened (1 or 0), settle_open_us (after tcross; negative: settle opened
* before the supply reached 3.0 V, as on slow ramps), ratio_<det> and least_copy_ratio,
* time_to_1pct_us (the last time any output lay outside 1 % of its final value, after tcross; 0 when
* every output was inside by then; no row holds it), and, for the datasheet only (no row),
* final_ua_<out> and gm_us_<out>.
.include benches/lib/harness.sp
.include ip/rudbias.sp
* the test bed without a step guide: this deck's own ramp (50 breakpoint segments, below) guides the steps
* across the supply's rise on every ramp, where the 2 ns-edge guide that it had (first 1.2 us only) cost
* about 1,000 time points a run and guided nothing on the slower ramps (design review E5; docs/ci-cost.md)
.include benches/lib/testbed_base.inc
.include benches/lib/loads_sinks.inc
.include benches/lib/loads_sources.inc
.include benches/lib/idle_inputs.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
* tvdd: the end of the VDD ramp, after which benches/lib/idle_inputs.inc ramps VDDD, then the ATEST force
.param tvdd={ramp}
* The ramp is written as 50 equal segments of one straight line: each corner is a breakpoint, so the
* solver's steps on the ramp are at most a 50th of it (the supply moves 60 to 72 mV a step), and grow
* again once the supply is up. With a single segment and 100 ns steps the 1 us ramp stopped with
* 'timestep too small' at 0.12 us (ff, -40 C, 3.6 V, wcs; a 1 ns-step rerun to 0.2 us finds no node
* outside the rails) and at 0.50 us (ss_cold); see docs/failures.md.
Vdd vdd_pkg 0 PWL(0 0
+ {ramp*0.02} {vdd*0.02} {ramp*0.04} {vdd*0.04} {ramp*0.06} {vdd*0.06} {ramp*0.08} {vdd*0.08} {ramp*0.10} {vdd*0.10}
+ {ramp*0.12} {vdd*0.12} {ramp*0.14} {vdd*0.14} {ramp*0.16} {vdd*0.16} {ramp*0.18} {vdd*0.18} {ramp*0.20} {vdd*0.20}
+ {ramp*0.22} {vdd*0.22} {ramp*0.24} {vdd*0.24} {ramp*0.26} {vdd*0.26} {ramp*0.28} {vdd*0.28} {ramp*0.30} {vdd*0.30}
+ {ramp*0.32} {vdd*0.32} {ramp*0.34} {vdd*0.34} {ramp*0.36} {vdd*0.36} {ramp*0.38} {vdd*0.38} {ramp*0.40} {vdd*0.40}
+ {ramp*0.42} {vdd*0.42} {ramp*0.44} {vdd*0.44} {ramp*0.46} {vdd*0.46} {ramp*0.48} {vdd*0.48} {ramp*0.50} {vdd*0.50}
+ {ramp*0.52} {vdd*0.52} {ramp*0.54} {vdd*0.54} {ramp*0.56} {vdd*0.56} {ramp*0.58} {vdd*0.58} {ramp*0.60} {vdd*0.60}
+ {ramp*0.62} {vdd*0.62} {ramp*0.64} {vdd*0.64} {ramp*0.66} {vdd*0.66} {ramp*0.68} {vdd*0.68} {ramp*0.70} {vdd*0.70}
+ {ramp*0.72} {vdd*0.72} {ramp*0.74} {vdd*0.74} {ramp*0.76} {vdd*0.76} {ramp*0.78} {vdd*0.78} {ramp*0.80} {vdd*0.80}
+ {ramp*0.82} {vdd*0.82} {ramp*0.84} {vdd*0.84} {ramp*0.86} {vdd*0.86} {ramp*0.88} {vdd*0.88} {ramp*0.90} {vdd*0.90}
+ {ramp*0.92} {vdd*0.92} {ramp*0.94} {vdd*0.94} {ramp*0.96} {vdd*0.96} {ramp*0.98} {vdd*0.98} {ramp*1.00} {vdd*1.00})
Vramp ramp_val 0 {ramp}
Vvdd vdd_val 0 {vdd}
* ---- detector margin copies (bench elements; sizes as in ip/rudbias_core.sp, ip/rudbias_startup.sp and
* the start-up copies of ip/rudbias_mirrors.sp). Drains at bmid, half the die's VDD from a 2 x 50 kohm
* divider (the copies' few uA move it by under 30 mV). Gates on the IP's own nodes, which these few
* small gates barely load. (Unity-gain E-source buffers in place of these gates stopped the transient
* with 'timestep too small' at the VDD bond when a detector switched.)
Rmid1 vdd_ip bmid 50k
Rmid2 bmid vss_d 50k
* sense: the core's cascoded copy (XPS, XPCS) against the resistor load XLS (at VDD/2: about the
* detector's threshold current)
XBs1 bs1 xdut.kick vdd_ip vdd_ip sg13_hv_pmos w=2u l=10u
XBs2 bsc xdut.xcore.pcb bs1 vdd_ip sg13_hv_pmos w=2u l=3u
Vbcs bsc bmid 0
XBs3 bsl vss_d vss_d rhigh w=0.5u l=2940u
Vbls bmid bsl 0
* msp: master_p's plain copy (XMsp, on pb) against the resistor load XLP
XBp1 bpc xdut.pb vdd_ip vdd_ip sg13_hv_pmos w=2.5u l=12u
Vbcp bpc bmid 0
XBp2 bpl vss_d vss_d rhigh w=0.5u l=2940u
Vblp bmid bpl 0
* msn: master_n's plain copy (XMsn, on nb) against the resistor pull-up XLMN
XBn1 bnc xdut.nb vss_d vss_d sg13_hv_nmos w=1.5u l=19u
Vbcn bmid bnc 0
XBn2 vdd_ip bnl vdd_ip rhigh w=0.5u l=2940u
Vbln bnl bmid 0
* gear and reltol 1e-4 as in every whole-circuit bench; chgtol 1e-13 C (in place of 1e-14): with the
* default the 100 us ramp stopped at tt at 15.8 us (VDD near 0.5 V) with 'timestep too small'.
* No KLU here, unlike the other transient benches: it runs the 1 us, 10 us and 100 us ramps in 45 to 70 s
* against 73 to 268 s, but on the 10 ms ramp it stopped with 'timestep too small' at the VDD bond at
* 6.05 ms at ff_hot (VDD 2.2 V) and ran over 7 minutes at tt and ss_cold, and one deck serves every ramp
* (an .if on the ramp does not gate .options; docs/failures.md).
.options method=gear reltol=1e-4 chgtol=1e-13
.control
set num_threads=1
save i(visnk50_0) i(visnk50_1) i(visnk50_2) i(visnk50_3) i(visnk100) i(visrc50) i(visrc20_0) i(visrc20_1) v(ramp_val) v(vdd_val)
save v(xdut.settle) v(vdd_ip) v(vss_d) i(vbcs) i(vbls) i(vbcp) i(vblp) i(vbcn) i(vbln)
save @n.xml0.nsg13_hv_pmos[gm] @n.xml1.nsg13_hv_pmos[gm] @n.xml2.nsg13_hv_pmos[gm] @n.xml3.nsg13_hv_pmos[gm]
save @n.xml4.nsg13_hv_pmos[gm] @n.xml5.nsg13_hv_nmos[gm] @n.xml6.nsg13_hv_nmos[gm] @n.xml7.nsg13_hv_nmos[gm]
op
let tramp = v(ramp_val)
let vset = v(vdd_val)
let tcross = tramp * 3.0 / vset
let t20 = tcross + 20u
let tend = tramp + 150u
let tfin = tend - 10u
let tstep = tend / 20000
* largest step: 100 ns, or a 4000th of a slow ramp (the supply moves 0.8 mV a step on the 10 ms ramp;
* at a 2000th the 10 ms ramp at tt stopped with 'timestep too small' at 3.03 ms, VDD 1.0 V, as the
* detectors let h go). With 1 us, a step across the 1 us ramp at tt jumped to where Newton failed
* ('timestep too small' at 0.16 to 0.31 us, no node outside the rails in a 2 ns-step rerun); 100 ns
* completes every ramp.
let tmaxv = tramp / 4000
if tmaxv < 100n
  let tmaxv = 100n
end
* keep the times as strings: the op plot's vectors are out of reach once tran makes its own plot
set t20s = "$&t20"
set tends = "$&tend"
set tfins = "$&tfin"
set tcrosss = "$&tcross"
set tmaxs = "$&tmaxv"
tran $&tstep $&tend 0 $tmaxs
set wr_singlescale
set wr_vecnames
wrdata startup_curve.txt v(vdd_ip) v(vss_d) v(xdut.settle) i(visnk50_0) i(visnk50_1) i(visnk50_2) i(visnk50_3) i(visnk100) i(visrc50) i(visrc20_0) i(visrc20_1)
echo "tcross $tcrosss" > meas.txt
echo "tend $tends" >> meas.txt
foreach o isnk50_0 isnk50_1 isnk50_2 isnk50_3 isnk100 isrc50 isrc20_0 isrc20_1
  unlet m1 m2 m3 m4 band
  meas tran m1 find i(v$o) at=$t20s > /dev/null
  meas tran m2 avg i(v$o) from=$tfins to=$tends > /dev/null
  meas tran m3 max i(v$o) from=0 to=$tends > /dev/null
* the last time the output lay outside 1 % of its final value: the last crossing of the band's edge
  let band = abs(i(v$o) - m2) - 0.01 * abs(m2)
  meas tran m4 when band=0 cross=last > /dev/null
  echo "at20.$o $&m1" >> meas.txt
  echo "final.$o $&m2" >> meas.txt
  echo "peak.$o $&m3" >> meas.txt
  echo "t1pct.$o $&m4" >> meas.txt
end
* settle: its level at the end as a share of VDD, and its last fall through half the die's VDD; -1 is
* written when it is still high at the end (no fall is then looked for, so no measure fails), 0 when it
* never rose above half of VDD at all
unlet mse mve smax
meas tran mse find v(xdut.settle) at=$tends > /dev/null
meas tran mve find v(vdd_ip) at=$tends > /dev/null
let sfrac = mse / mve
echo "settle_end $&sfrac" >> meas.txt
let sdiff = v(xdut.settle) - 0.5 * (v(vdd_ip) - v(vss_d))
meas tran smax max sdiff > /dev/null
let tsf = -1
if sfrac < 0.5
  if smax > 0
    meas tran tsf when sdiff=0 fall=last > /dev/null
  else
    let tsf = 0
  end
end
echo "settle_fall $&tsf" >> meas.txt
* each bench copy is the whole of the IP's copy device (one to one)
foreach d s p n
  unlet mc ml
  meas tran mc avg i(vbc$d) from=$tfins to=$tends > /dev/null
  meas tran ml avg i(vbl$d) from=$tfins to=$tends > /dev/null
  echo "copy.$d $&mc" >> meas.txt
  echo "load.$d $&ml" >> meas.txt
end
* each load's gm over the same window as final.<out> (XMl0..XMl7 load the outputs in SEL order)
unlet g0 g1 g2 g3 g4 g5 g6 g7
meas tran g0 avg @n.xml0.nsg13_hv_pmos[gm] from=$tfins to=$tends > /dev/null
meas tran g1 avg @n.xml1.nsg13_hv_pmos[gm] from=$tfins to=$tends > /dev/null
meas tran g2 avg @n.xml2.nsg13_hv_pmos[gm] from=$tfins to=$tends > /dev/null
meas tran g3 avg @n.xml3.nsg13_hv_pmos[gm] from=$tfins to=$tends > /dev/null
meas tran g4 avg @n.xml4.nsg13_hv_pmos[gm] from=$tfins to=$tends > /dev/null
meas tran g5 avg @n.xml5.nsg13_hv_nmos[gm] from=$tfins to=$tends > /dev/null
meas tran g6 avg @n.xml6.nsg13_hv_nmos[gm] from=$tfins to=$tends > /dev/null
meas tran g7 avg @n.xml7.nsg13_hv_nmos[gm] from=$tfins to=$tends > /dev/null
echo "gm.isnk50_0 $&g0" >> meas.txt
echo "gm.isnk50_1 $&g1" >> meas.txt
echo "gm.isnk50_2 $&g2" >> meas.txt
echo "gm.isnk50_3 $&g3" >> meas.txt
echo "gm.isnk100 $&g4" >> meas.txt
echo "gm.isrc50 $&g5" >> meas.txt
echo "gm.isrc20_0 $&g6" >> meas.txt
echo "gm.isrc20_1 $&g7" >> meas.txt
.endc
.end
