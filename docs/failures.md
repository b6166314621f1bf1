# Design failures met, with cause and fix

Each entry: what failed, its cause, its fix, and the run that showed it.

## Small-signal benches could not find the operating point (psrr, noise, stability)
- Failed: at tt, `.op` before `.ac` and `.noise` of the whole circuit failed (gmin stepping, source
  stepping and ngspice's transient operating point all gave up); with the test mux left out it converged
  to the zero state (all outputs near 1e-15 A). Run: `signoff sim signoff/rudbias.toml psrr --corner tt`.
- Cause: the core and the two masters each have a zero-current state, and the test mux holds about a
  hundred latching nodes (level shifters, break-before-make loops); Newton from nothing does not reach the
  working state. With every node's transient end value given as a `.nodeset`, `.op` converges at once
  and `.ac` reads -43 dB on ISNK50_0 (the transient's output currents again within 1e-6).
- Fix: benches/twopass.py runs each small-signal bench in two passes on one netlist: the transient in
  which the IP starts itself from a supply ramp, then `.op` (seeded by the transient's end state through
  ngspice's wrnodev) and the `.ac` or `.noise`. The deck checks that the operating point carries the
  transient's output currents within 1 %, so a wrong state is refused, not measured.

## The stability bench's operating point came out in the zero state
- Failed: first two-pass run of `stability` at tt: the state check refused the run (dc.isnk50_0 =
  4e-16 A against the transient's 50.1 uA).
- Cause: the deck's supply source had only a PWL ramp, whose value at t = 0 (0 V) is the DC value that
  `.op` uses: the operating point was solved with VDD at 0 V.
- Fix: `DC {vdd}` on the supply source (as the psrr and noise decks had). The state check is what caught it.

## Loop gains read as 'not a negative-feedback loop'
- Failed: `stability` at tt refused every loop: phase -51 deg (NMOS cells) and -84 deg (PMOS cells) at
  the first frequency, 1 kHz.
- Cause: the regulated cascodes' dominant pole (MC on G2 against M3's output resistance) lies below
  1 kHz: the loop gain is 59 dB and 49 dB at DC, so its phase has already turned by 1 kHz.
- Fix: the .ac sweeps start at 1 Hz. Margins then read 77.6 deg (sinks) to 86.8 deg (PMOS cells).

## The ripple bench did not finish (function rows)
- Failed: `ripple` at tt ran over 15 minutes; 100 ns of the aggressor's switching took 248 s (about
  1,900 time points per 10 ns period, median step about 10 ps).
- Cause: the bench drove the aggressor's inputs from a source referenced to board ground, so each 100 ps
  edge pushed gate charge from the board into the die and out through every bond: the whole die rang
  against the board at about 7.3 GHz (the bonds' 1 nH in parallel against the pads' 0.3 pF), and ngspice's
  charge tolerance floor (chgtol 1e-14) held the step at the bond inductors' ringing. Through the output
  wires' caps to board ground the same ringing added about 20 uA peak-to-peak to every pin current: a
  fault of the bench, not ripple from the shared ground.
- Fix: the aggressor's clock is driven from the die's own VSS node (as the modem's clock driver on the die
  is), the output wires' caps go to the die VSS node, and the ripple deck sets chgtol 1e-12 with KLU.
  Means agree with the tight setting to 5 digits over 60.1 to 60.2 us, peak-to-peak within 6 %; the bench
  takes about 3 minutes per corner.

## Start-up on the 1 us ramp missed by 12 to 88 % (the master_p pull was too weak)
- Failed: `startup`, 1 us ramp, 20 us after the supply reached 3.0 V: 12 % on the sinks and 18 % on the
  sources at tt, 46 % and 88 % at ss_cold (the 100 us ramp passed).
- Cause: the start-up block's pull on pb (XPBP, 0.45/100 um, about 1.3 uA) was below master_p's current
  at the msp threshold (10 x 0.43 uA) and far too slow for the 25 pF on pb and pbf through the closed
  bypass. The pb-gated M4s (master_n's, the feeder's, every sink cell's) stayed off for about 13 us, so
  master_n ran with its cascode off, nb integrated Iref up to 2.36 V (final 1.10 V), the feeder then
  turned on all at once (sinks peaked at 451 uA), and settle opened only at 18.7 us.
- Fix: XPBP 0.45/8 um, 15 to 17 uA, still gated off once msp reads current (no static current). nb no
  longer overshoots, settle opens by 10.9 us at ss_cold, and the worst start-up error is 0.064 %
  (ss_cold, 1 us ramp); 10 ms ramp at tt 0.0032 % (runs `signoff sim ... startup --at ramp=...`).

## The noise bench's transient stopped at ss_cold
- Failed: `noise` at ss_cold: pass 1 stopped at 1.94 us with 'timestep too small' at the VDD bond.
- Cause: the deck lacked the `.options method=gear reltol=1e-4` that every other whole-circuit deck
  carries (the kit's MOS stops trapezoidal integration on the supply ramp).
- Fix: the same options in the noise deck (keeping the default sparse solver: KLU breaks .noise). The
  two-pass driver refused the run, as it should: the failed transient left no state to measure.

## Transients stopped with 'timestep too small' (startup at tt, ATEST mismatch samples)
- Failed: in the first whole sign-off run, `startup` at tt on the 100 us ramp stopped at 15.8 us (VDD
  near 0.5 V), and 7 of the 30 mismatch samples of `atestmc` stopped at a SEL edge, each with 'timestep
  too small' at the VDD bond's inner node.
- Cause: ngspice's Newton iteration failed at one time point after a step that the step control had let
  grow too long: in atestmc with chgtol 1e-12 (set for speed); in startup with the default 1e-14 once the
  output wires' caps went to the die VSS node. More iterations (itl4 = 100) and a damping resistor
  across the bonds did not help.
- Fix: chgtol 1e-13 in the startup, atest and atestmc decks: every run of the next whole sign-off run
  finished, with the same figures at tt to the digits printed; a mismatch sample takes 41 s (155 s with
  the default).

## The drawn core read 3.3 % low against its schematic (rppd drawn as strips)
- Failed: `signoff run signoff/rudbias_core.toml`, first pass: the core's nb copy on the extracted layout
  was 9.694 uA at tt against 10.029 uA on the schematic, about 3.3 % low at every corner.
- Cause: the schematic had one rppd of 66 um with two contact heads; the layout draws six 11 um strips in
  series (for matching, between dummy strips) with twelve heads. The kit's rppd model puts rzspec/w,
  35 ohm at w = 1 um, on each end, so R rose about 2 % and Iref, which goes as 1/R^2, fell twice that.
- Fix: the schematic now names the six strips (XR1..XR6, w=1u l=10.8u, 64.8 squares, the heads'
  resistance in place of 1.2 squares) and the layout draws 10.8 um strips: the extracted nb copy reads
  9.988 uA at tt (`signoff run signoff/rudbias_core.toml`).

## The drawn core's DRC and LVS (layout/rudbias_core.tcl)
- M3.d (Metal3 area under 0.144 um^2): single-via pads on sense and at the rppd's b3 terminal were
  0.3 x 0.3 um; they are 0.3 x 0.9 and 0.3 x 0.6 um now.
- TGO.f (ThickGateOx narrower than 0.86 um): the rppd's hv tap ring (hv_guard 1) left a sliver of
  ThickGateOx; the ring is a thin-oxide one (hv_guard 0).
- LVS, "reaches the rest of its net only through the well or substrate": the ring-to-rail strap was
  placed from the generated cell's outline, 0.18 um outside the ring's Metal1, so strip 6's VSS end met
  the rail only through the substrate; the straps now end on the ring's Metal1.
- Runs: `signoff run signoff/rudbias_core.toml --only drc`, then the whole configuration (PASS).

## The drawn mirror array's DRC (layout/rudbias_mirrors.tcl)
- M3.d (18 errors): nets with a single track got a 0.3 x 0.3 um Metal3 spine; every spine is at least
  0.6 um long now.
- LU.d / LU.d1 (214 + 140 errors): tie diffusion lay more than 6 um from a contact, because the tap
  contacts sat only in the gaps between devices, up to 100 um apart under the M4 rows. Fix: a contact
  every 5 um along each tap strip, each moved right in 0.01 um steps (at most 400) until it clears the
  stubs from the row above.
- Run: `signoff run signoff/rudbias_mirrors.toml --only drc`; the whole configuration then passed.

## signoff refuses the layout-rule figures as a bench
- Failed: the rows latchup_tie_distance and wide_line_space_margin in the drawn blocks' configurations
  gave no value: "the command of bench rules never read $SIGNOFF_NETLIST, so its figures are not this
  circuit's" (`signoff run signoff/rudbias_core.toml -v`).
- Cause: the figures are measured on the GDS (layout/rules.py), not simulated on a netlist, and a
  command bench must read the netlist.
- Fix: none in signoff (never edited or worked round). The rows stay in signoff/pending with 'tool:'
  reasons, and `make rules` (run by `make test`, so by CI) runs the same script with --check, which fails
  on a miss.

## The drawn array's wiring cost 10 dB of supply rejection on the source outputs
- Failed: the whole circuit with the drawn array extracted (C only) read -28.6 dB on ISRC50 at tt
  (-28.4 dB worst at ss_cold, -28.8 at ff_hot), against -40 to -42 dB on the schematic; the row's limit
  is -26 dB (`signoff sim` of psrr with both layout keys, first array).
- Cause: each source output ran beside other cells' M1-drain tracks and spines at 0.7 um pitch: 27 to
  37 fF from each source output to a PMOS cell's X node, which sits at VDD - VSG(M3) and follows VDD,
  so j w C v_dd went straight into the pin; the source cells' G2 tracks lay beside the VSS rail and nb
  in the M4 channels (p6's G2: 67 fF); pb lay beside nb and the feeder's X.
- Fix (layout/rudbias_mirrors.tcl): the tracks under each M2 row grouped by the rail their nets follow,
  each output beside other outputs or its own X only; the M2 rows reordered so the outputs sit nearest
  the spines; every row right-aligned against the spines (tracks up to 110 um shorter); shield tracks
  of the other rail beside the G2 tracks in the M4 channels; the spines reordered and pb shielded; an
  n-well strip under the VDD and pb spines. Source outputs then -34.4 dB at tt, -33.4 at ss_cold, -35.6
  at ff_hot (pass-2 runs of benches/twopass.py psrr on the extraction); what is left (about 3 dB) is
  pbf's 10.7 fF to VSS under the PMOS M1 gates, which routing can't reach.

## Whole-circuit transients stopped in the ramp: a mux node and the start-up loads left to leakage
- Failed: with the power-up order of the review's case D4 (VDDD after VDD), the startup bench at tt on
  the 1 us ramp stopped at 0.31 us with 'timestep too small' at the VDD bond. With the extracted core and
  array, ripple (tt, 0.17 us), atest (ss_cold, 0.47 us), pair and atestmc samples (0.43 to 0.45 us) and
  the 10 ms start-up (tt, 2.2 ms) stopped the same way (`signoff run` with both layout keys).
- Cause, read from 1 ns-step reruns that save every node: the test mux's leaker middle node (between two
  series PMOS gated by VDDD, which is still off) ran to -2 V; the start-up block's stacked loads' middle
  nodes ls2 and lp2 ran to 10.3 V at 0.7 V of VDD; sense, msp and the core's s1 rode 0.58 to 0.66 V above
  VDD through the ramp (their copy and load both off). These are nodes that only leakage defines.
- Fix: the mux's leaker is one 0.15/40 um device. The start-up detectors' loads are rhigh resistors of
  about 8 Mohm (sense and msp to VSS, msn's pull-up from VDD over an n-well), so each input has a path
  to its rail at every supply; a first try with single 0.45/300 um MOS loads and 37 fF cmim on the
  inputs still left sense 0.58 V above VDD at 0.40 us (ripple, tt, extracted). With the resistors a
  1 ns-step rerun of that case finds no node outside the rails.
- What remained was the solver: ripple at tt and atest at ss_cold still stopped in the ramp (0.20 and
  0.49 us) with the benches' own largest steps (200 ns to 1 us), and passed with the step guide in
  benches/lib/testbed.inc (breakpoints every 20 ns over the first 1.2 us, connected to nothing of the
  IP). Runs: `signoff sim extracted/extracted.toml ripple atest --corner tt,ss_cold`, scratch tree.

## A new start-up block (review cases D1, D2): met its rows where it ran, stopped where it switched
- Attempt 1 (a redesign, scratch runs under build/): each detector's load a ratioed copy of
  the same current from another branch (sense against 1/6 of a kick copy; copies of the masters' M3 on
  their X nodes against copies of the cells' M4), hysteresis by a switched second load, 3 nA floors,
  a 20 uA precharge and a 6-unit diode clamp on nb, a 10 uA pull and a 10-unit diode clamp on pb. Figures
  where it ran (1 us ramp): least copy-to-load ratio 3.57 to 3.72, overshoot 15.6 % at ss_cold (old
  block 145 %), settle opening 15.1 us after 3.0 V at ss_cold. Failed: 'timestep too small' at tt on
  the 1 us ramp (0.31 us), at ff -40 C 3.6 V wcs (0.12 us) and in psrr's transient; a 1 ns-step rerun
  found no node outside the rails. Cause: abrupt switching of the 10 to 30 uA clamps and precharge at
  a detector's flip, which the solver could not cross with the benches' step sizes.
- Attempt 2 (bench step control): the start-up ramp as 50 breakpoint segments and a 100 ns largest step
  (kept: it serves the old block too); with the new block tt then stopped at 7.9 us, at the master_n
  detector's flip; with a 20 ns largest step everywhere it passed but one ss_cold run took 8.5 minutes.
- Attempt 3 (a second redesign): the clamps, precharge and pb pull released in a fixed order on one slowly
  rising line, the pb clamp fading over 0.3 us, the hold counted from the clamps' release. It completes
  1 us (tt 0.094 %, ss_cold 0.649 %, overshoot 11 to 19 %, ratio 3.50 to 3.72, also at ff -40 C 3.6 V
  wcs), 100 us at every corner, psrr, linereg, atest and stability at the three corners (psrr -36.9 dB
  worst); it still stops on the 10 ms ramp at every corner (the master_n detector's regenerative flip
  crossed with 5 us steps) and on the 10 us ramp at tt (the mux's level-shifter latches flipping at
  0.88 V of VDD with VDDD off).
- Outcome of attempts 1 to 3: the committed block stayed the first cut's, with the D3 mends above
  (resistor loads, which also meet D1's 3:1 at the three corners); the redesign stayed out of the product
  until every bench would complete with it.
- Attempt 4 (the block now in the product; schematic start-up block in the whole circuit): the first cut's detectors and pb
  pull kept as they were, and three additions, none of them regenerative.
  - Failed first: a master_p window alone (a PMOS unit on pb against 0.25 of an NMOS unit on nb, holding
    the hold back while pb sat low) still read 166 % at ss_cold on the 1 us ramp (`signoff sim
    signoff/rudbias.toml startup --corner ss_cold --at ramp=1e-6`, build/s1), with settle opening at
    17.8 us. Cause: the overshoot was not at the release at all. The outputs' cascodes come on on the
    same slew as master_p's (each M2's gate driven from VDD by its M4 at 0.03 uA a unit into 115 fF a
    unit, several us), and until then the feeder's 10 uA drags pb, and pbf through the closed bypass,
    down to about 1.0 V; ISRC50 peaked at 101 uA at 12 us with settle still high.
  - Fix: a floor on pb, a copy of master_p's M1 (10 PMOS units) fed into pb through a switch gated by
    the hold line h, so it takes the feeder's current at pb's own level until master_p's cascode
    conducts and fades on h's slope (about 0.5 V/us, a 10 uA change over microseconds). ss_cold, 1 us:
    0 % (build/s3).
  - Failed next: the 100 us ramp, 147 % at tt and 282 % at ss_cold on the sinks, at VDD near 1.7 V
    (`make startup-ramps`, build/ramps_A). Cause: the same on nb: Iref charges nb and nbf above their
    level while master_n's cascode is still off. Fix: a ceiling on nb, a copy of master_n's M1 (2 NMOS
    units) sinking from nb through a PMOS switch in its own n-well on nb (it conducts at any VDD on the
    ramp). Gated by h it let go 3.5 us after h started, before master_n regulated (44 % at ss_cold,
    100 us, scratch run); with 3 units it held nb 0.16 V low, the sources' M4 (gated by nb) slewed
    late and met the released floor (25 %, error at 20 us 1.13 %, ss_cold 1 us, scratch run); 2 units
    gated by the second hold line h2 read 0.92 % (ss_cold, 100 us) and 13.7 % (ss_cold, 1 us).
  - The window (XWP against XWN) now holds only h2 back, so settle opens with master_p carrying the
    feeder's current alone. First sized at 0.25 of an NMOS unit, it never let go on the block bench:
    a PMOS unit with its drain 2 V from master_p's M1's level reads 1.47 uA, not 1.0 (benches/blocks/
    startup.sp, which also got the masters' stand-ins at the array's sizes); now 0.4 of a unit.
  - Figures (schematic start-up block, drawn core and array extracted; `taskset -c 0,2 make
    startup-ramps CORES=2` at commit c8f0c23, build/ramps, all twelve runs completed; worst overshoot,
    error at 20 us, settle's opening after 3.0 V): tt 1 us 0.000 %, 0.249 %, 10.26 us; tt 10 us 0.000 %,
    0.038 %; tt 100 us 0.14 %; tt 10 ms 0.002 %; ss_cold 1 us 13.72 % (ISRC50), 0.837 %, 11.78 us;
    ss_cold 10 us 13.94 %, 0.212 %, 8.32 us; ss_cold 100 us 0.92 %; ss_cold 10 ms 0.0013 %; ff_hot 1 us
    0.0004 %, 0.048 %, 9.25 us; ff_hot 10 us 0.0004 %; ff_hot 100 us 0.11 %; ff_hot 10 ms 0.001 %. Time
    to 1 % after 3.0 V on 1 us: 17.6 / 19.1 us (tt / ss_cold). Least detector ratio 5.30 / 6.35 / 4.39,
    unchanged. The block bench (`make block B=startup`) passes (bench_ok 1); the block's own standing
    current 1.03 uA there. Other benches with this block (`signoff sim signoff/rudbias.toml psrr
    linereg stability atest iq atest_powerup compliance ripple noise --corner tt,ss_cold,ff_hot -j 3`,
    build/all, as far as it had run by the deadline): linereg 0.0177 / 0.0284 / 0.0118 %/V (was 0.0177
    / 0.0284 / 0.0130), iq 98.7 uA at tt (was 97.7: the window's copy), compliance 0.038 / 0.030 /
    0.046 % (unchanged), atest worst error 0.0001 / 0.0000 / 0.0038 % (unchanged). psrr, stability,
    atest_powerup, ripple, noise, atestmc's 30 samples and `make crossings` were not run to the end
    with this block in the time given.
  - What is weak: at ss_cold on the 1 us ramp the row startup (1 % at 20 us) is met by 0.16 % only
    (time to 1 % 19.07 us after 3.0 V): the ceiling on h2 holds nb, so the sources' cascodes come on
    later than with the first cut, and the floor's release still leaves a 14 % overshoot on ISRC50. A
    ceiling released between the two (an NMOS switch on hb, the inverted h) was tried on scratch decks
    and not finished; h2 started at a lower threshold of hb mended most of it (the crossing entry
    below).
  - A new stop, not understood: an intermediate version (ceiling gated by h) stopped the 10 ms ramp at
    ss_cold with 'timestep too small' at 1.88 ms (VDD 0.56 V, node xbvdd.mid, none of the block's nodes
    moving); deleting either the floor's switch or the window's reset of h2 let the same deck run past
    it, so it is the solver's history, not a flip. The committed block runs that case through.
- Outcome: the row startup_overshoot is met at every corner and ramp of `make startup-ramps` (13.94 %
  at worst, ss_cold 10 us) and is off the pending list; the aim of 10 % is missed at ss_cold on 1 and
  10 us. With hb's lower threshold and the slew-limited release (two entries below) 10.66 and 10.81 %
  there, still just over the aim.

## The stability bench lost its cells on the extracted array
- Failed: with the array's layout key, `stability` stopped at every corner: "unknown subckt ...
  rudbias_rgcn" (`signoff run` with both layout keys).
- Cause: its opened-loop copies instance the cells rudbias_rgcn and rudbias_rgcp, which only the schematic
  file defines; the run's netlist is then the array's flat extraction.
- Fix: the deck includes ip/rudbias_mirrors.sp for the two cells; the run's own netlist comes first, so
  its rudbias_mirrors is the one simulated. The copies carry no wiring capacitance (said in the deck).

## `make crossings` refused by signoff
- Failed: "the deck of bench linereg never uses {ramp}, which this row or its corners set".
- Cause: one `signoff sim` call gave --at ramp=1e-6 to every bench.
- Fix: two calls, the start-up bench alone with the ramp.

## Start-up hysteresis stopped the 10 us ramp
- Failed: with each detector's load split into 2940 + 735 um of rhigh and the smaller part shorted by a
  switch while the detector reads no current (review D1's hysteresis), the start-up bench's 10 us ramp at
  tt stopped with 'timestep too small' at the VDD bond: at 2.07 us with 0.45/1 um switches (attempt 1),
  at 2.70 us with 0.45/2 um (attempt 2). The 1 us, 100 us and 10 ms ramps and the block bench passed.
- Cause: bisection in copies of the deck put it on the NMOS switches (with them removed the same run
  went on): at a VDD near 0.9 V the switch flipping and the detector inverter's regeneration were fast
  against the steps the solver could take at the bond.
- Fix (attempt 3): 0.45/8 um switches, slow and still far below the 2 Mohm they short. The startup bench
  then completes on the 1 us, 10 us, 100 us and 10 ms ramps at tt, ss_cold and ff_hot, settle opens in
  every run, the least detector ratio stays 5.30 / 6.35 / 4.39.

## The mux's level-shifter latches flipped together on the supply ramp
- Failed: with the start-up hysteresis in place, `signoff run` stopped one atestmc sample (tt, sample 30)
  at 1.66 us with 'timestep too small' at the VDD bond, and `make crossings` stopped start-up at
  ff -40 C 3.6 V wcs (1 us ramp) at 0.39 us, the review's D1 case. The start-up detectors were not
  moving there (a 'save all' rerun of each case, ordered by dV/dt at the stop).
- Cause: the mux's level-shifter latches. With VDDD off, sel rode up with VDD through MPA while selb
  lagged, and near 1.4 V of VDD all eight latches resolved to "deselected" at once (sel 1.06 to 0.77 V
  in the last 5 ns); in the atestmc sample channel 0's latch flipped at 0.8 V of VDDD as TEST_EN rose
  with VDDD. The hysteresis only moved which sample met it (its new devices shift the mismatch draws).
- Fix: a power-up preset in each channel, about 9 fF of cap_cmim from selb to VDD and from sel to VSS.
  The latch now follows VDD into "deselected" with no flip (sel stays at 0 V, selb within 10 mV of VDD
  over the whole ramp at ff -40 C 3.6 V wcs); both stopped cases complete. The mux block bench's break-
  before-make gaps are unchanged (1.07 to 1.43 ns); its deselect after VDDD falls goes from 50 to 73 ns.

## The decoder's stock flow stopped at the supply grid
- Failed: the first `flow/run.sh` stopped in floorplan's pdn step: `[ERROR PDN-0185] Insufficient width
  (19.68 um) to add straps on layer TopMetal1` (the decoder's core at 30 % utilisation is about 20 um wide).
- Cause: the platform's pdn.tcl lays TopMetal1 and TopMetal2 stripes at a 75.6 um pitch from a 13.6 um
  offset, which needs a core over 53 um wide; a block of about fifteen cells has no use for such straps.
- Fix: flow/pdn.tcl, the platform's grid less those two stripe layers: the Metal1 rails follow the rows
  and end on the TopMetal1/TopMetal2 core ring, which holds the block's supply pins. The flow then ran
  to a routed GDS in 49 s with no routing or antenna violation.

## The model's rejection disagreed with the transistors by up to 9.6 dB (bench model, first cut)
- Failed: the first cut of the model (each gate line as one node with a capacitance to each rail, each
  output as gm of its line plus a capacitance to its other rail, the core as G + jwC) read -43 dB on the
  sinks at 1 MHz against the whole circuit's -51 dB, and -36 dB on the sources against -33.6 dB, at tt
  (parameters from the block runs of `signoff sim signoff/rudbias.toml model --corner tt`, scratch run).
- Cause, three parts, found by solving the array's measured port admittances against the whole
  circuit's own node voltages at 1 MHz (a pass-2 rerun printing v(nb), v(nbf), v(pb), v(pbf)):
  (1) the core's supply coupling at 1 MHz has a real part 200 times its DC value (a coupling into its own
  gate line, which answers with a pole near 0.8 MHz), so G + jwC lost it; (2) the block runs held the
  start-up detectors' inputs msn and msp at fixed levels, while in the IP each 8 Mohm load leaves its
  sense copy in triode and couples nb and pb to a node that moves; (3) the array's bias tees (1 F, 1e9 H)
  left ngspice's .ac sweep solving 1 MHz with the pivots of its first frequency: pbf's coupling read 20 %
  off a fresh single-point .ac.
- Fix: the core's coupling as G + jwC / (1 + jf/f_c) from its DC and 1 MHz values; the start-up block
  in the core's and the array's block runs, as the top cell wires it; bias tees of 1 mF and 1e7 H (sweep
  and single point then agree to 0.05 %); the model takes the array's rail-referred port admittances
  from 1 Hz to 100 MHz. The model then reads within 0.35 dB of the transistors at every output at tt.

## The model bench on the all-schematic circuit stopped at ss_cold (outside CI, open)
- Failed: `signoff sim signoff/rudbias.toml model --corner tt,ss_cold,ff_hot --schematic` (commit
  ebb283d's tree) ran at tt and ff_hot (the model within 0.07 and 0.16 dB of the schematic's rejection at
  1 MHz) but stopped at ss_cold in the array block run: its operating point failed (gmin stepping,
  source stepping and the transient op all failed), so every .ac and .noise after it failed too.
- Cause: not found. The same deck converges on the drawn array's extraction at all three corners (the
  sign-off's netlist); on the schematic array at ss_cold it doesn't, with its node guesses (nb 1.1 V,
  pb 1.75 V) or with guesses referred to the corner's supply (pb at VDD - 1.4 V, one scratch run).
- Fix: none yet. The sign-off runs the model on the extracted array, where it converges; the schematic
  agreement at ss_cold is not shown.

## One atestmc mismatch sample stopped after the decoder was typed from the flow's netlist
- Failed: `.ci/run` on a clean clone of affe46d: atestmc's tt sample 18 stopped at 1.66 us with
  'timestep too small' (trouble at the VDD bond's mid node), so atest_ratio_mismatch had no value and the
  sign-off ended SIGNOFF FAIL. The 29 other samples, and every other bench, ran.
- Cause: the decoder's new cells (nand2b, nor) change the event in which channel 0's level shifter
  flips while VDDD and TEST_EN ramp together (1 to 2 us in this deck), and they change every later
  device's mismatch draw; in that draw the flip defeated the 200 ns largest step. The same sample with
  the earlier hand-instanced decoder ran through (scratch run), as it did with a 50 ns largest step or
  with rshunt 1e12 (the first left the circuit as it is, so it was kept).
- Fix: benches/atestmc.sp's transient takes a largest step of 50 ns; the sample then reads 4.93385 uA
  on code 0 (rshunt: 4.93374 uA), and the 30 samples were run again (`signoff sim ... atestmc`).

## The tester's per-code limits failed good dice (design review E1)
- Failed: the datasheet's limits for code 0 at 27 C and 3.3 V, 4.33 to 5.84 uA, rejected two good dice:
  fast MOS with wcs passives (high R) reads 4.1336 uA, slow MOS with bcs passives (low R) 6.1419 uA
  (`make tester-limits` at commit 82e227d, ext: core and array extracted, C only; the review's runs read
  4.134 and 6.142 uA).
- Cause: the limits came from two pairs only, slow MOS with wcs passives and fast MOS with bcs, whose
  shifts cancel in a beta multiplier: it holds gm (about 1/R), so its current goes as 1 / (mu Cox R^2)
  and the extremes are fast MOS with high R and slow MOS with low R. The guard band also left out the
  reference's own mismatch and took the temperature coefficient as 0.18 %/C (the core gives 0.245 to
  0.264 %/C at 27 C).
- Fix: the limits are the least and the most reading over all four MOS x passives pairs at 3.0, 3.3 and
  3.6 V and tt, plus a guard band (tester's accuracy, the test floor's +/-3 C, the reference's and the
  replica's mismatch) kept in one limits file; `make tester-limits` runs the pairs and fails on a reading
  outside, on a guard band not held, or on a datasheet table that differs from the limits file or the
  run (datasheet, "Production test through ATEST").

## The sign-off did not fit CI's two cores (design review E5)
- Failed: `.ci/run` held to two cores was still in the whole-circuit configuration after 71 minutes (the
  review's run); the cost table of docs/ci-cost.md (CPU time of every bench a corner and a sample, after
  the step guide and the shorter runs) put `make test` at 16,990 CPU s, 142 minutes on two cores.
- Cause: most of the time was not settling but the package. Each supply comes through a bond of 1 nH and
  0.1 ohm onto a 0.3 pF pad: a tank near 9 GHz with a Q of some hundreds. Every switching edge (a SEL
  change, the decoder's cells, a replica moving onto ATEST) rang it, and the solver followed the ring in
  7 to 47 ps steps for about 0.5 us: 3,000 of the 3,933 time points of the atest bench at tt. A settled
  microsecond costs about 5 points.
- Fix: the die's supplies decoupled and damped (ip/rudbias_decap.sp: 20 pF with about 6 ohm from VDD,
  10 pF with about 12 ohm from VDDD, to VSS), which a die would carry anyway; the KLU solver in the
  benches that run only a transient; the start-up bench on its own 50-segment ramp without the 2 ns
  step guide. Each alone, old against new on the atest bench at tt (`signoff sim ... atest --corner tt
  -j 1`, one core each): 187 CPU s; KLU 156 s; KLU and the VDDD damping 147 s; KLU and both 112 to 114 s;
  every figure the same to the digits printed. At ss_cold the atest bench fell from 445 to 106 s, a
  mismatch sample of atestmc from 204 to 128 s at tt.
- Not a fix: a 0.1 ohm short in place of ATEST's own bond changed nothing (158 s).

## KLU stopped what its .op or a slow ramp needed
- Failed: with KLU the two-pass benches' second pass stopped ("op simulation(s) aborted", psrr and
  stability at tt), the start-up bench's 10 ms ramp at ff_hot stopped with 'timestep too small' at
  the VDD bond at 6.05 ms (VDD 2.2 V) while the same ramp at tt and ss_cold ran past 7 minutes, and the
  compliance bench ran past 11 CPU minutes at ss_cold and ff_hot (about 2 without KLU). A 1 us largest
  step on the 10 ms ramp with KLU ran slower than the default solver with 5 us steps.
- Cause: not found; the same decks complete with ngspice's default sparse solver (and kit-notes already
  keep .noise off KLU).
- Fix: KLU only where it was run at the corners and found faster (atest, iq, linereg, pair, ripple;
  atestmc had it too until two of its samples stopped, below); the two-pass benches and the noise, compliance and start-up benches keep the default
  solver. The start-up bench's 10 ms ramp then completes at tt, ss_cold and ff_hot in 125, 204 and 119 s
  of wall time (five runs on four shared cores). KLU would run the start-up bench's faster ramps in 45 to
  70 s against 73 to 268 s, but one deck serves every ramp, and an .if on the ramp parameter around
  `.options klu` did not keep KLU off the 10 ms ramp (its run stopped the same way).

## The ripple bench stopped in the start-up
- Failed: with the fourth start-up block and the on-die decoupling, the ripple bench stopped with
  'timestep too small' at the VDD bond (node xbvdd.mid) before its aggressor starts at 60 us: at ss_cold
  at 10.46 us (reltol 1e-4, chgtol 1e-12, largest step 1 us: the two-core CI run of e9278d3 and a single
  run), at ss_cold at 12.5 us (reltol 1e-3, 200 ns), and at tt at 8.67 us (reltol 1e-3, chgtol 1e-13, 1 us).
  Runs that went through: tt whole and ss_cold to 16 us with reltol 1e-3, chgtol 1e-12 and 1 us; tt and
  ff_hot whole with reltol 1e-3 and 200 ns; ss_cold to 16 us with reltol 1e-4, chgtol 1e-13 and 200 ns.
- Cause: not found. The stop moves with the step history rather than with one setting, and falls in
  the start-up block's release at each corner (settle opens 10 to 12 us after the ramp at ss_cold). Only
  this bench crosses the start-up with a 1 us largest step and chgtol 1e-12.
- State: the bench takes reltol 1e-3, chgtol 1e-12 and the 1 us step, which ran tt and ss_cold's start-up
  through; the CI run named in the README is what shows all three corners. Still it stopped again at
  ss_cold with XHBN widened: the cause was the release's nanosecond edge, mended by slew-limited settle
  drivers ("The release stopped the transients", below).

## The start-up error at 20 us missed 1 % at one crossing (mended)
- Failed: `make crossings` on e9278d3: 1.006 % at ff -40 C 3.6 V wcs on the 1 us ramp (limit 1 %), and
  0.946 % at ff 105 C 3.6 V wcs; the CI corners read 0.25 / 0.84 / 0.05 %. With the first cut it was
  0.090 % there.
- Cause (a rerun of that deck with the gate lines and hold lines saved, plain ngspice): while the ceiling
  on nb shares Iref with master_n's M1 (two equal copies on one gate), nb sits at the level of half the
  current (0.861 V against 0.978 V final) from about 6 us to the ceiling's release at 10.25 us, so the
  sinks read -51 % and the sources' M4 (gated by nb) drive their M2 gates down from VDD at half rate. The
  sources' residual at 20 us is that slew (ISRC50's M2 gate 1.851 V against 1.843 V final at 20 us, its
  M1 drain 5 mV off), not the filter; the sinks' is the filter's tail from the bypass opening with nb
  still 6 % low.
- Tried on that deck (scratch runs; error at 20 us after 3.0 V, worst overshoot): h's charging source
  1.55 x wider, and h2's too: 0.69 %, but 20 % overshoot on the sources; h's source 2 x wider: 0.49 %,
  34 %: the floor then fades before master_p's cascode conducts. hb's inverter with its NMOS 4 x wider
  (threshold 1.05 V in place of 1.35 V at tt, 3.3 V): 0.85 %, 0 % overshoot; 9 x wider: 0.85 %, 0 %.
- Fix: XHBN 4 x wider (ip/rudbias_startup.sp): h2, and with it the ceiling's fade, starts as the floor
  begins to fade, about 0.6 us sooner. With it alone, `signoff sim crossings/crossings.toml startup
  --corner <the eleven> --at ramp=1e-6` (scratch clone, build/x1) read 0.886 % at ff -40 C 3.6 V wcs and
  `make startup-ramps`' runs 0.186 / 0.745 / 0.027 % on 1 us at tt / ss_cold / ff_hot (was 0.250 / 0.838
  / 0.048). With the slew-limited settle drivers of the entry below as well (build/x3 and build/r3 of a
  scratch clone; test mode is off in this bench, so the mux's change does not enter): 0.805 % at ff -40 C
  3.6 V wcs, 0.662 % at ff 105 C 3.6 V wcs, 0.22 % or less elsewhere, overshoot 6.71 % at worst over
  the eleven; at the CI corners 0.159 / 0.635 / 0.021 % on 1 us, overshoot 0.00 / 10.66 / 0.00 % on
  1 us and 10.81 % at ss_cold on 10 us, every one of the twelve ramp runs completing. The margin at
  ff -40 C 3.6 V wcs is 0.2 %: the sources' cascode slew is set in the drawn array (M4's current into
  M2's gate), which this block does not change. `make crossings` on a clean clone of 0ec0651 (the
  committed circuit) read the same start-up figures at every crossing and met every row
  (docs/crossings.md).

## The model's rejection fell 4.9 dB off the transistors' on the sinks
- Failed: model_agreement 4.87 dB at tt and 4.43 dB at ff_hot (limit 3; 1.17 dB at ss_cold), in the
  two-core CI run of 3565efa: the model read the sinks -48.3 to -50.6 dB at tt where the transistors read
  -51.9 to -55.4 dB; the sources agreed within 0.7 dB.
- Cause: the fourth start-up block has an nb input (its ceiling and window devices). Both model block
  runs wired it to nb: the core's (benches/model_blocks/core.sp, on the metered nb) and the array's
  (benches/model_blocks/array.sp): the model counted the block's coupling from VDD into nb twice.
- Fix: the array's block run feeds the start-up block's nb input from a VCVS copy of nb, so it reads
  nb's level and loads nothing there; the core's block run keeps it on nb. (Moving it off the core's
  nb instead read 0.74 and 0.21 dB at tt and ss_cold, but left the core's nb admittance near zero and the
  model's ff_hot solution ran away, 104 dB.) Model bench at the three corners after the fix (`signoff sim
  signoff/rudbias.toml model --corner tt,ss_cold,ff_hot` on commit 3565efa with the mended block deck):
  model_agreement 0.80 / 0.23 / 0.15 dB, the model's worst rejection -34.7 / -34.0 / -35.4 dB.

## Two atestmc mismatch samples stopped at the start-up block's release (mended with the next entry)
- Failed: in the two-core CI run of 3565efa, atestmc samples 9 and 18 of 30 stopped with 'timestep too
  small' at the VDD bond (node xbvdd.mid) at 11.17 and 11.00 us, at tt, where the fourth start-up block
  releases (settle opens about 10.3 us after the ramp); the other 28 read 0.834 % at worst (limit 1 %).
  The row atest_ratio_mismatch therefore fails CI.
- First taken for the KLU solver: the two samples' decks from that run, on plain ngspice, ran through on
  the default solver (2,912 time points each), so 67bca43 took KLU out of the atestmc deck.
- Failed again: the two-core CI run of 7cae39a (84.0 minutes, default solver) stopped sample 1 the same
  way at 10.99 us; every other row was met there (model_agreement 0.80 dB). The KLU reading was wrong:
  the stop moves from sample to sample with the step history. The cause and fix are the next entry.

## The release stopped the transients (mended)
- Failed: besides the atestmc samples above, `signoff sim signoff/rudbias.toml atestmc ripple ...
  --corner tt,ss_cold,ff_hot` on a scratch clone with XHBN widened (build/all) stopped atestmc samples 2,
  3, 10, 15, 16, 24 and 25 at ss_cold and 17 and 28 at tt, and the ripple bench at ss_cold, all with
  'timestep too small' at xbvdd.mid between 10.4 and 12.2 us: every one at settle's fall.
- Cause: the settle chain. h2 ramps at about 1 V/us, but XI1's output then drove two 2u/0.5u inverters,
  so settle_b and settle moved rail to rail in about a nanosecond and, with test mode on, the mux's
  channel latch flipped in the same nanosecond as the hold let go (a trace of CI's sample 1 with a 20 ns
  step: settle from 3.3 to 0.2 V and AN from 0 to 3.2 V within 0.3 ns at 11.124 us). The solver comes to
  that edge in steps of 200 ns to 1 us (h2's slow ramp lets it) and fails to cut down through it. A
  20 ns largest step crossed it (sample 1), as did 0.45/4 drivers for all but the ripple deck.
- Fix, first half: slew-limited settle drivers (ip/rudbias_startup.sp): 0.45u/20u PMOS and 0.45u/40u
  NMOS (2 and 3.4 uA at tt) into 0.15 pF of cmim on each of settle and settle_b, so the release takes
  0.2 to 0.3 us. The ten stopped decks (truncated at 14 us, plain ngspice) all ran through with it.
- Failed next: atestmc at tt with it (`signoff sim signoff/rudbias.toml atestmc --corner tt`, scratch
  clone): sample 27 stopped at 10.94 us. A trace: settle_b at 1.0 V of its slow rise, the mux's channel 0
  latch regenerating as its hold let go (selb 2.6 -> 1.65 V), and then its ATEST gate drivers, which
  switched in 0.3 ns and threw the replica's node from 3.28 V to the forced 1.5 V in half a nanosecond.
- Tried: the ATEST gate's turn-on slew-limited in the mux (AN's series PMOS 0.45u/10u, AP's NMOS
  0.45u/20u): the eleven stopped decks ran through, but atestmc at tt then stopped sample 14 at 11.02 us,
  again with the latch just regenerating (AN had not moved), and the mux's block bench read a
  break-before-make gap of 46 ns on channel 0 (1.1 to 1.4 ns before), with the sink replica's node
  falling to VSS while it floated. Not kept.
- Fix, second half: a step guide in the atestmc deck (the one bench whose channel is selected before
  the release), corners every 50 ns from 9.5 to 13 us (benches/atestmc.sp, which says why). With a 50 ns
  largest step all twelve stopped decks (samples 14 and 27 of the slew-limited release among them, and
  the ripple deck) ran through. The mux's latch is unchanged: it is held deselected until the release
  (design review D4) and flips once then, as at any change of SEL.

## The two-core CI run went 1.7 minutes over the 100-minute budget
- Failed: `.ci/run` on a clean clone of 0ec0651 under `taskset -c 0,1` and /usr/bin/time -v: 6,099 s
  (101.7 minutes) wall, 12,008 s user, SIGNOFF PASS; the run of 7cae39a took 84.0 minutes.
- Cause: the atestmc bench, about 5,000 s of run time over its 30 samples against 3,700 s: the
  slew-limited release and the 50 ns guide over it cost about 12 % more time points a sample and more
  Newton work per point at the release (the startup and ripple benches also took some 200 s more each;
  other runs shared the machine's other cores during both CI runs).
- State: within the budget, no bench changed: the same command on a clean clone of 33cdb04 (comments
  and documents only since 0ec0651), with no other runs on the machine, took 5,757 s (95.9
  minutes) wall and 11,331 s user; atestmc's 30 samples 4,514 s of run time. The margin is thin; the cut
  at hand, not made: start atestmc's SEL codes earlier than 45 us.

## The decoupling block could not be drawn (design review F1)
- Failed: ip/rudbias_decap.sp held one cap_cmim of 115 um x 115 um (13,225 um2, 20 pF) on VDD and one
  of 81 um x 81 um (6,561 um2) on VDDD; the kit's KLayout deck holds a MIM device to 5,625 um2 (MIM.g)
  and its cmim generator to 8 pF. The schematic simulated; the block, and so the macro, could not pass DRC.
- Cause: each capacitor was sized as one device, by area alone.
- Fix: three units of 66.4 um x 66.4 um on VDD and two of 57.3 um x 57.3 um on VDDD (the same areas),
  each group behind its old rsil (5.8 and 11.5 ohm at 1 GHz against sqrt(L/C) of 7.1 and 10 ohm); drawn in
  layout/rudbias_decap.tcl and signed off alone in signoff/rudbias_decap.toml (DRC, LVS, and the peak
  impedance behind the bonds, 1.61 sqrt(L/C) at tt against at most 2). Magic's cap_cmim generator stops
  at 30 um: the script lifts its limit to the deck's 75 um. The rsil generator's p-tap ring came within
  EXTB.c's 0.31 um of its EXTBlock: the script widens the ring.
- Tried: one rsil a unit (three times and twice the group's resistance, 22 ohm each). The block's own
  figures were as good (peak 1.47 sqrt(L/C)), but the whole circuit's ripple bench at tt then stopped in
  the start-up with 'timestep too small' at the VDD bond (xbvdd.mid): at 8.2 us (schematic), 7.7 us
  (extracted) and, with 18 ohm units, 10.0 us; the split with one rsil a group ran through (schematic,
  worst_error_pct 0.124 %, as before). The deck's start-up is fragile ("The ripple bench stopped in the
  start-up", above), so this is a reading, not a cause. Not kept. Runs: `signoff sim signoff/rudbias.toml
  ripple --corner tt` on the uncommitted tree, the decoupling block's [[cell]] in place or left out.
- Kept, whole circuit at tt with the block extracted (`signoff sim signoff/rudbias.toml ripple iq
  --corner tt -j 2`): worst_error_pct 0.124 %, worst_share_error_pct 0.0068 %, worst_ripple_pp_pct
  2.96 %, iq 98.66 uA, against 0.124 %, 0.0069 %, 2.92 % and 98.66 uA with the one-device schematic.

## The feeder's loop could not be read in place (design review F2)
- Failed: `signoff sim signoff/rudbias.toml stability --corner ss_cold,ff_hot -j 2` (extracted array; a
  cut, not committed, that opened master_n, master_p and the feeder inside the array): at ff_hot the
  feeder's loop gain read -306 at 1 Hz (phase -180 deg), refused as 'not a negative-feedback loop'; at
  tt it read +10,700 against +1,380 on its copy.
- Cause: with the feeder's X / XS opened, nothing holds its X: pb - M4 - G2 - X - M1 (through its output
  resistance) - pb is a positive loop, of gain about 0.9 at tt and 5 at ff_hot (1 - copy's gain /
  in-place gain at 1 Hz). The opened circuit is then not stable by itself and no margin can be read at
  that break; the closed circuit is (the transient settles, .op keeps its currents). The masters' reads
  show no such sign change.
- Fix: the masters are opened in place; the feeder stays on its bench copy, which feeds master_p's copy,
  not pb.

## The mismatch rows from operating points (design review F7)
- Failed: an .op of the whole circuit from a few hand seeds (nb, pb, the core, the start-up block) did
  not converge by Newton: dynamic gmin stepping took 15 to 20 s an op, and at SEL code 4 it and source
  stepping failed and ngspice fell back to its transient op, which stopped ('timestep too small'). A
  transient from the operating point with short steps per code cost 130 s a sample (against 150 s for
  the 80 us deck) and stopped twice at the VDD bond with 100 ns and 20 ns SEL edges. Scratch runs on
  sample 1 of the CI run of 33cdb04, tt.
- Cause: Newton needs every node near its solution, the decoder's and the mux's too; the hand seeds
  left most at 0 V.
- Fix: benches/lib/seeds.inc, the whole working state for each mode (SEL codes 0 to 7, test mode off),
  typed by benches/seeds.py from short transients of the nominal circuit (`make seeds`). Each sample's
  op then converges by Newton alone: an atestmc sample 47 s (eight ops), a pair sample 6 s, against
  about 150 s and 38 s; a fallback to the transient op fails the run (benches/post/figures.py reads
  run.log). Samples 1 and 2 read the transient's currents to 0.003 % (`signoff sim ... --samples 2`
  against the CI run of 33cdb04); the nominal sample's figures in `make forms`.
- Also (two-core budget): psrr, noise and the model bench's whole-circuit sweep are one run each from
  the same seeds (mode 8) in place of a 45 us start-up transient and an .op from its end; stability's
  pass 1 is an .op from the seeds. A first cut of stability in one pass took 815 to 984 s a corner:
  each of its 28 .ac runs solved its own operating point by gmin stepping, the bench copies' nodes being
  unseeded; pass 2 from pass 1's state takes 173 to 181 s (was 208 to 365 s). Figures unchanged at tt,
  ss_cold and ff_hot (`signoff sim signoff/rudbias.toml psrr noise stability model --corner
  tt,ss_cold,ff_hot`): rejection -33.9 dB worst, noise 1.84 / 1.49 / 2.27 pA/rtHz, phase margin 77.23 deg
  worst, model agreement 0.64 dB.

## The start-up error at 20 us had a fifth of its margin left at ff -40 C 3.6 V wcs (design review F6)
- Failed: 0.805 % at ff -40 C 3.6 V wcs on the 1 us ramp against 1 % (aim 0.5 %), 0.662 % at ff 105 C
  3.6 V wcs, 0.635 % at ss_cold (CI, 33cdb04).
- Cause (the run's deck rerun in plain ngspice with nb, pb, nbf, pbf, h, h2 and the cells' M2 gates
  saved): the ceiling holds nb at half current (0.86 V, final 0.978 V) until h2 rises at about 10 us, and
  settle falls at 11.5 us with nb 0.937 V and pb 2.616 V (final 2.495 V): the floor fades only as h nears
  VDD - |VT| (11.5 to 13.5 us), so pb comes down after the bypass has opened. The lines then settle through
  the filters' R (about 3 us), and the source cells' M2 gates (M4 on nb) slew until about 20 us.
- Attempt 1 (probe on that deck): XCH2 24u (0.86 pF): 0.55 %.
- Attempt 2 (probe): XI1's threshold raised (XI1P 2.25u/2.5u, XI1N 0.45u/25u), settle 1.2 us later: 0.63 %;
  ss_cold 0.47 %.
- Attempt 3 (probe): settle's first stage a NAND of h2 and h (settle waits for the floor's fade): 0.60 %;
  ss_cold 0.52 %. XHBN 4 x wider (h2 sooner) with XCH2 24u: 0.65 % (its gate load slows h, so the floor).
- XCH2 27u (1.1 pF): 0.43 % there, 0.537 % at ff 105 C 3.6 V wcs, settle 14.67 us after 3.0 V at worst
  (tt 105 C 3.0 V); but the 10 ms ramp at ss_cold stopped with 'timestep too small' at the VDD bond at
  1.83 ms (VDD 0.55 V, every node of the block still subthreshold and smooth; the same deck with 17u, 26u
  and 28u ran past it): the slow ramp's step sequence, not a circuit event. Not kept. 30u read 0.32 %
  but would open settle near the row's 16 us at the slow corners (XHC2 is weakest there).
- Kept: XCH2 26u (1.0 pF). Every crossing, 1 us ramp: 0.471 % at ff -40 C 3.6 V wcs, 0.537 % at ff 105 C
  3.6 V wcs (misses the 0.5 % aim), 0.23 % or less elsewhere; overshoot 4.42 % at worst (was 6.71 %);
  settle 14.30 us after 3.0 V at worst (tt 105 C 3.0 V; was 11.51, limit 16).
  CI corners, 1 us to 10 ms ramps: 0.346 % at worst (ss_cold, 1 us; was 0.635 %), settle 14.26 us at worst
  (was 11.97); atest_powerup at tt 0.102 % (was 0.053 %), iq at tt 98.66 uA (unchanged). Runs named in
  the crossings document.
- Open: 0.5 % at ff 105 C 3.6 V wcs. There the sources are still rising at 20 us (-14 % at 16 us, -1 % at
  20 us, within 0.05 % by 25 us): their M2 gates' slew, the same 0.537 % with 26u and 27u, so a later
  release does not move it; an earlier ceiling fade or a faster slew (M4's current, the drawn array)
  would. A longer hold would also cost the settle row its margin at the slow corners.

## The ripple bench stopped in the start-up once more
- Failed: the two-core CI run of 2a06e33 (47.6 minutes) ended SIGNOFF FAIL: the ripple bench at tt
  stopped at 8.67 us, in the start-up, with 'timestep too small' at the VDD bond (xbvdd.mid); every other
  row was met and the faults caught. The same deck had run through at tt with the split decoupling block
  alone, and at ss_cold and ff_hot on the merged circuit before the longer h2 hold.
- Cause: the deck's start-up transient (1 us ramp, 60 us of settling) at reltol 1e-3 and chgtol 1e-12,
  fragile at the bond since its first cut (above); the start-up is the startup bench's, not this one's.
- Fix: the deck starts in the working state, its transient's operating point from the seeds (mode 8),
  and the aggressor switches from 1 to 3 us; no KLU (it refuses the nodesets). Figures as before
  (`signoff sim signoff/rudbias.toml ripple --corner tt,ss_cold,ff_hot`): 0.124 % against nominal at tt,
  share errors 0.0067 / 0.0039 / 0.0128 %, peak-to-peak 2.96 / 2.44 / 2.84 %; 320 to 348 s a corner.

## The stability bench's first operating point failed at three crossings
- Failed: `make crossings` on c7d6e5f: stability's pass 1 (an .op from the seeds, the bench copies'
  nodes unseeded) fell back to the transient op at ff 105 C 3.0 V, tt 105 C 3.0 V and ss -40 C 3.0 V
  bcs ('DC solution failed', then 'timestep too small'); the bench refused each run. tt, ss_cold and
  ff_hot converged by gmin stepping.
- Cause: the copies' X, G2 and output nodes started at 0 V.
- Fix: nodesets on the copies' nodes in benches/stability.sp, from the state at tt (PMOS cells' as VDD
  less their drop). The six runs read 85.4 to 85.7 deg for master_n and 76.8 to 78.1 deg at worst; tt,
  ss_cold and ff_hot as before (77.61, 77.23, 77.69 deg). Run with six at once, two pass-2 decks (about
  4.5 GB each) were killed by the kernel for memory and run again two at a time.

## Start-up missed 1 % at 20 us at slow MOS, 105 C, 3.0 V, wcs (mended)
- Failed: the startup bench on the 1 us ramp at ss, 105 C, 3.0 V with res, cap and hbt wcs (VDDD 1.08 V):
  1.31 % (sources 1.31 % low, sinks 0.49 %), every output inside 1 % only 20.4 us after 3.0 V, settle
  open at 16.6 us; 0.64 % at 3.6 V (`signoff sim signoff/rudbias.toml startup --corner ss_cold --at
  temp=105 --at vdd=3.0,3.6`, on 5556df9). CI held slow MOS only cold, and the crossings had no slow-MOS
  corner at 105 C; the same corner with typical passives read 0.32 %.
- Cause (the run's deck rerun in plain ngspice with h, h2, nb, pb, nbf, pbf and the cells' M2 gates
  saved): h and h2 were charged by PMOS devices gated by VSS, in triode, whose current follows mobility
  and VDD - VT: 0.24 V/us on h (tt 0.44). The ceiling held nb 0.19 V low until about 11 us, so the
  sources' M2 gates (M4 on nb) slewed late, and settle opened at 16.6 us with pb 32 mV above its level;
  the filter's 1.4 us left the sources 1.3 % low at 20 us.
- Attempts (scratch copies of the startup deck, 1 us ramp unless named; error at 20 us, overshoot):
  1. A copy of the core's current on kick (Iref rises with temperature) beside a VSS-gated device of
     half the current, on both holds: 0.35 % at the failing case; 0.60 % at ff -40 C 3.6 V wcs (was
     0.47 %).
  2. The copy added to h at full strength: 0.22 % at worst everywhere, but the sources overshot 50.8 %
     at ss_cold: the floor faded before master_p's cascode conducted.
  3. The copy on h2 alone: 1.04 % at the failing case.
  4. A mix whose current is flat from -40 to 105 C at ss, 3.0 V, on both holds: 0.75 to 1.01 % at
     ff -40 C 3.6 V wcs, where the sources need the ceiling to let go early.
  5. An rhigh of 13 Mohm from VDD in place of the copy: its body capacitance slowed h (1.14 to 1.68 %).
  6. The copy on both holds (0.6 of XHC beside it), hb's threshold at 0.8 V, h2's hold 1.2 pF: 0.29 % and
     0.40 %, overshoot 16.6 % at ss -40 C 3.0 V bcs; the floor's switch 4u/2u: 10.4 % and 0.46 %. On the
     100 us ramp at ss_cold the sinks then overshot 33 %: the copy keeps h2's current at VDD 1.8 V, where
     master_n cannot regulate yet, and the ceiling let go.
- Fix: the copy on h only (XHK 0.4/17 beside XHC 0.45/125), hb's threshold at 0.8 V (XHBN 3.6u/5u), the
  floor's switch 6u/2u (the fade starts later in h's ramp), h2 unchanged. Rows startup_ss_hot and
  startup_ss_hot_3v6 hold the case in CI.
- The startup bench's 10 ms ramp at tt then stopped with 'timestep too small' at 3.03 ms (VDD 1.0 V, as
  the detectors let h go); the same with XHK 0.4/16 or XHBN 3.4u/5u, so a step, not the circuit: the
  largest step is now a 4000th of a slow ramp (was a 2000th), and every 10 ms run completes.
- Figures (the committed circuit; runs named in the crossings document): 0.445 / 0.326 % at ss 105 C
  3.0 / 3.6 V wcs; 0.526 % at worst over the CI corners and thirteen crossings (ff -40 C 3.6 V wcs, over
  the review's 0.5 % aim; was 0.537 % at ff 105 C 3.6 V wcs); overshoot on the 1 us ramp 10.4 % at worst
  (ss -40 C 3.0 V; was 4.42 %) and 10.2 % at ss_cold (was 8.7 %), 10.8 % on the 10 us ramp (ss -40 C
  3.0 V bcs); settle 15.0 us at worst (ss 105 C 3.0 V), 13.6 us at the CI corners.
