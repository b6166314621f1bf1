# rudbias: the project's design-review table

The findings of the plan's review (R1 to R5, in "rudbias: design review of the plan") and the cases of
the second review of the plan (C1, C2), each with the bench that tests it and the figure it printed. Every
figure below is from the schematic (transistors, estimated wire loads), from the run named beside it.
Runs named `signoff run` are the whole sign-off run of this commit (build/signoff/rudbias/report.json);
runs named `signoff sim` are single benches run while designing.

| # | finding | how the design answers it | bench (row or goal) | figure, run |
|---|---|---|---|---|
| R1 | start-up settling counted in gate volts; 1 % at 20 us missed at ss_cold | hv transmission-gate bypass across each rhigh (rudbias_filter), closed by `settle` from power-up until the core's copy and both masters' copies read current, plus a hold (0.4 uA into about 0.9 pF); the start-up block pulls pb so that the masters' loops run within the kick | startup (row startup, 1 us and 100 us ramps at every corner; outside CI `make startup-ramps`) | worst output error 20 us after 3.0 V: 0.063 % at ss_cold on the 1 us ramp, 0.022 % at tt, 0.001 % at ff_hot; 0.000 % on 100 us at tt and ss_cold; `signoff run`, 842a871. settle opens at 10.85 us at ss_cold, 9.13 us at tt (scratch runs of the startup deck while designing) |
| R2 | the 2:1 pair crossed five matched pairs | master_p fed by an NMOS feeder (2 units on nb) inside the array: ISNK100 / ISRC50 crosses sink-against-feeder and master_p-against-source only; unit M1s sized for sigma 0.234 % (NMOS 5 uA unit, 7.5/19 um) and 0.28 % (PMOS 1 uA unit, 2.5/12 um) | pair (row pair_ratio, 30 fixed-seed samples at tt; each sample's signed error printed) | mean and 3 sigma: -0.78 % to +0.80 %; `signoff run`, 842a871. The model's ratio yield is not built (pending: model) |
| R3 | a master stalls unless VGS(M1) - VGS(M3) >= VDSAT(M2) | M3 as long as M1 (19 um NMOS, 12 um PMOS) near weak inversion, M1 at the higher overdrive | stability (m2_margin_mv_<cell> for all 19 cells; the masters' figure is VGS(M1) - VGS(M3) - VDSAT(M2); row m2_saturation_margin with a goal of at least 50 mV) | least margin 185 mV at ss_cold (master_n), 218 mV at tt, 290 mV at ff_hot; phase margins then 77.2 to 77.7 deg worst; `signoff run`, 842a871 |
| R4 | aux loads on the filtered lines leak VDD ripple and hold the loops off at power-up | every M4 on the other family's unfiltered master node (sink cells on pb, source cells on nb); pbf's wire cap to the n-well at VDD | psrr (each output separately, every corner; on the extracted array once drawn) | worst -40.0 dB at ss_cold (ISNK50), -42.0 dB at tt, -41.7 dB at ff_hot; `signoff run`, 842a871. Extracted array: not drawn yet (pending: layout-mirrors) |
| R5 | budget omissions: the cascode bias branch in the quiescent current; C_out allowance scaling with 1/I; m on subcircuits | the core's two 5 uA cascode-bias branches are in the core and counted; m only on device lines (a cell's unit count sets m on its devices, never on an instance) | iq (tt, from a transient); psrr at ss_cold | quiescent 98.6 uA at tt (limit 160); ISRC20's rejection at ss_cold -40.0 dB or better; `signoff run`, 842a871 |
| C1 | the feeder and pb each need the other to start, and the start-up block saw only the core (a slow ramp could leave all outputs dead) | the start-up block senses the core's copy (sense) and both masters' copies (msn, msp), pulls 15 to 17 uA from pb while master_p's copy reads no current, and ends `settle` only after all three read current | startup with a 10 ms ramp (the project's row startup_slow_ramp, every corner); the block bench benches/blocks/startup.sp holds msn and msp at 'no current' and shows settle staying high and the pb pull on | 10 ms ramp: 0.003 % at tt, 0.000 % at ss_cold, 0.007 % at ff_hot; `signoff run`, 842a871. Without the pb pull (a scratch copy of the block) the feeder stayed at 0.0002 uA |
| C2 | the ATEST budget omitted mismatch: 1 to 5 unit replicas against 10 to 50 units | unit devices sized for the replica ratio at 3 sigma (per-unit current sigma 0.234 % NMOS, 0.28 % PMOS, from the kit's mismatch parameters) | atestmc (the project's row atest_ratio_mismatch: every SEL code, 30 fixed-seed samples at tt, each sample held to 1 %) | worst sample 0.73 % (per-code sigma 0.18 to 0.29 %); `signoff run`, 842a871 |
| D1 | start-up detectors compared each copy with a fixed load gated from a rail, which grows in the cold and at high VDD: copy-to-load 2.2 at tt down to 0.85 at ff -40 C 3.6 V wcs, where settle never opened (commit 78f65c2, one run outside CI) | (draft, h1) each detector compares its copy with a ratioed copy of the same current from another branch: sense (core copy, 1 uA) against 1/6 of this block's own kick copy; msn and msp (copies of the masters' M3) against copies of the cells' M4 (on pb, on nb); a hysteresis load of half the load switched in by a small transmission gate while the detector reads no current; a 3 nA floor from a 0.1 uA branch; a 37 fF cmim on each detector node so that a fast ramp leaves it in the no-current state | startup (rows startup_detector_margin, at least 3:1 at every corner, from bench copies with hysteresis and floor counted; startup_settle_opens; startup_settle_time) | least ratio 3.64 at tt, 3.57 at ss_cold, 3.72 at ff_hot, 3.58 at sf -40 C 3.0 V (`signoff sim crossings/crossings.toml startup --corner C --at ramp=1e-6`); settle opens 7.4 us after 3.0 V at ff_hot, 12.5 us at sf -40 C 3.0 V, 15.1 us at ss_cold. Not met: at ff -40 C 3.6 V wcs the transient now stops at 0.12 us (VDD 0.44 V) with 'timestep too small' (D3), so that crossing has no figure; an earlier version (nb clamp without precharge) read 3.50 there, but opened settle at 18.8 us and missed the row startup with 2.9 % at 20 us (scratch run) |
| D2 | settle ended on pb's level, not on master_p regulating: ISRC50 peaked at 93 uA against 38 uA at ss_cold | (draft, h1) msp and msn copy each master's M3 with its gate on the master's M1 drain X (the array's xmp, xmn): they carry current only while that master's loop is closed; while master_n's loop is open, nb is precharged by 20 uA and held at its final level by a diode of master_n's M1 geometry, and 10 uA (kick copy) is pulled from pb; while any detector reads no current, a diode of master_p's M1 geometry holds pb near its final level; every switch sits on a rail's side of its device | startup (project row startup_overshoot, at most 25 % at every corner, 1 us, 100 us and 10 ms ramps; worst_overshoot_pct) | worst overshoot 15.6 % at ss_cold, 15.1 % at sf -40 C 3.0 V, 1.9 % at ff_hot, 7.6 % at tt on the 10 us ramp, 0.0 % at tt on 10 ms (58 % on the sinks at tt in a scratch run of the first redesign, without the nb clamp: nb overran its level while master_n's loop was open); 1 us ramp at tt and 100 us at tt: the transient stops (D3), no figure |
| D3 | whole-circuit transients stopped in the cold with 'timestep too small' at the VDD bond; stacked load nodes ran to 4 to 7 V | (draft, h1) the stacked loads are gone; every switched path has its switch on a rail's side, so the node between switch and device is held by the device's own channel once the switch is off; the detector nodes carry a cmim. Not mended: the redesigned block still stops several runs with 'timestep too small' at the VDD bond, some at a detector's flip (mended by moving switches to the rail side) and some early in the ramp (VDD 0.4 to 1.1 V) | startup (project row startup_10us_ramp, every corner; every whole-circuit bench must complete at every crossing) | 10 us ramp: 0.001 % at tt, 0.0087 % at ss_cold (it stopped at 14.2 us before; settle opens at 12.1 us); 1 us ramp at ss -40 C 3.0 V: 0.0095 %, settle at 13.3 us; runs that stop: tt 1 us (at 0.31 us), tt 100 us (at 17.7 us, VDD 0.58 V), ff -40 C 3.6 V wcs 1 us (at 0.12 us), psrr at ff -40 C 3.6 V wcs (pass 1 at 8.4 us). The committed start-up block, with this commit's benches, completes ss_cold on the 1 us ramp (scratch run) |
| D4 | benches forced 1.5 V on ATEST from t = 0 with VDD at 0 and VDDD already up | benches/lib/idle_inputs.inc and the atest, atestmc and compliance decks power VDD first, then VDDD (1 us after VDD is up), then the ATEST force (and the compliance force ramps with VDD); the new bench atest_powerup forces ATEST to 1.5 V within the first 0.3 us of the ramp, test mode off | atest_powerup (project row atest_powerup, each output within 1 % 20 us after 3.0 V; prints the pad current's peak and its value at 20 us) | 0.0057 % at tt, pad current peak 30.8 uA during the ramp, -0.00003 uA at 20 us (`signoff sim crossings/crossings.toml atest_powerup --corner tt`); other corners not run |

## Notes on the figures

- The noise figure was checked once at tt for the kit's traps (`signoff sim ... noise --corner tt`, then
  the noise contributions of its pass-2 deck, `print all` in ngspice's noise plot): the sink's M1 gives
  75 % of the noise power (1.61 pA/rtHz: channel 1.50, induced gate 0.58), the nb filter's rhigh 0.53,
  the core's rppd 0.29; both poly resistors' contributions equal 4kT/R times their gain to the output
  (checked by injecting a current across each). With ngspice's `sqrnoise`, all 8436 noise entries are
  non-negative and none is nan: the filters' bypass gates (off) and the mux's dump switches (on) make
  positive noise.
- Figures printed as 0 mean that the two currents compared agree to the six digits that the decks write
  (a resolution of about 0.002 %, a hundredth of the tightest limit, 0.2 %).
- C1, what is still weak: msp is a plain PMOS copy on pb, so it reads current once pb is low, which the
  start-up block's own pull brings about; the hold therefore starts in effect from msn, and master_p's
  loop (its G2 pulled down only by M4 on nb, about 0.03 uA a unit into 115 fF) starts 8 to 10 us in, so
  the sources overshoot about 2.4 times around the time settle opens at ss_cold (scratch runs of the
  startup deck). The row still passes 16 times inside its limit; a copy that reads master_p's regulated
  current, not pb's level, is the better sense and is left for the corner work.
- The second review's cases were entered here, in the project's review table, beside R1 to R5.
