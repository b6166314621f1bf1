* Block bench of rudbias_startup with rudbias_core, at the corner of the included corner file (tt here).
* Stand-ins outside the two blocks (bench elements, not IP):
*   master_n  diode-connected sg13_hv_nmos w=15u l=19u on nb: master_n's two NMOS units' M1 as drawn, so
*             that nb sits at master_n's level, which the block's master_p window reads against pb
*   msn copy  sg13_hv_nmos w=1.5u l=19u, gate gn, sinks ~1 uA out of msn (as the array's XMsn)
*   master_p  diode-connected sg13_hv_pmos w=25u l=12u on pb: master_p's ten PMOS units' M1 as drawn
*             (~10 uA at VSG ~1.3 V), so pb sits at master_p's level for the block's master_p window
*   feeder    a regulated-cascode NMOS unit on nb into pb whose aux load M4 is a PMOS gated by pb
*             (the deadlock case: nothing flows into pb until pb is pulled below VDD)
*   msp copy  sg13_hv_pmos w=2.5u l=12u, gate gp, sources ~1 uA into msp (as the array's XMsp)
* Parameter stuck = 1 ties gn to VSS and gp to VDD through bench sources: the masters' copies read no
* current, and settle must stay high and pb must keep being pulled.
* VDD ramps from 0 V to vdd in tramp (1 us, 100 us, 10 ms, then 1 us with stuck = 1); figures are taken
* against the time tc when VDD crosses 3.0 V. Idle currents are averaged over the last 20 us of each run; the
* stand-ins of master_p, the feeder's aux load and the msp copy draw from VDD through their own meter Vbe,
* so iq_core_plus_startup is the two blocks' own supply current (copies included). The start-up block's
* own current (its pin less the msn copy's) must stay under 2 uA: its master_p window branch (XWP into
* XWN, about 1 uA in the IP) is the one branch that stands after start-up.
.include ../lib/corner_tt.inc
.include ../../ip/rudbias_core.sp
.include ../../ip/rudbias_startup.sp
.options method=gear reltol=1e-4
.param tramp=1u stuck=0
Vdd VDD 0 pwl(0 0 {tramp} {vdd})
Vsu VDD VDDs 0
Vbe VDD VDDb 0
Xc VDD 0 nb kick sense rudbias_core
Xs VDDs 0 sense kick nb msn msp pbs settle settle_b rudbias_startup
* master_n and its small copy
Vnb nb nbm 0
Xmn nbm nbm 0 0 sg13_hv_nmos w=15u l=19u
Bgn gn 0 v=v(nb)*(1-{stuck})
Vmsn msn msnm 0
Xcn msnm gn 0 0 sg13_hv_nmos w=1.5u l=19u
* master_p, the feeder with its pb-gated aux load, and master_p's small copy
Vpbs pb pbs 0
Xmp pb pb VDDb VDDb sg13_hv_pmos w=25u l=12u
Xf1 f1 nb 0 0 sg13_hv_nmos w=15u l=19u
Xf2 pbf fy f1 0 sg13_hv_nmos w=12u l=3u
Xf3 fy f1 0 0 sg13_hv_nmos w=6u l=10u
Xf4 fy pb VDDb VDDb sg13_hv_pmos w=2u l=10u
Vfd pb pbf 0
Bgp gp 0 v=v(pb)+{stuck}*(v(VDD)-v(pb))
Vmsp msp mspm 0
Xcp mspm gp VDDb VDDb sg13_hv_pmos w=2.5u l=12u
Xsettle_load settle 0 cap_cmim w=10u l=10u
Xsettleb_load settle_b 0 cap_cmim w=10u l=10u
.control
set num_threads=1
save i(Vfd) i(Vnb) i(Vdd) i(Vsu) i(Vbe) i(Vpbs) i(Vmsn) i(Vmsp) v(VDD) v(settle) v(settle_b) v(kick) v(sense) v(msn) v(msp) v(pb) v(xs.h) v(xs.nok) v(xs.mspn)
set ok = 1
foreach case 1 2 3 4
  if $case = 1
    set tr = 1u
    set st = 0
  end
  if $case = 2
    set tr = 100u
    set st = 0
  end
  if $case = 3
    set tr = 10m
    set st = 0
  end
  if $case = 4
    set tr = 1u
    set st = 1
  end
  alterparam tramp = $tr
  alterparam stuck = $st
  reset
  let trv = $tr
  let tstop = trv + 60u
  let tmax = trv/500
  if tmax > 0.1u
    let tmax = 0.1u
  end
  if trv > 1m
    let tmax = 5u
  end
  set tstopv = $&tstop
  set tmaxv = $&tmax
  tran $tmaxv $tstopv 0 $tmaxv
  let vddv = maximum(v(VDD))
  let tc = trv*3.0/vddv
  let t20 = tc + 20u
  let tend = tstop - 20u
  let i20 = 0
  let ifin = 1
  meas tran ifin avg i(Vnb) from=$&tend to=$&tstop
  meas tran i20 find i(Vnb) at=$&t20
  meas tran settle_max max v(settle)
  meas tran settle_end find v(settle) at=$&tstop
  meas tran pbpull_end find i(Vpbs) at=$&tstop
  meas tran iq_total avg i(Vdd) from=$&tend to=$&tstop
  meas tran ibe avg i(Vbe) from=$&tend to=$&tstop
  meas tran iq_su avg i(Vsu) from=$&tend to=$&tstop
  meas tran imsn avg i(Vmsn) from=$&tend to=$&tstop
  meas tran nok_end find v(xs.nok) at=$&tstop
  let t_sfall = -1
  let t_srise = -1
  let vdd_at_sfall = -1
  let t_kickoff = -1
  let sdiff = v(settle) - 0.5*v(VDD)
  let ndiff = v(xs.nok) - 0.5*v(VDD)
  meas tran t_srise when sdiff=0 rise=1
  if $st = 0
    meas tran t_sfall when sdiff=0 fall=last
    meas tran vdd_at_sfall find v(VDD) when sdiff=0 fall=last
  end
  meas tran t_kickoff when ndiff=0 fall=last
  let e1 = abs(i(Vnb)/ifin - 1)
  let t1pct = -1
  meas tran t1pct when e1=0.01 fall=last
  let t1pct_us = (t1pct - tc)*1e6
  meas tran imp_end find i(Vfd) at=$&tstop
  let imp_ua = imp_end*1e6
  let err20_pct = 100*(i20 - ifin)/ifin
  let ifin_ua = ifin*1e6
  let tfall_us = (t_sfall - tc)*1e6
  let tkick_us = (t_kickoff - tc)*1e6
  let iq_total_ua = (-iq_total - ibe)*1e6
  let iq_su_ua = iq_su*1e6
  let iq_su_own_ua = (iq_su - imsn)*1e6
  let pbpull_ua = pbpull_end*1e6
  echo "case $case: tramp = $tr, stuck = $st"
  if $st = 0
    if abs(err20_pct) > 1
      set ok = 0
    end
    if settle_end > 0.1
      set ok = 0
    end
    if t_sfall < 0
      set ok = 0
    end
  end
  if $st = 1
    if settle_end < 0.9*vddv
      set ok = 0
    end
    if pbpull_end < 0.5e-6
      set ok = 0
    end
  end
* the block's own static current: its one standing branch is the master_p window pair XWP/XWN (one PMOS
* unit on pb, 1 to 1.5 uA), every other node at a rail. Not with stuck = 1: pb is then held low on purpose
* and the block's floor on pb (XCLP) carries the pb pull's current, as it must
  if $st = 0
    if iq_su - imsn > 2e-6
      set ok = 0
    end
  end
  echo "inb_final_ua_$case = $&ifin_ua"
  echo "inb_err_at_20us_pct_$case = $&err20_pct"
  echo "inb_within_1pct_after_3v0_us_$case = $&t1pct_us"
  echo "feeder_into_pb_ua_$case = $&imp_ua"
  echo "settle_max_v_$case = $&settle_max"
  echo "settle_end_v_$case = $&settle_end"
  let trise_us = t_srise*1e6
  echo "settle_rise_at_us_$case = $&trise_us"
  echo "settle_fall_after_3v0_us_$case = $&tfall_us"
  echo "vdd_at_settle_fall_v_$case = $&vdd_at_sfall"
  echo "kick_off_after_3v0_us_$case = $&tkick_us"
  echo "nok_end_v_$case = $&nok_end"
  echo "pb_pull_end_ua_$case = $&pbpull_ua"
  echo "iq_core_plus_startup_ua_$case = $&iq_total_ua"
  echo "iq_startup_pin_ua_$case = $&iq_su_ua"
  echo "iq_startup_without_msn_copy_ua_$case = $&iq_su_own_ua"
end
echo "bench_ok = $ok"
.endc
.end
