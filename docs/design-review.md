# rudbias: the project's design-review table

The findings of the plan's review (R1 to R5, in "rudbias: design review of the plan") and the cases of
the second review of the plan (C1, C2), of the third (D1 to D4, on start-up at the crossings) and of the
review of the landed design (E1 to E5) and of its second round (F1, F2, F6, F7), and one case found after them (slow, hot), each with the bench that tests it and the figure it printed.
The figures of R1 to R5, C1 and C2 are from the schematic (transistors, estimated wire loads), with the
extracted array's and the model's figures added where a row names them; those of D1 to D4 and E1 to E5
from the whole circuit with the core and the output mirror array drawn and extracted (C only), unless a
row says otherwise; each names its run.
Runs named `signoff run` are the whole sign-off run of this commit (build/signoff/rudbias/report.json);
runs named `signoff sim` are single benches run while designing.

| # | finding | how the design answers it | bench (row or goal) | figure, run |
|---|---|---|---|---|
| R1 | start-up settling counted in gate volts; 1 % at 20 us missed at ss_cold | hv transmission-gate bypass across each rhigh (rudbias_filter), closed by `settle` from power-up until the core's copy and both masters' copies read current, plus a hold (0.4 uA into about 0.9 pF); the start-up block pulls pb so that the masters' loops run within the kick | startup (row startup, 1 us and 100 us ramps at every corner; outside CI `make startup-ramps`) | worst output error 20 us after 3.0 V: 0.063 % at ss_cold on the 1 us ramp, 0.022 % at tt, 0.001 % at ff_hot; 0.000 % on 100 us at tt and ss_cold; `signoff run`, 842a871. settle opens at 10.85 us at ss_cold, 9.13 us at tt (scratch runs of the startup deck while designing) |
| R2 | the 2:1 pair crossed five matched pairs | master_p fed by an NMOS feeder (2 units on nb) inside the array: ISNK100 / ISRC50 crosses sink-against-feeder and master_p-against-source only; unit M1s sized for sigma 0.234 % (NMOS 5 uA unit, 7.5/19 um) and 0.28 % (PMOS 1 uA unit, 2.5/12 um) | pair (row pair_ratio, 30 fixed-seed samples at tt; each sample's signed error printed) | mean and 3 sigma: -0.78 % to +0.80 %; `signoff run`, 842a871 (schematic); -0.59 % to +0.55 % on the extracted array (CI run of a37865c). The model (bench model, unit sigma from 100 fixed-seed samples per unit device, `make sweeps` at e244362): pair sigma 0.212 / 0.261 / 0.162 % at tt / ss_cold / ff_hot, yield within 2 % 100 % of 1000 model samples at each corner |
| R3 | a master stalls unless VGS(M1) - VGS(M3) >= VDSAT(M2) | M3 as long as M1 (19 um NMOS, 12 um PMOS) near weak inversion, M1 at the higher overdrive | stability (m2_margin_mv_<cell> for all 19 cells; the masters' figure is VGS(M1) - VGS(M3) - VDSAT(M2); row m2_saturation_margin with a goal of at least 50 mV) | least margin 185 mV at ss_cold (master_n), 218 mV at tt, 290 mV at ff_hot; phase margins then 77.2 to 77.7 deg worst; `signoff run`, 842a871 |
| R4 | aux loads on the filtered lines leak VDD ripple and hold the loops off at power-up | every M4 on the other family's unfiltered master node (sink cells on pb, source cells on nb); pbf's wire cap to the n-well at VDD | psrr (each output separately, every corner; on the extracted array once drawn) | worst -40.0 dB at ss_cold (ISNK50), -42.0 dB at tt, -41.7 dB at ff_hot; `signoff run`, 842a871 (schematic). Extracted array (CI run of a37865c): -33.6 / -33.1 / -34.3 dB, the sources worst (the array's wiring capacitance of pbf); the model, which takes the extracted array's port admittances, reads -33.7 / -33.1 / -34.5 dB (`make sweeps` at e244362) |
| R5 | budget omissions: the cascode bias branch in the quiescent current; C_out allowance scaling with 1/I; m on subcircuits | the core's two 5 uA cascode-bias branches are in the core and counted; m only on device lines (a cell's unit count sets m on its devices, never on an instance) | iq (tt, from a transient); psrr at ss_cold | quiescent 98.6 uA at tt (limit 160); ISRC20's rejection at ss_cold -40.0 dB or better; `signoff run`, 842a871 |
| C1 | the feeder and pb each need the other to start, and the start-up block saw only the core (a slow ramp could leave all outputs dead) | the start-up block senses the core's copy (sense) and both masters' copies (msn, msp), pulls 15 to 17 uA from pb while master_p's copy reads no current, and ends `settle` only after all three read current | startup with a 10 ms ramp (the project's row startup_slow_ramp, every corner); the block bench benches/blocks/startup.sp holds msn and msp at 'no current' and shows settle staying high and the pb pull on | 10 ms ramp: 0.003 % at tt, 0.000 % at ss_cold, 0.007 % at ff_hot; `signoff run`, 842a871. Without the pb pull (a scratch copy of the block) the feeder stayed at 0.0002 uA |
| C2 | the ATEST budget omitted mismatch: 1 to 5 unit replicas against 10 to 50 units | unit devices sized for the replica ratio at 3 sigma (per-unit current sigma 0.234 % NMOS, 0.28 % PMOS, from the kit's mismatch parameters) | atestmc (the project's row atest_ratio_mismatch: every SEL code, 30 fixed-seed samples at tt, each sample held to 1 %) | worst sample 0.73 % (per-code sigma 0.18 to 0.29 %); `signoff run`, 842a871 (schematic); 0.75 % on the extracted array (CI run of a37865c). The model: replica-against-branch sigma, worst code, 0.258 / 0.317 / 0.194 % at tt / ss_cold / ff_hot, every code within 1 % in 99.9 / 99.5 / 100 % of 1000 model samples (`make sweeps` at e244362) |
| D1 | the start-up detectors compared each copy with a MOS load gated from a rail, which grows in the cold and at high VDD: copy-to-load 2.2 at tt down to 0.85 at ff -40 C 3.6 V wcs, where settle never opened (commit 78f65c2, the review's run) | each detector's load is an rhigh resistor of about 8 Mohm (sense and msp to VSS, msn's pull-up from VDD): its threshold current (V_threshold / R, about 0.45 VDD / R) is 0.14 to 0.32 uA over the corners against copies of 0.76 to 1.4 uA. A resistor does not track the copy (rhigh's corner and tc against rppd's and the mobility), but its spread is narrower than the MOS load's and it holds at every supply (D3). Hysteresis: each load has 735 um of rhigh more in series (2940 + 735 um), shorted by a slow switch (0.45/8 um) while its detector reads no current; once it reads, the threshold current falls to 0.8 of the entry one, so a copy hovering near the threshold does not make settle chatter (by construction from the resistor ratio; no bench drives a copy back down through the threshold) | startup (project row startup_detector_margin, at least 3:1, bench copies of each copy and load with drains at VDD/2) | least ratio 5.30 at tt, 6.35 at ss_cold, 4.39 at ff_hot, settle opens 7.57 / 8.95 / 6.56 us after 3.0 V on the 1 us ramp and in every run of the 1 us, 10 us, 100 us and 10 ms ramps (CI run of a37865c, `signoff run signoff/rudbias.toml`); before: 2.20, 1.77, 3.10 with the MOS loads (`signoff sim ... startup --at ramp=1e-6` at 8775a86). Crossings (`make crossings` at a37865c, docs/crossings.md): least ratio 4.08 (ff -40 C 3.6 V bcs) to 6.10, settle opens at all eleven, 6.35 to 8.22 us after 3.0 V; the review's failing case (ff -40 C 3.6 V wcs) 4.93 and 7.94 us, error 0.090 % (before: ratio 0.85 to 0.95, settle never opened) |
| D2 | settle ended on pb's level, not on master_p regulating: ISRC50 peaked at 93 uA against 38 uA at ss_cold | fourth attempt in the product (ip/rudbias_startup.sp): a floor on pb and a ceiling on nb, copies of each master's M1 that carry the feeder's current and Iref at the masters' own levels until the masters' cascodes conduct and fade on the hold lines, and a master_p window (master_p's copy against master_n's) that holds settle until master_p regulates; nothing regenerates (Design failures met, "A new start-up block", attempt 4) | startup (project row startup_overshoot, at most 25 %, 1 us, 100 us and 10 ms ramps; `make startup-ramps` adds 10 us and the time to 1 %) | worst overshoot 0.00 / 10.66 / 0.00 % on the 1 us ramp, 0.25 / 1.00 / 0.14 % on 100 us, 0.01 / 0.01 / 0.00 % on 10 ms (tt / ss_cold / ff_hot; the two-core CI run of 0ec0651), 10.81 % at ss_cold on 10 us (`signoff sim ... startup --at ramp=1e-5` on a clone of 7cae39a carrying 0ec0651's start-up block); 6.71 % at worst at the eleven crossings (`make crossings` on 0ec0651); the first cut read 120 / 189 / 64 % on 1 us. Met (the aim of 10 % missed by 0.7 to 0.8 % at ss_cold on 1 and 10 us); off the pending list. The block first cost start-up error (1.006 % at one crossing); hb's lower threshold and the slew-limited release bring it to 0.159 / 0.635 / 0.021 % on 1 us (CI run of 0ec0651) and 0.805 % at worst at the crossings |
| D3 | whole-circuit transients stopped in the cold with 'timestep too small' at the VDD bond; stacked load nodes ran to 4 to 7 V | no stacked node left: the start-up loads are resistors (above) and the mux's leaker is one 0.15/40 um device (its middle node ran to -2 V with VDDD still off); 1 ns-step reruns of the failing cases then find no node outside the rails. The benches cross the supply ramp in steps of at most 20 ns (a step guide connected to nothing of the IP, benches/lib/testbed.inc; the start-up deck's ramp is 50 breakpoint segments). The mux's level-shifter latches have a power-up preset (about 9 fF from selb to VDD and from sel to VSS): without it all eight resolved together near 1.4 V of VDD and stopped start-up at ff -40 C 3.6 V wcs and one atestmc sample (docs/failures.md) | startup (project rows startup_10us_ramp and startup_slow_ramp); every whole-circuit bench of `signoff run` at the three corners; linereg at the crossings | every whole-circuit bench completes at tt, ss_cold and ff_hot, the 10 us ramp included (CI run of a37865c; before: the 10 us ramp at ss_cold stopped at 14.2 us); linereg, psrr, stability, atest and startup (1 us) complete at all eleven crossings (`make crossings` at a37865c; before: linereg and psrr stopped at sf -40 C 3.0 V, psrr at ff -40 C 3.6 V bcs and wcs) |
| D4 | benches forced 1.5 V on ATEST from t = 0 with VDD at 0 and VDDD already up | benches/lib/idle_inputs.inc and the atest, atestmc and compliance decks power VDD first, then VDDD (1 us after VDD is up), then the ATEST force (and the compliance force ramps with VDD); the bench atest_powerup forces ATEST to 1.5 V within the first 0.3 us of the ramp, test mode off | atest_powerup (project row atest_powerup, each output within 1 % 20 us after 3.0 V; prints the pad current's peak and its value at 20 us) | outputs within 0.020 / 0.154 / 0.001 % of final 20 us after 3.0 V (tt / ss_cold / ff_hot), the pad current peaks at 9.7 / 18.4 / 10.5 uA during the ramp and is below 0.03 nA at 20 us (CI run of a37865c); with the decoder typed from the flow's netlist 0.020 / 0.138 / 0.001 %, peaks unchanged (CI run of affe46d). With VDD and VDDD off, a force on ATEST back-feeds the VDD rail through the mux (1 uA at 0.43 V, 1.49 mA at 1.5 V; `make block B=atest_off`, tt, schematic): the datasheet's tester procedure keeps ATEST open or below 0.3 V until VDD is up. Before (the review's run): all eight replica nodes at 1.5 V with VDD at 1.12 V at sf -40 C. With the power-up order, psrr runs at the cold crossings: -33.4 dB at sf -40 C 3.0 V, -31.6 dB at ff -40 C 3.6 V bcs, -31.8 dB at tt -40 C 3.6 V on the extracted array (review: -42.4, -45.0, -41.7 dB on the schematic array) |
| E1 | the tester's per-code limits came from the two MOS x passives pairs whose shifts cancel in a beta multiplier (slow MOS with wcs passives, fast MOS with bcs) and failed good dice at the other two (code 0 4.134 and 6.142 uA against 4.33 to 5.84 uA; the review of the landed design) | limits from the least and the most reading over tt and all four pairs at 3.0, 3.3 and 3.6 V, moved out by a 4.1 % guard band (the reference's and the replica's mismatch, the test floor's 27 +/- 3 C, the tester's 0.5 %) and kept in one limits file, against which the datasheet's tables are checked; the datasheet gives the spread per pair and why it is wide (I ~ 1 / (mu Cox R^2)) | `make tester-limits` (the atest bench at the 13 corners of the production test; crossings/tester_check.py prints every code's reading at every corner against its limits, every ratio, the guard band's margins, and compares the datasheet's tables with the limits file and the run); `make core-spread` for the guard band's temperature and mismatch terms | code 0 reads 4.1335 uA (fast MOS, wcs, 3.0 V) to 6.1420 uA (slow MOS, bcs, 3.6 V), -17.2 to +23.0 % about tt, against limits 3.96 to 6.40 uA (4.20 % margin each side); every code inside and every ratio within 0.00001 of nominal at all 13 corners (`make tester-limits` on a clean clone of e9278d3, ext: core and array extracted, C only; the same to 0.0002 uA at 82e227d). With the earlier limits the same run puts 48 readings outside. Guard band: core mismatch 0.663 % rms (worst pair, ff/wcs), samples' mean 0.56 % below nominal, temperature coefficient 0.245 to 0.264 %/C (`make core-spread` at 1c30a0d, block, schematic core); replica 0.317 % (model, its worst corner) |
| E2 | the model agrees with the transistors by construction: its rejection and line regulation solve the extracted array's measured port admittances with the filter's R and C, so a wiring slip moves model and transistors together and no path is named; its cascode output conductance misses the measured one by 170x at tt and 500x at ff_hot | open, for the next work: rejection and line regulation as a sum of named paths (the filtered line's coupling to the wrong rail, the master's ripple through the filter, the core's supply sensitivity, the output's own conductance and capacitance), with the coupling capacitances read from the netlist that the bench simulates; the Y-matrix solution kept only as a cross-check | model (row model_agreement with the path model alone, every corner; a table of each output's path shares at 1 MHz in docs/model.md; hand-solved pytest cases per path) | today model_agreement reads 0.35 dB (the Y-matrix model, CI run of affe46d); not yet run with a path model |
| E3 | the drawn array loses 7 to 9 dB of rejection on the source gate lines: the extraction puts 10.7 fF from pbf and 15.2 fF from pb to VSS, and the filter's bypass adds an NMOS junction (about 4 fF) from pbf to VSS; pbf then sits about 0.8 mV/V off VDD, which the sources' gm/I (about 8 /V) turn into about -33.5 dB | open, for the next work: pb and pbf only over the VDD-tied n-well or under a VDD shield, nb and nbf over VSS; each bypass of the line's own device type; a larger cmim where the area allows | psrr on the extracted array at every corner and at the crossings, with each gate line's extracted capacitance to each rail printed beside it (a run to be named in the README) | extracted array -33.6 / -33.1 / -34.3 dB at tt / ss_cold / ff_hot against -42.0 / -40.0 / -41.7 dB on the schematic (CI run of a37865c); -31.6 dB at ff -40 C 3.6 V bcs (`make crossings` at a37865c); the capacitances from the array's extraction in a `signoff run` of d2cc07e. The output pins' own 3 to 9 fF are worth about -49 dB |
| E4 | the filters and the wiring between blocks are neither drawn nor estimated: nb, nbf, pb, pbf, settle and the replicas carry no wire load between the blocks, and the filters' cmim, rhigh and leads are ideal | open, for the next work: both filters drawn beside the array over their own rails; the wires between blocks estimated from a floorplan (per-micron capacitance to each rail beside each) until the whole IP is drawn | the filters' own configuration (DRC, LVS, one row on each block alone) and psrr with the filters' layout keys | not yet run: every whole-circuit figure in this table is on the drawn core and array with ideal filters and no wire load between blocks |
| E5 | the sign-off might not fit CI's two hours on a two-core machine: a clean clone held to two cores was still in the whole-circuit configuration after 71 minutes; the cost table put `make test` at 16,990 CPU s, 142 minutes on two cores | most of the time was the package, not settling: each bond's 1 nH on its 0.3 pF pad rang at every switching edge and the solver followed it in 10 ps steps (3,000 of the atest bench's 3,933 time points). Fixed by damped on-die decoupling of VDD and VDDD (ip/rudbias_decap.sp), the KLU solver in the transient-only benches, the start-up bench on its own 50-segment ramp without the 2 ns guide, and the ripple bench at reltol 1e-3; no row, corner, crossing or sample dropped (docs/ci-cost.md) | `.ci/run` on a clean clone under `taskset -c 0,1` and `/usr/bin/time -v`, named in the README under Results | 5,757 s (95.9 minutes) wall, 11,331 s user CPU (the two-core CI run of 33cdb04, no other runs on the machine; met); 6,099 s (101.7 minutes) wall, 12,008 s user CPU (the CI run of 0ec0651, other runs on the other cores: the atestmc bench's 30 samples took about 5,000 s of run time against 3,700 s in the run of 7cae39a); 5,182 s and 10,112 s in the run of 3565efa; single runs, old against new: atest at ss_cold 445 to 106 CPU s, an atestmc sample 204 to 128 s, a start-up run at tt on the 1 us ramp 100 to 65 s, the ripple bench at tt about 600 to 260 s (docs/ci-cost.md, 'After the cuts'); 53.8 minutes on a clean clone of c7d6e5f, with the operating-point benches of F7 |
| F1 | the decoupling block could not be drawn: one cap_cmim of 115 um x 115 um on VDD and one of 81 um x 81 um on VDDD, against MIM.g's 75 um x 75 um | three units of 66.4 um on VDD and two of 57.3 um on VDDD (same areas), each group behind its rsil (5.8 and 11.5 ohm at 1 GHz against sqrt(L/C) 7.1 and 10 ohm); drawn in layout/rudbias_decap.tcl; every whole-circuit row simulates its extraction | decap (row decap_peak_impedance of signoff/rudbias_decap.toml, with its DRC and LVS); `make rules` | peak impedance behind the bonds 1.607 / 1.618 / 1.636 sqrt(L/C) at tt / ss_cold / ff_hot against at most 2 (extracted), DRC and LVS clean; every cmim of the IP is within MIM.g (the filters' 75 um x 75 um the largest); two-core CI run of c7d6e5f (README, Results) |
| F2 | the masters' loops were opened on unloaded bench copies | master_n and master_p opened in place: benches/inplace.py moves the M3 gates of Xmn and Xmp onto xmn_s and xmp_s in a copy of the run's netlist (schematic or flat extraction), probes between X and XS; the feeder stays on its copy (opened in place, pb - M4 - G2 - X - M1 - pb is a positive loop, of gain 5 at ff_hot) | stability (row loop_stability: pm_master_n_deg and pm_master_p_deg in worst_pm_deg) | pm_master_n_deg 85.67 / 85.63 / 85.52, pm_master_p_deg 87.20 / 87.34 / 87.02, worst_pm_deg 77.61 / 77.23 / 77.69 at tt / ss_cold / ff_hot (extracted array; `signoff sim ... stability` on the tree of 61fc752, again in the CI run of c7d6e5f); at the eleven crossings 85.1 to 85.9 and 87.1 to 87.4 deg (docs/crossings.md) |
| F6 | the start-up error had a fifth of its margin left at ff -40 C 3.6 V wcs: 0.805 % at 20 us against 1 % | h2's hold 0.43 to 1.0 pF (XCH2 26u): nb and pb settle with the bypass closed, settle falls 1.2 to 2.8 us later | startup (rows startup, startup_settle_time at every corner; `make crossings` at the eleven crossings) | 0.471 % at ff -40 C 3.6 V wcs; 0.537 % at ff 105 C 3.6 V wcs, over the aim of 0.5 % (four attempts in docs/failures.md; the sources' cascode gates still slew there); settle opens at most 14.30 us after 3.0 V (limit 16); crossings of 68f6abc (docs/crossings.md) |
| F7 | the mismatch rows were most of the sign-off's cost: atestmc's 30 samples each an 80 us transient (4,514 s), pair's 30 a 45 us one (1,140 s) | one .op a SEL code (atestmc) and one with test mode off (pair), started by benches/lib/seeds.inc, the working state of each mode typed by benches/seeds.py (`make seeds`); a transient-op fallback fails the run; psrr, noise and the model's sweep the same, stability's pass 1 an .op from the seeds | atestmc, pair (rows atest_ratio_mismatch, pair_ratio); `make forms` (each in its transient form, nominal sample) | nominal sample, op against transient form: atestmc worst 0.0002 against 0.0010 %, pair 0.0001 % in both (limit 1 and 2 %); samples 1 and 2 read the transient's currents to 0.003 %; two-core `.ci/run` on a clean clone of c7d6e5f 53.8 minutes (was 95.9), SIGNOFF PASS, atestmc 1,443 s and pair 197 s of run time (were 4,514 and 1,140 s) |
| slow, hot | start-up 1.31 % at 20 us, ss 105 C 3.0 V wcs: holds at half speed | h charged by an Iref copy too; hb threshold 0.8 V; floor switch 6u | rows startup_ss_hot, startup_ss_hot_3v6 | 0.445 / 0.326 %, CI run |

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
  startup deck). The row startup (1 % at 20 us) still passes, with its least margin at ss_cold: 0.127 %
  on the extracted core and array, about 8 times inside its limit (CI run of affe46d); the overshoot that
  this causes fails its own row, startup_overshoot (D2). A copy that reads master_p's regulated current,
  not pb's level, is the better sense.
- The second review's cases were entered here, in the project's review table, beside R1 to R5.
