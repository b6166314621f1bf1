# rudbias

rudbias is the bias-current generator of a 2 GHz receive front end on IHP SG13G2 (sg13_hv MOS,
3.0 to 3.6 V, -40 to 105 C), on a die that it shares with a digital modem. A self-biased beta-multiplier
core on rppd sets a reference current of about 10 uA; an array of regulated-cascode mirrors hands it out as
four 50 uA sinks for the LNA and buffer bias mirrors, a 100 uA sink paired 2:1 with a 50 uA source for the
Gilbert transconductor's bleed, and two 20 uA sources. Each gate line is filtered by rhigh and cap_cmim
referred to its own mirror's rail, so that the outputs reject supply ripple (-26 dB at 1 MHz, untrimmed).
Every output has an always-on one-tenth replica that a test mux steers either to its dump rail or to the
ATEST pad, where a production tester forces 1.5 V and reads the current.

The whole circuit is in transistors and runs at the three corners of the sign-off; the beta-multiplier
core, the output mirror array and the decoupling block are drawn (short Magic Tcl scripts over the kit's device generators,
common centroid with dummies), pass DRC and LVS, and every row of the whole circuit simulates their C-only
extractions. A Python model of errors and noise (model/), fed by block runs at each corner, predicts
the rejection against frequency, line regulation, ratio yield and noise, and agrees with the whole
circuit's rejection at 1 MHz within 0.74 dB (bench model, model against the extracted core and array,
the CI run named under Results). The decoder is SystemVerilog (rtl/), checked by a
self-checking Icarus bench and a reset test, and taken through the kit's stock OpenROAD flow (flow/); its
transistor netlist is typed from the flow's synthesised netlist. The datasheet, with the tester's
procedure and limits, is docs/datasheet.md. The start-up block's holds charge from
two sources whose drifts oppose (a PMOS gated by VSS, strongest cold and at 3.6 V, and a copy of the
core's current, which rises with temperature), so its release keeps time from -40 to 105 C: 20 us after
3.0 V every output is within 0.53 % of its final value at the CI corners and the thirteen crossings
(ff -40 C 3.6 V wcs; over the second review's aim of 0.5 %, design review F6), 0.45 % at slow MOS,
105 C, 3.0 V, wcs passives, a case that CI holds (rows startup_ss_hot and startup_ss_hot_3v6). The
start-up overshoot (design review D2) is 10.2 % at worst in CI (ss_cold, 1 us ramp; 10.4 % on the 10 us
ramp, which CI does not hold as an overshoot row) and 10.4 % at worst at the crossings on the 1 us ramp
(10.8 % on the 10 us ramp at ss -40 C 3.0 V bcs; docs/crossings.md). Its release is slew-limited
(settle and settle_b move in 0.2 to 0.3 us), so the whole-circuit transients cross it. The mismatch rows, the rejection, noise and ripple
benches take their operating points from the working state (benches/lib/seeds.inc, `make seeds`), not
from a start-up transient; the startup bench holds start-up. What misses stands in `signoff/pending`: four rows that the sign-off command can't hold (LU.b and
the wide-line space of the drawn blocks, measured by the project's own rule script).

## Results

Figures from one run: `.ci/run` on a clean clone of commit eeefa17, held to two cores (`env HOME=
CI=true taskset -c 0,1 /usr/bin/time -v bash .ci/run`): 5,687 s (94.8 minutes) of wall time, 10,824 s of
user and 95 s of system CPU time, under CI's two hours but over the budget of 60 minutes (design review
F7): for its first 45 minutes the crossings' new corners and the datasheet's curves ran on the
machine's other six cores, and every bench took 1.5 to 1.9 times its time in the run of c7d6e5f (53.8
minutes, 6,174 s of user time, the same benches less two start-up runs). It ended SIGNOFF OPEN on the
core and the array (their tool rows), SIGNOFF PASS on the decoupling block and SIGNOFF PASS on the whole
circuit: all 28 rows met and all three faults caught. The five costliest benches, in run time summed
over their runs (each run's first to last file in build/signoff/rudbias, a fault's runs counted with
their bench): startup 2,526 s (fourteen runs: four ramps at three corners and the slow MOS at 105 C at
3.0 and 3.6 V), atestmc 2,434 s (30 mismatch samples, eight operating points each), atest 1,862 s
(three corners, and three more for the mux_enable_swap fault), ripple 1,671 s and model 862 s; all
benches 11,520 s. The costs and cuts are in docs/ci-cost.md. On the nominal sample the operating-point
forms of atestmc and pair read as their transient forms within 0.001 % (`make forms` on the tree of
c3bb89b; limits 1 and 2 %). The mismatch rows (pair, atestmc) read other figures than in the run of
c7d6e5f because the start-up block's added device takes its own draw from the fixed-seed sequence, so the
array's devices draw other values: the same deck and seeds read -0.175 and +0.030 % (pair, its first two
samples) on the start-up block of c7d6e5f and -0.135 and +0.405 % on that of eeefa17 (`signoff sim
signoff/rudbias.toml pair --corner tt --samples 2`).
The sign-off is `signoff`, a tool that the project needs and does not hold; only its last line SIGNOFF
PASS is a sign-off. Corners: tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C, resistors and caps wcs), ff_hot (3.6 V,
105 C, bcs). "Worst" is the worst output at that corner. Source: **ext** = the whole circuit with the
core, the output mirror array and the decoupling block as their C-only extractions (start-up,
filters, mux and decoder stay schematic); **sch** = the same row on the all-schematic circuit (estimated wire loads), from
`signoff run signoff/rudbias.toml` on commit 842a871, for comparison; that circuit still had the first
cut's start-up block and mux (before review D1 to D4), so its start-up figures are of that block.

| row | limit | source | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|---|
| DC line regulation, 3.0 to 3.6 V (%/V) | at most 1 | ext | 0.0177 | 0.0311 | 0.0118 | linereg |
| | | sch | 0.018 | 0.028 | 0.013 | |
| supply rejection at 1 MHz (dB) | at most -26 | ext | -34.9 | -34.3 | -35.5 | psrr (.op from the working-state seeds, .ac) |
| | | sch | -42.0 | -40.0 | -41.7 | |
| sink compliance, 1.5 to 3.0 V against 2.0 V (%) | at most 1 | ext | 0.038 | 0.030 | 0.046 | compliance |
| | | sch | 0.038 | 0.030 | 0.046 | |
| 2:1 pair ratio error, mean -/+ 3 sigma, 30 samples (%) | within 2 | ext | -0.76 to +0.78 | | | pair (tt only; one .op) |
| | | sch | -0.78 to +0.80 | | | |
| ATEST x 10 against the branch, every SEL code (%) | within 1 | ext | 0.0010 | 0.0013 | 0.0038 | atest |
| | | sch | 0.0002 | 0.0000 | 0.0038 | |
| ATEST x 10, every code, worst of 30 mismatch samples (%) | within 1 | ext | 0.62 | | | atestmc (project's row; one .op a SEL code) |
| | | sch | 0.73 | | | |
| test entry, other outputs against pre-test (%) | within 0.2 | ext | 0.003 | 0.004 | 0.001 | atest |
| start-up, 20 us after 3.0 V, 1 us / 100 us ramps (%) | within 1 | ext | 0.072 / 0.006 | 0.261 / 0.001 | 0.073 / 0.039 | startup |
| | | sch | 0.022 / 0.000 | 0.063 / 0.000 | 0.001 / 0.004 | |
| start-up, 1 us ramp, slow MOS and wcs passives at 105 C: 3.0 V / 3.6 V (%) | within 1 | ext | | 0.445 / 0.326 | | startup (rows startup_ss_hot, startup_ss_hot_3v6: ss_cold's corner at 105 C) |
| start-up on a 10 us ramp (%) | within 1 | ext | 0.056 | 0.057 | 0.040 | startup (project's row, review D3) |
| start-up on a 10 ms ramp (%) | within 1 | ext | 0.003 | 0.000 | 0.006 | startup (project's row) |
| settle opens after 3.0 V, 1 us ramp (us) | at most 16 | ext | 11.70 | 13.61 | 10.32 | startup (project's rows, review D1) |
| least start-up detector ratio, copy to load | at least 3 | ext | 5.30 | 6.35 | 4.39 | startup (project's row, review D1) |
| start-up overshoot, worst of 1 us, 100 us, 10 ms ramps (%) | at most 25 | ext | 0.6 | 10.2 | 0.2 | startup (project's row, review D2) |
| ATEST forced during the ramp: outputs 20 us after 3.0 V (%) | within 1 | ext | 0.109 | 0.326 | 0.106 | atest_powerup (project's row, review D4) |
| quiescent current, test mode off (uA) | at most 160 | ext | 98.7 | | | iq (tt only) |
| | | sch | 98.6 | | | |
| output noise of a 50 uA sink at 1 MHz (stretch, pA/rtHz) | at most 10 | ext | 1.84 | 1.49 | 2.27 | noise (estimate from .noise) |
| | | sch | 1.86 | 1.50 | 2.31 | |
| function, mean against nominal, aggressor on (%) | within 5 (tt) | ext | 0.12 | (-23.8) | (+41.5) | ripple |
| | | sch | 0.29 | (-23.6) | (+42.2) | |
| function, share of the 50 uA sinks' mean (%) | within 3 | ext | 0.0069 | 0.0046 | 0.0127 | ripple |
| | | sch | 0.0002 | 0.0005 | 0.0026 | |
| output ripple, peak-to-peak, aggressor on (reported, %) | none | ext | 2.9 | 2.4 | 2.8 | ripple (reltol 1e-3, an upper bound; at 1e-4: 2.2 at tt, 2.7 at ff_hot, two-core CI run of e9278d3) |
| | | sch | 0.84 | 0.69 | 0.96 | |
| loop phase margin, every regulated cascode (deg) | at least 60 | ext | 77.6 | 77.2 | 77.7 | stability (.op, .ac; the masters opened in place) |
| least M2 saturation margin (review R3, goal, mV) | at least 50 | ext | 218 | 185 | 289 | stability |
| core's own line regulation (%/V) | at most 1 | ext (core alone) | 0.0140 | 0.0266 | 0.0073 | core_linereg (signoff/rudbias_core.toml) |
| array's own sink compliance, nb fed by 10 uA (%) | at most 1 | ext (array alone) | 0.039 | 0.025 | 0.065 | mirrors_compliance (signoff/rudbias_mirrors.toml) |
| model agreement: model against transistors, rejection at 1 MHz, worst output (dB) | at most 3 | model / ext | 0.74 | 0.22 | 0.19 | model (block runs and the whole circuit) |
| the model's own worst rejection at 1 MHz (dB) | at most -26 | model | -35.0 | -34.3 | -35.6 | model (project's row) |
| | | model / sch | 0.07 (-38.0) | (stopped) | 0.16 (-39.1) | `signoff sim ... model --schematic` at ebb283d (docs/failures.md) |
| decoder: self-checking bench failures; enables not 0 in the reset test | 0; 0 | RTL and its transistor netlist's cells | 0; 0 | | | logic (Icarus, no corners; 608 vectors each) |
| decoder after the stock flow: setup slack, hold slack (ns); route violations | at least 0; at least 0; 0 | routed, slow and fast Liberty, 5 % derate | 6.13; 0.24; 0 | | | flow (no corners) |

The stability bench opens master_n and master_p in place, with their extracted wiring (85.5 and 87.0
deg at worst, design review F2), and the feeder, outputs and replicas on copies of the cells (schematic
devices, no wiring capacitance), so those figures equal the schematic's. ATEST's pad current with the force applied
during the ramp peaks at 9.7 / 13.9 / 10.5 uA (tt / ss_cold / ff_hot) and is below 0.03 nA 20 us after
3.0 V (atest_powerup). The extracted array costs the source outputs 6 to 7 dB of rejection against the
schematic, and their ripple under the aggressor reads about three times the schematic's; every row still
holds, the rejection by 8.3 dB. The rejection gained about 1 dB at each corner with the fourth start-up
block (-33.6 / -33.1 / -34.3 dB before, CI run of affe46d), and 0.5 to 0.6 dB more with eeefa17 (-34.3 /
-33.7 / -35.0 dB in the run of c7d6e5f); the block's copies of master_p's M1 and the floor's switch
(wider in eeefa17) hang capacitance from pb to nodes at VDD, which would pull pb towards VDD, but no run
has separated that from the rest of either change. The loss is on the source gate lines, not on the outputs' wiring: the
array's extraction (the C-only netlist of the profiling run of d2cc07e, build/signoff/rudbias/netlists)
puts 10.7 fF from pbf and 15.2 fF from pb to VSS, and the filter's bypass adds an NMOS junction of about
4 fF from pbf to VSS. pbf must follow VDD: about 15 fF to VSS against some 18.5 pF of line and cmim
leaves it about 0.8 mV/V off VDD, which the sources' gm/I (about 8 /V) turn into about -33.5 dB, as
measured. The outputs' own pins (3 to 9 fF to the other rail) are worth about -49 dB. Running pb and
pbf over their own rail, and a bypass of the line's own device type, are the layout's next work
(docs/design-review.md, E3). The absolute current is held at
typical only (the untrimmed reference moves about -24 % at ss_cold and +42 % at ff_hot, in brackets
above); at every corner each output holds its designed share of the 50 uA sinks. A figure of 0.000 means
that the two currents compared agree to the six digits that the decks write (about 0.002 %). The
crossings of the specification's ranges (outside CI) are in docs/crossings.md.

## Layout

| block | script | size | checks | own row |
|---|---|---|---|---|
| rudbias_core | `layout/rudbias_core.tcl` | 110.8 x 69.3 um | DRC clean, LVS match, C-only extraction (371 fF of wiring) | core line regulation 0.014 / 0.027 / 0.0073 %/V (tt / ss_cold / ff_hot), extracted |
| rudbias_mirrors | `layout/rudbias_mirrors.tcl` | 372.4 x 490.8 um | DRC clean, LVS match, C-only extraction | sink compliance with nb fed by 10 uA: 0.039 / 0.025 / 0.065 %, extracted |
| rudbias_decap | `layout/rudbias_decap.tcl` | 331.8 x 84.1 um | DRC clean, LVS match, C-only extraction | peak impedance behind the bonds 1.61 / 1.62 / 1.64 sqrt(L/C), extracted |

Figures from `signoff run signoff/rudbias_core.toml` and `signoff run signoff/rudbias_mirrors.toml` in the
CI run of affe46d, and from `signoff run signoff/rudbias_decap.toml` in the CI run named under Results,
extracted. The project's own rule script (`make rules`, layout/rules.py) reads
LU.b 8.23 um (core) and 14.47 um (array) against 20 um, and a least wide-line space margin of +1.28 um and
+1.02 um. The core: M1 and four M2 units as Dn M2 M2 M1 M2 M2 Dn, the PMOS mirror units interdigitated
between dummies, the rppd as six 10.8 um strips between dummy strips. The array: 70 NMOS and 109 PMOS unit
M1s in two arrays placed by typed maps with a dummy ring; the 2:1 pair (ISNK100 with the feeder, master_p
with ISRC50), each replica with its branch and master_n with the four sinks together share centroids
(the script checks them and stops otherwise); each cell's M1 drains join on a track of their own; the
tracks are grouped by the rail their nets follow, which won back about 6 dB of the source outputs'
supply rejection (docs/failures.md).

![core](docs/layout_rudbias_core.png)
![mirror array](docs/layout_rudbias_mirrors.png)
![decoupling](docs/layout_rudbias_decap.png)

## Set-up

The project needs the `signoff` command (installed on the machine, not part of this repository), ngspice 45
with the IHP SG13G2 kit under `$PDK_ROOT`, Magic (for the layouts), Icarus Verilog (the decoder's
benches), Yosys and OpenROAD with the stock OpenROAD flow in `$FLOW_HOME` (the decoder's flow), GNU make
and Python 3 with pytest, numpy, scipy, matplotlib and KLayout's Python module. Only a run whose last line reads SIGNOFF PASS is signed off;
SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

- The main job, the whole circuit in transistors (the core and the array extracted) at typical with its
  table:

      make typical

- The tests, as CI runs them (unit tests, both layouts built and measured by the project's rule script,
  `signoff run` whole on signoff/rudbias_core.toml, signoff/rudbias_mirrors.toml,
  signoff/rudbias_decap.toml and signoff/rudbias.toml, the pending list):

      make test

Other targets: `make layout` builds both GDS; `make plots` redraws the layout PNGs; `make rules` runs the
rule script; `make block B=core|startup|mirrors|mirrors_stb|filter|mux|atest_off` runs one block bench
with plain ngspice at tt (schematics); `make logic` runs the decoder's Icarus benches; `make flow` takes
the decoder through the stock flow into build/flow and checks ip/rudbias_dec.sp against its netlist, and
`make dec-netlist` types it anew after an RTL change; `make sweeps` runs the model bench at the three
corners and writes docs/model.md and docs/rejection.png; `make curves` runs the start-up and compliance
benches at the three corners and draws the datasheet's curves; `make tester-limits` runs the atest bench
at the production test's conditions (crossings/tester.toml: 27 C, tt and the four MOS x passives pairs at
3.0, 3.3 and 3.6 V) and checks every reading and the datasheet's tables against the tester's limits
(crossings/tester_limits.toml); `make core-spread` runs the core's temperature and mismatch block
benches behind the limits' guard band; `make startup-ramps` runs the start-up bench on 10 us, 1 ms and
10 ms ramps at every corner; `make crossings` runs the shortest benches at the crossings of the specification's ranges
(crossings/crossings.toml; figures in docs/crossings.md); `make extracted` runs the binding rows through
extracted/extracted.toml; `make seeds` types benches/lib/seeds.inc, the working state that the
operating-point benches start from, from short transients of the nominal circuit at tt; `make forms` runs
atestmc and pair in their operating-point and transient forms on the nominal sample. None of these is part
of CI.

## Layout of the repository

- `ip/`: one hand-written SPICE subcircuit a block; `ip/rudbias.sp` only wires them.
- `layout/`: the drawn blocks' Magic Tcl scripts (`rudbias_core.tcl`, `rudbias_mirrors.tcl`,
  `rudbias_decap.tcl`), the
  EXTBlock step for the rppd (`extblock.py`), the project's rule script (`rules.py`: LU.b and the
  wide-line spacing) and the PNG plotter (`plot.py`).
- `benches/`: plain ngspice decks, one per bench of the sign-off (`linereg`, `psrr`, `compliance`, `pair`,
  `atest`, `atestmc`, `atest_powerup`, `startup`, `iq`, `noise`, `ripple`, `stability`, and the drawn
  blocks' `core_linereg`, `mirrors_compliance`); `benches/lib/` the harness (package, loads, aggressor,
  tester, power-up order); `benches/blocks/` the block benches; `benches/post/figures.py` turns each deck's
  measurements into its figures; `benches/seeds.py` types `benches/lib/seeds.inc` (`make seeds`), from
  which atestmc, pair, psrr, noise and the model's sweep take their operating points; `benches/twopass.py`
  runs the stability bench in two passes, `benches/inplace.py` opens its masters in place.
- `model/`: the model of errors and noise (`rudbias_model.py`, one function a relation; `params.py` reads
  and checks a run's parameters; `report.py` writes docs/model.md and the rejection plot);
  `benches/model_bench.py` is its sign-off bench (block runs in `benches/model_blocks/`, then the whole
  circuit's rejection, then the model).
- `rtl/`: the decoder's SystemVerilog (`rudbias_dec.sv`) and its self-checking bench with the reset test
  (`tb/`); `benches/logic.py` runs it on the RTL and on the transistor netlist's cells.
- `flow/`: the decoder's flow over the stock OpenROAD flow (`run.sh`, `config.mk`, `constraint.sdc` and
  the kit's track and grid settings), the readers of its reports (`report.py`) and the script that types
  ip/rudbias_dec.sp from its synthesised netlist (`dec_netlist.py`).
- `signoff/`: the configurations (`rudbias.toml`, kind models, the whole circuit; `rudbias_core.toml`,
  `rudbias_mirrors.toml` and `rudbias_decap.toml`, kind analog, the drawn blocks), the locked limits (`rudbias.limits.toml`) and
  the pending list. `crossings/`, `extracted/` and `forms/` hold configurations outside CI.
- `docs/`: the datasheet (`datasheet.md`), the model's record (`model.md`), the project's review table
  (`design-review.md`), design failures met (`failures.md`), the crossings (`crossings.md`), the plots
  and their script (`plots/curves.py`).
- `tests/`: unit tests of the project's measurement code; `tests/cases/` their inputs; `tests/faults/` the
  planted faults (patches applied to a copy by the sign-off).
