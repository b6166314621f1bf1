# The sign-off's cost on CI (design review E5)

What `make test` costs in CPU time, bench by bench, on the step guide of benches/lib/guide.inc and the
shortened atest, atestmc, pair, iq and two-pass benches; what that means on CI's two cores; and the
figures that those bench changes moved. Design review E5 asks for a two-core CI run under 100 minutes,
named in the README: the first section gives it and the cuts made after the estimate; the sections after
it are the estimate at commit acbe492 (its 'Not done' is of that estimate).

## Start-up at slow MOS and 105 C (two more start-up runs)

- Run: `.ci/run` on a clean clone of commit eeefa17, same command: 5,687 s (94.8 minutes) wall, 10,824 s
  user and 95 s system CPU time, SIGNOFF PASS on the whole circuit (28 rows, three faults) and on the
  decoupling block. For its first 45 minutes the datasheet's curves (`make curves`, three cores) and the
  crossings' two new corners (three cores) ran on the machine's other six cores, and every bench took
  1.5 to 1.9 times its run time in the run of c7d6e5f below: the run does not measure the budget.
- Run time summed over each bench's runs: startup 2,526 s (fourteen runs), atestmc 2,434 s, atest
  1,862 s, ripple 1,671 s, model 862 s, stability 791 s, compliance 335 s, atest_powerup 271 s, pair
  244 s, linereg 204 s, flow 120 s, noise 88 s, iq 66 s, psrr 37 s; 11,520 s in all.
- What the change adds: the rows startup_ss_hot and startup_ss_hot_3v6 (two 1 us ramps at ss_cold's
  corner at 105 C, 98 s and 118 s of run time here), and the 10 ms ramp's largest step halved
  (ss_cold 384 s against 323 s, outside CI, with nothing else running).

## Operating points in place of start-up transients (design review F7)

- Run: `.ci/run` on a clean clone of commit c7d6e5f, `env HOME= CI=true taskset -c 0,1 /usr/bin/time -v
  bash .ci/run`: 3,231 s (53.8 minutes) wall, 6,174 s user and 64 s system CPU time, SIGNOFF PASS on the
  whole circuit and on the decoupling block; for its first 35 minutes the crossings and stability runs of
  docs/crossings.md ran on the machine's other six cores.
- Run time summed over each bench's runs (first to last file of each run folder, a fault's runs with
  their bench): atestmc 1,443 s, startup 1,246 s, ripple 965 s, atest 849 s, stability 531 s, model
  428 s, compliance 251 s, pair 197 s, atest_powerup 160 s, linereg 137 s, flow 81 s, noise 61 s, iq
  36 s, psrr 28 s; 6,412 s in all, against 11,828 s in the run of 33cdb04.
- What changed: atestmc takes one .op a SEL code (47 s a sample, was about 150 s) and pair one .op (6 s,
  was 38 s), psrr, noise and the model's whole-circuit sweep one run each, ripple a transient of the
  aggressor alone, all from benches/lib/seeds.inc (`make seeds`); stability's first pass is an .op from
  the seeds (173 to 181 s a corner, was 208 to 365 s). The startup, atest, atest_powerup, compliance,
  linereg and iq benches still start the IP by a supply ramp.
- The run before, of 2a06e33 (47.6 minutes), ended SIGNOFF FAIL: the ripple bench's start-up transient
  stopped at tt (docs/failures.md); c7d6e5f starts that bench in the working state.

## After the cuts: the two-core run

- Latest run: `.ci/run` on a clean clone of commit 33cdb04 (0ec0651 with comments and documents changed),
  same command, no other runs on the machine: 5,757 s (95.9 minutes) wall, 11,331 s user and 72 s
  system CPU time, SIGNOFF PASS, every figure as in the run of 0ec0651. Run time summed over each bench's
  runs (first to last file of each run folder, a fault's runs with their bench): atestmc 4,514 s,
  startup 1,322 s, pair 1,140 s, model 1,025 s, ripple 903 s, atest 877 s, stability 791 s, noise 289 s,
  psrr 241 s, compliance 240 s, atest_powerup 168 s, linereg 136 s, flow 66 s, iq 37 s; the drawn
  blocks' benches 79 s.
- The run before: `.ci/run` on a clean clone of commit 0ec0651 (the slew-limited start-up release, atestmc with
  its 50 ns guide over the release and on the default solver), same command: 6,099 s (101.7 minutes) wall, 12,008 s user
  and 71 s system CPU time, SIGNOFF PASS: 1.7 minutes over the budget of 100. The atestmc bench's
  30 samples took about 5,000 s of run time (first to last file of each run folder) against 3,700 s in
  the run of 7cae39a: about 12 % more time points a sample (3,151 against 2,811 on average) and more
  Newton work at the slew-limited release. Cuts not yet made: start the SEL codes earlier than 45 us (the
  outputs are settled by about 20 us after the ramp), which shortens every sample. The guide adds some 300 time points to an atestmc sample (3,089 to
  3,189 in a scratch run of four samples against 2,789 to 2,868 in the CI run of 7cae39a, which had no
  guide and took 84.0 minutes, 9,854 s user).
- The run of 3565efa below is the one the cost table was made from.

- Run: `.ci/run` on a clean clone of commit 3565efa under `env HOME= CI=true taskset -c 0,1 /usr/bin/time
  -v bash .ci/run` (other runs on the machine's other six cores): 5,182 s (86.4 minutes) wall, 10,112 s user and 66 s
  system CPU time; it ended SIGNOFF OPEN on the two drawn blocks (their tool rows) and SIGNOFF FAIL on the whole circuit, on two rows: model_agreement (4.87 dB at tt; mended after the run, docs/failures.md, 0.80 / 0.23 / 0.15 dB in a model-bench run of the mended decks) and atest_ratio_mismatch (mismatch samples 9 and 18 of 30 stopped at the start-up block's release; open, docs/failures.md); every other row was met and all three faults were caught. Costliest benches (CPU s summed over their runs, each run's first to
  last file in build/signoff/rudbias): atestmc 3,335 s (30 mismatch samples), the model bench 1,614 s (three corners, and three more for the filter_cap_rail fault), pair 1,177 s (30 samples), startup 1,143 s (twelve runs: four ramps at three corners) and atest 949 s (three corners, and three more for the mux_enable_swap fault).
- Cuts since the estimate below (142 minutes), each with the single runs that measured it (`signoff sim
  ... -j 1` on one core each, or a plain ngspice run of the signoff run's deck; CPU s where /usr/bin/time
  read it, else wall time of one run on its own core, "wall"):

| cut | bench, corner | before | after | figures |
|---|---|---|---|---|
| KLU (`.options ... klu`) | atest, tt | 187 CPU s | 156 CPU s | equal to the digits printed (meas.txt identical) |
| KLU and damped decoupling of VDD and VDDD (ip/rudbias_decap.sp) | atest, tt | 187 CPU s | 112 CPU s (decoupling in the bench), 121 s wall in the CI run of e9278d3 | equal to the digits printed except test entry, 0.0025 to 0.0022 % (limit 0.2) |
| the same | atest, ss_cold | 445 CPU s | 106 s wall (single run), 123 s wall (CI run of e9278d3) | atest ratio 0.0013 %, test entry 0.0042 % |
| the same | atestmc, one sample, tt | 204 s | 128 s wall; 103 CPU s (plain ngspice); KLU since taken out again (two samples stopped, docs/failures.md), about a fifth more | sample 1 0.40 % |
| the same | linereg, tt / ss_cold / ff_hot | 62 / 134 / 65 CPU s | 48 / 55 / 41 s wall (CI run of e9278d3) | see the README's table |
| no 2 ns step guide (its own 50-segment ramp guides the steps) | startup, tt, 1 us / 100 us | 100 / 113 CPU s | 65 / 78 s wall (CI run of e9278d3) | as the fourth start-up block's runs with the guide: 0.249 % and 0.002 % at 20 us |
| the same | startup, ss_cold, 1 us / 100 us | 233 / 265 (scaled) | 172 / 208 s wall | 0.838 % and 0.000 % |
| reltol 1e-3 | ripple, tt / ss_cold / ff_hot | 599 CPU s (tt); 647 / stopped / 648 s wall at 1e-4 (CI run of e9278d3) | 259 / 277 / 288 s wall (three at once) | mean against nominal 0.124 against 0.120 %, share 0.0069 against 0.0012 %, peak-to-peak 2.9 against 2.2 % at tt |

- Tried and left out: KLU in the two-pass benches (their second pass's .op aborted), in the compliance
  bench (over 11 CPU minutes at ss_cold and ff_hot against about 2), and in the start-up bench (the 10 ms
  ramp stopped at ff_hot); chgtol 1e-11 and 1e-13 in the ripple bench (both stopped the start-up), a
  0.1 ohm short in place of ATEST's own bond (no gain). docs/failures.md has each.
- The pair bench's 30 samples read -0.76 to +0.83 % (mean -/+ 3 sigma) against -0.59 to +0.55 % before.
  It moved with the circuit (the fourth start-up block and the decoupling), not with the cost cuts: on
  the same circuit the cuts left every compared seed's figure unchanged ('Figures moved' below). The
  likely cause, not checked device by device: the new devices come before the array in the netlist and
  take their own draws of the mismatch generator, so the 30 fixed seeds now give other samples of the
  array. The limit is 2 %.

## What was run
- Trees: commit acbe492 ('new'; the later commit only rewords two comments) and a
  detached worktree at d2cc07e ('old', the benches before the step guide and the shortened runs). The
  drawn core and array were built by `make layout` (layout/*.tcl unchanged between the two).
- One bench at a time and one corner at a time, on three cores (5, 6 and 7), each ngspice run one
  thread: `taskset -c 5,6,7 signoff sim signoff/rudbias.toml BENCH --corner CORNER -j 1 --out
  build/cost/new/BENCH.CORNER` under `/usr/bin/time -v`, in each tree (old runs write to
  build/cost/old/). Three such runs ran side by side; the mismatch samples ran as one invocation each
  (`--samples 30 -j 3` new, `--samples 6 -j 3` and `--samples 5 -j 2` old). The start-up bench took
  `--at ramp=R`. The two drawn blocks' configurations ran whole: `taskset -c 5,6,7 signoff run
  signoff/rudbias_core.toml -j 1 --out build/cost/new/run_rudbias_core` (and rudbias_mirrors).
- CPU seconds are user plus system time of the whole invocation: signoff's extraction of the two drawn
  blocks (about 6 s a run), ngspice, and the bench's post script. A whole `signoff run` extracts once,
  so the table is a little high for it.
- Other work ran on the machine's other cores at the same time (load about 9 on 8 cores); for part of
  the time more runs than cores shared 5, 6 and 7 (niced). That stretches wall time; CPU time much less.
- Every figure below is the whole circuit in transistors with the drawn core and array as their C-only
  extractions and the start-up block, filters, mux and decoder as schematics (signoff's own note on each
  run); none is a sign-off run.

## Cost table
Runs in make test: what `signoff run` of the whole circuit runs for each bench, from the rows' corners,
samples and `at` values and the faults (a fault simulates its row alone, at the row's corners:
filter_cap_rail the model at three corners, mux_enable_swap the atest bench at three, dec_sel_swap the
logic bench once); the start-up rows' ramps make four runs a corner (1 us, 10 us, 100 us, 10 ms),
assuming signoff runs a bench once for each corner and `at` value whichever rows read it. Where a bench
was measured at tt only, its other corners are scaled from tt by the largest ratio of the benches
measured at all three (2.34 for ss_cold, 1.04 for ff_hot), and the source says so.

| item | corner | runs in make test | CPU s a run | CPU s | source |
|---|---|---|---|---|---|
| linereg | tt | 1 | 62 | 62 | build/cost/new/linereg.tt |
| linereg | ss_cold | 1 | 134 | 134 | build/cost/new/linereg.ss_cold |
| linereg | ff_hot | 1 | 65 | 65 | build/cost/new/linereg.ff_hot |
| psrr | tt | 1 | 67 | 67 | build/cost/new/psrr.tt |
| psrr | ss_cold | 1 | 124 | 124 | build/cost/new/psrr.ss_cold |
| psrr | ff_hot | 1 | 62 | 62 | build/cost/new/psrr.ff_hot |
| compliance | tt | 1 | 57 | 57 | build/cost/new/compliance.tt |
| compliance | ss_cold | 1 | 129 | 129 | build/cost/new/compliance.ss_cold |
| compliance | ff_hot | 1 | 58 | 58 | build/cost/new/compliance.ff_hot |
| atest (row runs + fault mux_enable_swap) | tt | 2 | 190 | 381 | build/cost/new/atest.tt |
| atest (row runs + fault mux_enable_swap) | ss_cold | 2 | 445 | 891 | build/cost/new/atest.ss_cold |
| atest (row runs + fault mux_enable_swap) | ff_hot | 2 | 197 | 394 | build/cost/new/atest.ff_hot |
| noise | tt | 1 | 66 | 66 | build/cost/new/noise.tt |
| noise | ss_cold | 1 | 154 | 154 | scaled from build/cost/new/noise.tt x 2.34 |
| noise | ff_hot | 1 | 69 | 69 | scaled from build/cost/new/noise.tt x 1.04 |
| stability | tt | 1 | 198 | 198 | build/cost/new/stability.tt |
| stability | ss_cold | 1 | 464 | 464 | scaled from build/cost/new/stability.tt x 2.34 |
| stability | ff_hot | 1 | 206 | 206 | scaled from build/cost/new/stability.tt x 1.04 |
| ripple | tt | 1 | 599 | 599 | build/cost/new/ripple.tt |
| ripple | ss_cold | 1 | 1402 | 1402 | scaled from build/cost/new/ripple.tt x 2.34 |
| ripple | ff_hot | 1 | 623 | 623 | scaled from build/cost/new/ripple.tt x 1.04 |
| atest_powerup | tt | 1 | 37 | 37 | build/cost/new/atest_powerup.tt |
| atest_powerup | ss_cold | 1 | 86 | 86 | scaled from build/cost/new/atest_powerup.tt x 2.34 |
| atest_powerup | ff_hot | 1 | 38 | 38 | scaled from build/cost/new/atest_powerup.tt x 1.04 |
| iq | tt | 1 | 52 | 52 | build/cost/new/iq.tt |
| model (row runs + fault filter_cap_rail) | tt | 2 | 100 | 199 | build/cost/new/model.tt |
| model (row runs + fault filter_cap_rail) | ss_cold | 2 | 233 | 466 | scaled from build/cost/new/model.tt x 2.34 |
| model (row runs + fault filter_cap_rail) | ff_hot | 2 | 104 | 207 | scaled from build/cost/new/model.tt x 1.04 |
| startup ramp 1e-6 | tt | 1 | 100 | 100 | build/cost/new/startup.ttatramp_1e6 |
| startup ramp 1e-6 | ss_cold | 1 | 233 | 233 | scaled from build/cost/new/startup.ttatramp_1e6 x 2.34 |
| startup ramp 1e-6 | ff_hot | 1 | 104 | 104 | scaled from build/cost/new/startup.ttatramp_1e6 x 1.04 |
| startup ramp 1e-5 | tt | 1 | 99 | 99 | build/cost/new/startup.ttatramp_1e5 |
| startup ramp 1e-5 | ss_cold | 1 | 233 | 233 | scaled from build/cost/new/startup.ttatramp_1e5 x 2.34 |
| startup ramp 1e-5 | ff_hot | 1 | 103 | 103 | scaled from build/cost/new/startup.ttatramp_1e5 x 1.04 |
| startup ramp 1e-4 | tt | 1 | 113 | 113 | build/cost/new/startup.ttatramp_1e4 |
| startup ramp 1e-4 | ss_cold | 1 | 265 | 265 | scaled from build/cost/new/startup.ttatramp_1e4 x 2.34 |
| startup ramp 1e-4 | ff_hot | 1 | 118 | 118 | scaled from build/cost/new/startup.ttatramp_1e4 x 1.04 |
| startup ramp 1e-2 | tt | 1 | 104 | 104 | build/cost/new/startup.ttatramp_1e2 |
| startup ramp 1e-2 | ss_cold | 1 | 244 | 244 | scaled from build/cost/new/startup.ttatramp_1e2 x 2.34 |
| startup ramp 1e-2 | ff_hot | 1 | 109 | 109 | scaled from build/cost/new/startup.ttatramp_1e2 x 1.04 |
| pair (30 mismatch samples) | tt | 1 | 1392 | 1392 | build/cost/new/pair.ttsamples30 |
| atestmc (one mismatch sample) | tt | 30 | 204 | 6120 | wall time of samples 4 to 6 of build/cost/new/atestmc.ttsamples30 (199, 203, 209 s), alone on the three cores |
| logic (+ fault dec_sel_swap) | - | 2 | 1 | 2 | build/cost/new/logic.tt |
| flow | - | 1 | 88 | 88 | build/cost/new/flow.tt |
| signoff run of rudbias_core (DRC, LVS, extraction, its rows, its fault) | all | 1 | 33 | 33 | build/cost/new/run_rudbias_core |
| signoff run of rudbias_mirrors (DRC, LVS, extraction, its rows, its fault) | all | 1 | 90 | 90 | build/cost/new/run_rudbias_mirrors |
| DRC, LVS and extraction of the two drawn blocks in the whole circuit's own run | - | 1 | 123 | 123 | not measured: taken as the two configurations' whole runs above, which hold those checks and more |

Outside signoff: unit tests (`python3 -m pytest -q tests`, 159 passed) 6.8 CPU s; `make -B layout`
11.4 CPU s; `make rules` 3.4 CPU s.

## Two cores
- Sum of the table and the steps outside signoff: 16988 CPU s.
- On two cores with both always busy: 16988 / 2 = 8494 s, 142 minutes of wall time, against 100 minutes (12,000 CPU s) for everything and the 80 minutes that leave room for the start-up block's redesign. That is a lower bound: signoff's order of runs is not known here, and at the end of the run one long run may hold one core alone; CI's cores may be slower or faster than these.
- Shares: the two mismatch rows 7512 CPU s (44 %), the atest and atestmc benches together 7786 CPU s (46 %), the start-up bench 1825 CPU s (11 %).
- What the bench changes of acbe492 saved, old against new on the same runs: linereg at tt 88 to 62 CPU s
  (2,293 to 1,317 time points), psrr at tt 84 to 67, atest 263 to 190 at tt and 274 to 197 at ff_hot, a
  pair sample 67 to 46 (6 old samples in 402 CPU s, 30 new in 1,392), an atestmc sample about 250 to 204
  (5 old samples in 1,253 CPU s at two at a time).

## Where the time goes
- The atest bench spends its time at the code changes. A copy of its tt deck
  (build/cost/new/atest.tt/spec/atest/tt/run.sp) with `wrdata` of its time points after the transient,
  run with plain ngspice in build/cost/diag_atest (194 CPU s), has 3,933 time points: 740 in the 60 us
  before test mode (the ramp under the guide 330, start-up and settling the rest), and 180 to 570 in the
  first 0.5 us after each of the eight edges (TEST_EN at 60 us, then the seven SEL changes), against about 22 in each code's other
  4.5 us; after the 70 us edge the steps run 7 to 47 ps (10th to 90th percentile, median 11 ps). The
  deck's chgtol comment puts such short steps at the 1 nH bonds; this run did not check which node
  holds them.
  The atestmc bench crosses the same seven SEL changes (its TEST_EN rises with VDDD at the start) and
  reads about 4,000 time points a sample.
- The settled stretches cost little: at the 200 ns largest step, 5 us of settled circuit is 25 points.
  Ending runs earlier or dropping unmeasured settling (the means of design review E5) therefore saves
  a few per cent of a bench at most. What costs is the start-up itself (the ramp and the start-up
  block's switching), every digital edge that moves ATEST, the ripple bench's 2 us of aggressor at
  100 MHz, and the stability bench's ac sweeps.

## Cuts beyond acbe492 (as seen at acbe492)
The estimate, 142 minutes, is above the 80 minutes that the start-up block's redesign is to leave room for.

On the benches of acbe492 the means that design review E5 names are spent, and none was applied here:
- Saved nodes: every deck saves only the currents and voltages its figures read; the two-pass benches
  write every node's voltage once, at the end of pass 1, as pass 2's guesses (that is their method).
- Transient ends: atest, atestmc, pair, iq and the two-pass benches end with their last read window.
  linereg (120 us, first read at 55 us), compliance (first read at 58 us), ripple (aggressor from 60 us),
  atest (test mode from 60 us) and atest_powerup (to 151 us, largest step 1 us: 629 time points and
  36 CPU s at tt in all) carry 15 to 100 us of settled circuit before or after a read. A settled stretch
  costs about 5 time points a us at the 200 ns largest step, about 0.25 CPU s a us at tt (linereg:
  1,317 points in 62 s), so moving all of them to the 40 to 45 us reading of the other benches would save
  a few seconds a run, well under 1 % of the total, each for a new reading window to recheck at three
  corners. Not done.

What costs, and what would cut it (each needs a decision beyond those means; none is done here):
- The ATEST edges (7786 CPU s, 46 % of the total): atest (three corners, twice with the fault mux_enable_swap) and
  atestmc (30 samples) cross eight and seven edges a run at about 10 ps steps. The replica ratio that both read is a
  DC quantity: a pass-1 transient that starts the IP in test mode, then one operating point for each SEL
  code from that state (as the two-pass benches do for .ac), would drop the edges' time points, about
  three quarters of each run's (about 3,000 of atest's 3,933 at tt).
  It needs each code's operating point checked against the transient's reading, as the two-pass
  benches check theirs, because the mux's level shifters are latches.
- The step guide: about 330 time points over the first 1.3 us of every whole-circuit run (the triangle's
  corners every 20 ns, about 5 points a corner), a third of a pair sample's 925 points. A guide that held
  the step to 20 ns at one or two points a corner would save most of that; not tried.
- The stability bench's pass 2: 28 ac sweeps of 181 points on the whole circuit (14 loops, voltage and
  current injection), about 125 of its 198 CPU s at tt (pass 1 has 1,052 time points, about the iq
  bench's 946 in 52 s).
- The ripple bench: 598 CPU s at tt, nearly all in the 2 us that the aggressor switches (the run before
  it is a start-up and 59 us of settled circuit at the 1 us largest step); its ss_cold cost is scaled,
  not measured.
- The start-up bench (then changed in the start-up block's own work, not in acbe492): it still took the 2 ns-edge guide of
  benches/lib/testbed.inc, and its 1 us ramp run at tt has 2,843 time points (99 CPU s). Its ramp is
  already written as 50 segments, a breakpoint every 20 ns on the 1 us ramp, so the guide adds only
  breakpoints: taking benches/lib/testbed_base.inc (with benches/lib/guide.inc, or with no guide where
  its own segments suffice) would drop about 1,000 of those points on each of its 12 runs (a pair
  sample read 1,987 points on the old guide and 925 on the new, 75 of the difference from the 15 us no
  longer run), to be checked at every ramp and corner. Done since: see 'After the cuts'.


## Figures moved
Each row's figure, old (d2cc07e) against new (acbe492), from the runs named in the last two columns;
margin is the old figure's distance from its limit, and each moved by less than a tenth of it where the
ratio is below 0.1. Figures are printed by the benches to 5 or 6 digits (meas.txt holds 6 significant
digits), so 'moved 0' means equal to those digits.

| bench | row (figure) | corner | old (d2cc07e) | new (acbe492) | moved | limit | margin (old to limit) | moved / margin | old run | new run |
|---|---|---|---|---|---|---|---|---|---|---|
| linereg | line_regulation (worst_pct_per_v) | tt | 0.017687 | 0.017687 | 0 | <= 1.0 | 0.9823 | 0 | build/cost/old/linereg.tt | build/cost/new/linereg.tt |
| linereg | line_regulation (worst_pct_per_v) | ss_cold |  | 0.028446 | not compared | <= 1.0 | | | not run | build/cost/new/linereg.ss_cold |
| linereg | line_regulation (worst_pct_per_v) | ff_hot |  | 0.012953 | not compared | <= 1.0 | | | not run | build/cost/new/linereg.ff_hot |
| psrr | supply_rejection (worst_db) | tt | -33.609 | -33.609 | 0 | <= -26 | 7.609 | 0 | build/cost/old/psrr.tt | build/cost/new/psrr.tt |
| psrr | supply_rejection (worst_db) | ss_cold |  | -33.089 | not compared | <= -26 | | | not run | build/cost/new/psrr.ss_cold |
| psrr | supply_rejection (worst_db) | ff_hot |  | -34.338 | not compared | <= -26 | | | not run | build/cost/new/psrr.ff_hot |
| compliance | sink_compliance (worst_pct) | tt | 0.038445 | 0.038445 | 0 | <= 1.0 | 0.9616 | 0 | build/cost/old/compliance.tt | build/cost/new/compliance.tt |
| compliance | sink_compliance (worst_pct) | ss_cold |  | 0.029673 | not compared | <= 1.0 | | | not run | build/cost/new/compliance.ss_cold |
| compliance | sink_compliance (worst_pct) | ff_hot |  | 0.046487 | not compared | <= 1.0 | | | not run | build/cost/new/compliance.ff_hot |
| atest | atest_ratio (worst_error_pct) | tt | 0.00020024 | 0.0010012 | 0.000801 | <= 1.0 | 0.9998 | 0.0008 | build/cost/old/atest.tt | build/cost/new/atest.tt |
| atest | atest_ratio (worst_error_pct) | ss_cold |  | 0.001313 | not compared | <= 1.0 | | | not run | build/cost/new/atest.ss_cold |
| atest | atest_ratio (worst_error_pct) | ff_hot | 0.0039562 | 0.0039562 | 0 | <= 1.0 | 0.996 | 0 | build/cost/old/atest.ff_hot | build/cost/new/atest.ff_hot |
| atest | test_entry (worst_disturb_pct) | tt | 0 | 0.0025029 | 0.0025 | <= 0.2 | 0.2 | 0.013 | build/cost/old/atest.tt | build/cost/new/atest.tt |
| atest | test_entry (worst_disturb_pct) | ss_cold |  | 0.0039389 | not compared | <= 0.2 | | | not run | build/cost/new/atest.ss_cold |
| atest | test_entry (worst_disturb_pct) | ff_hot | 0 | 0.0010597 | 0.00106 | <= 0.2 | 0.2 | 0.0053 | build/cost/old/atest.ff_hot | build/cost/new/atest.ff_hot |
| iq | quiescent_current (iq_ua) | tt | 97.655 | 97.655 | 0 | <= 160 | 62.34 | 0 | build/cost/old/iq.tt | build/cost/new/iq.tt |
| noise | output_noise (worst_pa_rthz) | tt | 1.8422 | 1.8422 | 0 | <= 10 | 8.158 | 0 | build/cost/old/noise.tt | build/cost/new/noise.tt |
| ripple | function_typical (worst_error_pct) | tt |  | 0.1182 | not compared | <= 5.0 | | | not run | build/cost/new/ripple.tt |
| ripple | function_corners (worst_share_error_pct) | tt |  | 0.0011514 | not compared | <= 3.0 | | | not run | build/cost/new/ripple.tt |
| stability | loop_stability (worst_pm_deg) | tt | 77.6062 | 77.6062 | 0 | >= 60 | 17.61 | 0 | build/cost/old/stability.tt | build/cost/new/stability.tt |
| stability | m2_saturation_margin (goal) (min_m2_margin_mv) | tt | 217.877 | 217.877 | 0 | >= 50 | 167.9 | 0 | build/cost/old/stability.tt | build/cost/new/stability.tt |
| atest_powerup | atest_powerup (worst_error_pct) | tt | 0.019523 | 0.019523 | 0 | <= 1.0 | 0.9805 | 0 | build/cost/old/atest_powerup.tt | build/cost/new/atest_powerup.tt |
| model | model_agreement (psrr_error_db) | tt |  | 0.34943 | not compared | <= 3.0 | | | not run | build/cost/new/model.tt |
| model | model_rejection (model_worst_db) | tt |  | -33.7 | not compared | <= -26 | | | not run | build/cost/new/model.tt |

### Pair ratio, mismatch samples (row pair_ratio, tt)
Seeds are the sample numbers (`.option seed=N` in each sample's deck). Old: `--samples 6`, new:
`--samples 30`, runs build/cost/old/pair.ttsamples6 and build/cost/new/pair.ttsamples30. The row's figure
is 3 sigma about the mean of the 30 samples, limits -2 to 2 %; over the 30 new samples it reads
-0.594 and 0.549 % (mean less and plus 3 sigma). 30 new samples ran (-0.497979 to 0.273894 %), of which the first 6 were compared with the old deck's same seeds: every one equal to the printed digits.

| seed | old (d2cc07e) | new (acbe492) | moved |
|---|---|---|---|
| 1 | -0.0789548 | -0.0789548 | 0 |
| 2 | 0.0485872 | 0.0485872 | 0 |
| 3 | 0.273894 | 0.273894 | 0 |
| 4 | 0.150628 | 0.150628 | 0 |
| 5 | -0.134526 | -0.134526 | 0 |
| 6 | -0.0847606 | -0.0847606 | 0 |
| 7 |  | 0.0488934 | not compared |
| 8 |  | 0.237753 | not compared |
| 9 |  | 0.251824 | not compared |
| 10 |  | -0.0645924 | not compared |
| 11 |  | 0.0110931 | not compared |
| 12 |  | -0.252532 | not compared |
| 13 |  | -0.201416 | not compared |
| 14 |  | 0.0636767 | not compared |
| 15 |  | -0.221705 | not compared |
| 16 |  | 0.156938 | not compared |
| 17 |  | 0.111111 | not compared |
| 18 |  | 0.209675 | not compared |
| 19 |  | -0.0398439 | not compared |
| 20 |  | 0.164939 | not compared |
| 21 |  | 0.0589399 | not compared |
| 22 |  | 0.0857167 | not compared |
| 23 |  | -0.497979 | not compared |
| 24 |  | -0.139886 | not compared |
| 25 |  | -0.0178815 | not compared |
| 26 |  | -0.105715 | not compared |
| 27 |  | -0.00753642 | not compared |
| 28 |  | -0.306813 | not compared |
| 29 |  | -0.396026 | not compared |
| 30 |  | 0.00221163 | not compared |

### ATEST ratio, mismatch samples (row atest_ratio_mismatch, tt)
Old: `--samples 5 -j 2`, run build/cost/old/atestmc.ttsamples5; new: `--samples 30 -j 3`, run
build/cost/new/atestmc.ttsamples30. Every sample must hold 1.0 %; 21 new samples ran (0.193528 to 0.752044 %, the largest 0.752044 against the limit 1.0), of which 5 were compared with the old deck's same seeds: every one equal to the printed digits. Sample 18, which had
stopped at 1.66 us on a 200 ns largest step before the second step guide (failure note 'One atestmc
mismatch sample stopped after the decoder was typed from the flow's netlist'), ran through on this
branch's guide and 200 ns step and reads 0.195494 %.

| seed | old (d2cc07e) | new (acbe492) | moved |
|---|---|---|---|
| 1 | 0.752044 | 0.752044 | 0 |
| 2 | 0.497354 | 0.497354 | 0 |
| 3 | 0.3474 | 0.3474 | 0 |
| 4 | 0.520747 | 0.520747 | 0 |
| 5 | 0.58774 | 0.58774 | 0 |
| 6 |  | 0.598308 | not compared |
| 7 |  | 0.193528 | not compared |
| 8 |  | 0.312345 | not compared |
| 9 |  | 0.627092 | not compared |
| 10 |  | 0.57387 | not compared |
| 11 |  | 0.674287 | not compared |
| 12 |  | 0.474358 | not compared |
| 13 |  | 0.343518 | not compared |
| 14 |  | 0.333618 | not compared |
| 15 |  | 0.225963 | not compared |
| 16 |  | 0.296547 | not compared |
| 17 |  | 0.624773 | not compared |
| 18 |  | 0.195494 | not compared |
| 19 |  | 0.555347 | not compared |
| 20 |  | 0.400838 | not compared |
| 21 |  | 0.407415 | not compared |

## Not done
- The two-core CI run that design review E5 asks for (`.ci/run` on a clean clone under `taskset -c 0,1`
  with `/usr/bin/time -v`, named in the README): not made. The estimate above stands in for it.
- Benches measured at tt only, the other corners scaled: noise, stability, ripple, atest_powerup, model
  (iq is a tt row). Ripple is the largest of them (598 CPU s at tt, nearly all in the aggressor's 2 us),
  so its scaled ss_cold figure carries most of the scaling's doubt.
- Start-up bench: measured at tt for each of its four ramps; ss_cold and ff_hot are scaled, and the
  start-up block was redesigned after these runs.
- Figures moved, old against new: compared only where the figures table names both runs: linereg at tt; psrr at tt; compliance at tt; atest at tt, ff_hot; iq at tt; noise at tt; stability at tt; atest_powerup at tt.
  Not compared: linereg at ss_cold, ff_hot; psrr at ss_cold, ff_hot; compliance at ss_cold, ff_hot; atest at ss_cold; ripple at tt, ss_cold, ff_hot; model at tt, ss_cold, ff_hot; noise at ss_cold, ff_hot; stability at ss_cold, ff_hot; atest_powerup at ss_cold, ff_hot. Those benches' decks changed only in the step guide over the first 1.2 us,
  or in the transient's end (psrr, noise, stability, the model's whole-circuit pass, iq: 60 to 45 us,
  read 40 to 45 us), or in atest's dwell (5 us a code in place of 10), as at the corners that were
  compared; their figures at acbe492 are in the
  table with their limits, but their moves are not shown.
- atestmc: 21 of the 30 new samples ran by the deadline (seeds 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21); the run was then stopped, so the row's figure over all 30 samples is not shown, and the cost per sample in the table comes from samples 4 to 6 (the stopped run used 4,344 CPU s for those 21 samples and three cut short, which agrees).
- The cuts of 'Cuts beyond acbe492': none made there; the bench decks of acbe492 are those of commit
  acbe492, with two comments reworded.

