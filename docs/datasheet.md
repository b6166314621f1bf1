# rudbias: bias-current generator for a 2 GHz receive front end (IHP SG13G2)

Datasheet of the IP as it stands in this repository. Every figure names its source and its run:
**ext** = the whole circuit in ngspice with the beta-multiplier core and the output mirror array as their
C-only extractions from the drawn layout (start-up block, filters, mux and decoder as schematics);
**sch** = the all-schematic circuit; **model** = the project's Python model (model/), fed by block runs
at the same corner; **block** = a block bench on schematics (benches/blocks/, plain ngspice at tt unless
its run says otherwise).
Runs:
- RUN_CI: `.ci/run` on a clean clone of commit eeefa17 held to two cores (`taskset -c 0,1`), 5,687 s
  (94.8 minutes) of wall time, six other cores busy for its first 45 minutes (README, Results); it ended SIGNOFF OPEN on the core and the array (their tool rows), SIGNOFF
  PASS on the decoupling block and on the whole circuit, every row met and all three faults caught
  (README, Results); the mismatch rows, rejection, noise, ripple and the model's sweep from operating
  points started in the working state (design review F7); every ext figure below is from it unless its
  row names another run;
- RUN_RIPPLE: the ripple bench at reltol 1e-4 at tt and ff_hot, in a two-core `.ci/run` of commit e9278d3
  (the same circuit; that run stopped later in the ripple bench at ss_cold, docs/failures.md), for the
  peak-to-peak ripple, which RUN_CI's reltol 1e-3 overstates;
- RUN_MC: `signoff sim signoff/rudbias.toml atestmc --corner tt` at commit 422ed94, the atestmc
  deck with its largest step cut to 50 ns (30 fixed-seed mismatch samples, the core and array extracted);
- RUN_SWEEPS: `make sweeps` at commit e244362 (the model bench at the three corners; docs/model.md);
- RUN_CURVES: `taskset -c 5,6,7 make curves CURVES_PNG=build/png` on a clean clone of commit eeefa17
  (the start-up and compliance benches at the three corners; the PNGs copied into docs/), beside RUN_CI
  on two other cores;
- RUN_TESTER: `taskset -c 5,6,7 make tester-limits CORES=3` on a clean clone of commit 0ec0651 (its checker passed against this datasheet's tables, taken from
  the run at e9278d3), into
  build/tester: the atest bench (`signoff sim crossings/tester.toml atest`) at 27 C, VDDD 1.2 V, at tt
  (3.3 V) and at each pair of MOS corner (ss, ff) and passives corner (wcs, bcs: rppd, cmim and HBT
  together), each at 3.0, 3.3 and 3.6 V: 13 corners, ext (the decoder typed from the flow's netlist);
- RUN_SPREAD: `taskset -c 3,4 make core-spread` at commit 1c30a0d (the block benches core_temp and
  core_mc on the schematic core, plain ngspice, at tt and the same four pairs at 3.3 V: the reference's
  temperature coefficient from 24 to 30 C, and 30 fixed-seed mismatch samples at 27 C).
RUN_CI and RUN_CURVES hold the committed circuit; RUN_TESTER holds it before the split decoupling block
and the later start-up holds (design review F1, F6, and the slow-hot case), whose DC state is the same; RUN_RIPPLE holds the fourth start-up block
before its release was slew-limited (the same circuit once started); RUN_MC, RUN_SWEEPS and RUN_SPREAD
are of the earlier circuit (the first cut's start-up
block, no decoupling), whose core, filters and array are the same.
Corners: tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C, resistors and capacitors worst case), ff_hot (3.6 V,
105 C, best case). **PT** marks a figure that the production test below measures on every die; the
others rest on simulation only.

## Features

- Eight bias outputs from one self-biased beta-multiplier reference on rppd (about 10 uA at tt): four
  50 uA sinks (LNA and buffer bias mirrors), a 100 uA sink paired 2:1 with a 50 uA source (the Gilbert
  transconductor's tail and its bleed), two 20 uA sources.
- Every output is a regulated cascode (auxiliary common-source amplifier on the cascode gate):
  sink compliance from 1.5 to 3.0 V within 0.05 %, line regulation under 0.04 %/V (ext, RUN_CI).
- Supply rejection of every output at least 33 dB at 1 MHz, untrimmed (.ac; ext, RUN_CI), from a
  gate-line filter (rhigh and cap_cmim) referred to each mirror family's own rail; with the modem's
  logic switching beside it every output holds its ratio to 0.02 % (ripple bench; ext, RUN_CI).
- Starts on supply ramps from 1 us to 10 ms (the four ramps the benches run; ext, RUN_CI), every output
  within 0.53 % of its final value 20 us after VDD passes 3.0 V at the three corners and thirteen
  crossings, slow MOS at 105 C included (docs/crossings.md); a filter bypass speeds start-up and opens by
  itself, timed by holds whose current keeps pace from -40 to 105 C.
- Test mode: a one-tenth replica of each output, always on, steered by a break-before-make mux to the
  ATEST pad, where a production tester forces 1.5 V and reads the current. Entering test mode moves no
  output by more than 0.005 % (ext, RUN_CI).
- 3.0 to 3.6 V, -40 to 105 C; sg13_hv MOS only; decoder in sg13g2 standard cells on a 1.2 V rail.
- On-die decoupling of VDD (20 pF) and VDDD (10 pF), each in series with a few ohms of rsil so that
  the bond's ring at each switching edge dies within a cycle or two (cmim, about 0.02 mm2 together).

## Pinout

| pin | kind | range, load | note |
|---|---|---|---|
| VDD | supply | 3.0 to 3.6 V | one bond, 1 nH + 0.1 ohm in the benches |
| VSS | ground | 0 V | its bond is shared with the modem's 1.2 V logic |
| VDDD | 1.2 V digital supply | 1.08 to 1.32 V | the decoder's rail; the IP keeps working with it off (all enables low) |
| TEST_EN | 1.2 V CMOS input | | low: every replica dumped, ATEST high impedance |
| SEL0, SEL1, SEL2 | 1.2 V CMOS inputs | SEL2 the MSB | which replica reaches ATEST while TEST_EN is high |
| ATEST | analog pad | forced to 1.5 V by the tester | current into the pad for sink codes, out of it for source codes |
| ISNK50_0..3 | sink, 50 uA | 1.5 to 3.0 V | LNA and buffer bias mirrors (codes 0..3) |
| ISNK100 | sink, 100 uA | 1.5 to 3.0 V | Gilbert transconductor tail (code 4) |
| ISRC50 | source, 50 uA | 0 to VDD - 1.5 V | the bleed into the Gilbert transconductor (code 5) |
| ISRC20_0..1 | source, 20 uA | 0 to VDD - 1.5 V | buffer biases (codes 6, 7) |

## Block diagram

```
 VDD ─┬──────────────────────────────────────────────────────────────────────────────┐
      │                                                                              │
 [rudbias_startup] ─kick─> [rudbias_core: beta multiplier on rppd, wide-swing cascodes]
   │   ^ sense (core copy)         │ one cascoded copy of Iref into nb
   │   ^ msn, msp (master copies)  v
   │   └─ pulls pb until      ┌── rudbias_mirrors (one array: masters, feeder, outputs, replicas) ──┐
   │      master_p runs       │ master_n (nb) ──> feeder (NMOS, on nb) ──> master_p (pb)            │
   │                          │ nb ─[rudbias_filter, cap to VSS]─ nbf ─> 5 sinks + 5 replicas       │
   │                          │ pb ─[rudbias_filter, cap to VDD]─ pbf ─> 3 sources + 3 replicas     │
   └─ settle / settle_b ───>  │ aux loads M4: sink cells on pb, source cells on nb (unfiltered)     │
      (filter bypass)         └──────┬───────────────────────────────────────────┬──────────────────┘
                                     │ ISNK50_0..3, ISNK100, ISRC50, ISRC20_0..1   │ rep0..rep7 (1/10)
                                     v to the front end                            v
                                          [rudbias_mux: 8 hv level shifters, 8 break-before-make
                                           transmission-gate pairs: ATEST or dump rail] ── ATEST
 VDDD ── [rudbias_dec: sg13g2 cells, TEST_EN & SEL[2:0] -> en0..en7, all low with TEST_EN low] ──^
 VSS  (one bond, shared with the modem's 1.2 V logic)
 VDD, VDDD ── [rudbias_decap: 20 pF + 6 ohm and 10 pF + 12 ohm to VSS, damping each bond's ring] ── VSS
```

## Electrical characteristics

VDD 3.0 to 3.6 V, VDDD 1.08 to 1.32 V, -40 to 105 C; each output into its load (a diode-connected hv
device like the stage it feeds, through 100 ohm and 2 x 50 fF of wire); VDD through 1 nH and 0.1 ohm.
Min and max are over tt, ss_cold and ff_hot (the corner is named); typ is tt. Where a row gives a model
figure it stands beside the transistors', not in place of them.

| parameter | conditions | min | typ | max | unit | limit | source, run | PT |
|---|---|---|---|---|---|---|---|---|
| ISNK50_0..3 output current | each, test mode off | 38.08 (ss_cold) | 49.94 | 70.78 (ff_hot) | uA | untrimmed | ext, RUN_CI (atest, before test mode) | yes, through ATEST |
| ISNK100 output current | | 76.16 (ss_cold) | 99.88 | 141.55 (ff_hot) | uA | untrimmed | ext, RUN_CI | yes, through ATEST |
| ISRC50 output current | | 38.08 (ss_cold) | 49.94 | 70.77 (ff_hot) | uA | untrimmed | ext, RUN_CI | yes, through ATEST |
| ISRC20_0..1 output current | each | 15.23 (ss_cold) | 19.98 | 28.31 (ff_hot) | uA | untrimmed | ext, RUN_CI | yes, through ATEST |
| absolute current against nominal | mean of the 50 uA sinks, aggressor on | -23.8 (ss_cold) | +0.12 | +41.5 (ff_hot) | % | within 5 at tt | ext, RUN_CI (ripple) | yes, at 27 C (limits below) |
| each output against its designed multiple of the 50 uA sinks' mean | aggressor on | | 0.0069 | 0.0130 (ff_hot) | % | within 3 | ext, RUN_CI (ripple) | ratios, through ATEST |
| 2:1 pair ratio error, ISNK100 / (2 ISRC50) | mean -/+ 3 sigma, 30 mismatch samples, tt | -0.76 | | +0.78 | % | within 2 | ext, RUN_CI (pair) | ratio of codes 4 and 5 |
| 2:1 pair sigma | 1000 model samples | 0.162 (ff_hot) | 0.212 | 0.261 (ss_cold) | % | | model, RUN_SWEEPS | |
| 2:1 pair yield within 2 % | 1000 model samples, each corner | 100 | 100 | 100 | % | | model, RUN_SWEEPS | |
| DC line regulation, worst output | VDD 3.0 to 3.6 V | 0.0118 (ff_hot) | 0.0177 | 0.0311 (ss_cold) | %/V | at most 1 | ext, RUN_CI (linereg) | no |
| | model (small signal at 1 Hz) | 0.0126 (tt) | 0.0126 | 0.0322 (ff_hot) | %/V | | model, RUN_SWEEPS | |
| supply rejection at 1 MHz, worst output | 20 log10((dI/I)/(dV/V)) from .ac | -35.5 (ff_hot) | -34.9 | -34.3 (ss_cold) | dB | at most -26 | ext, RUN_CI (psrr) | no |
| | model | -34.5 (ff_hot) | -33.7 | -33.1 (ss_cold) | dB | within 3 dB of the transistors | model, RUN_SWEEPS; agreement 0.15 to 0.35 dB | |
| sink compliance | each sink from 1.5 to 3.0 V against its 2.0 V value | 0.030 (ss_cold) | 0.038 | 0.046 (ff_hot) | % | at most 1 | ext, RUN_CI (compliance) | no |
| output noise of a 50 uA sink at 1 MHz | .noise about the operating point (an estimate) | 1.49 (ss_cold) | 1.84 | 2.27 (ff_hot) | pA/rtHz | at most 10 (stretch) | ext, RUN_CI (noise) | no |
| | model | 1.49 (ss_cold) | 1.83 | 2.26 (ff_hot) | pA/rtHz | | model, RUN_SWEEPS | |
| output ripple, peak to peak | modem's inverter bank at 100 MHz on the shared VSS bond | 2.4 (ss_cold) | 2.2 | 2.7 (ff_hot) | % | reported | ext, RUN_RIPPLE (tt, ff_hot at reltol 1e-4); ss_cold from RUN_CI at reltol 1e-3, an upper bound | no |
| start-up: every output against its final value 20 us after VDD passes 3.0 V | 1 us ramp | 0.072 (tt) | 0.072 | 0.261 (ss_cold) | % | within 1 | ext, RUN_CI (startup) | no |
| | 1 us ramp, slow MOS and wcs passives at 105 C, 3.0 and 3.6 V | 0.326 (3.6 V) | | 0.445 (3.0 V) | % | within 1 | ext, RUN_CI (startup, rows startup_ss_hot, startup_ss_hot_3v6) | no |
| | 10 us, 100 us, 10 ms ramps | | | 0.057 (ss_cold, 10 us) | % | within 1 | ext, RUN_CI (startup) | no |
| start-up: time until every output stays within 1 % | 1 us ramp, after VDD passes 3.0 V | 14.7 (ff_hot) | 16.3 | 16.6 (ss_cold) | us | 20 | ext, RUN_CI (startup, time_to_1pct_us) | no |
| start-up overshoot, worst output | peak against final value, 1 us, 100 us and 10 ms ramps | 0.23 (ff_hot, 100 us) | 0.63 (100 us) | 10.2 (ss_cold, 1 us) | % | at most 25 (design review D2) | ext, RUN_CI (startup); 10.4 % at ss_cold on the 10 us ramp; at the crossings 10.4 % on the 1 us and 10.8 % on the 10 us ramp at worst (docs/crossings.md, eeefa17) | no |
| filter bypass (settle) opens | after VDD passes 3.0 V, 1 us ramp | 10.32 (ff_hot) | 11.70 | 13.61 (ss_cold) | us | at most 16 | ext, RUN_CI (startup) | no |
| quiescent current | test mode off, outputs excluded | | 98.7 | | uA | at most 160 at tt | ext, RUN_CI (iq) | yes (IDD) |
| loop phase margin, every regulated cascode | with its load | 77.2 (ss_cold) | 77.6 | 77.7 (ff_hot) | deg | at least 60 | masters in place (85.5 deg and more), the rest on schematic copies of the cells, RUN_CI (stability) | no |
| ATEST x 10 against the selected output | every SEL code, nominal devices | 0.0010 (tt) | 0.0010 | 0.0038 (ff_hot) | % | within 1 | ext, RUN_CI (atest) | it is the test |
| | every code, worst of 30 mismatch samples, tt | | | 0.62 | % | within 1 | ext, RUN_CI (atestmc) | |
| | replica against its branch: sigma, worst code | 0.194 (ff_hot) | 0.258 | 0.317 (ss_cold) | % | | model, RUN_SWEEPS | |
| | yield with every code within 1 %, 1000 model samples | 99.5 (ss_cold) | 99.9 | 100 (ff_hot) | % | | model, RUN_SWEEPS | |
| other outputs on entering test mode | against their values before | 0.001 (ff_hot) | 0.003 | 0.004 (ss_cold) | % | within 0.2 | ext, RUN_CI (atest) | no |
| ATEST leakage, test mode off | ATEST at 1.5 V | | 0.0015 | | nA | | block, tt (`make block B=mux`) | no |
| decoder: setup slack, TEST_EN and SEL to every enable | 10 ns tester update, slow and fast Liberty, 5 % derate, routed | | 6.13 | | ns | at least 0 | flow, RUN_CI (flow) | no |
| decoder: hold slack | same | | 0.24 | | ns | at least 0 | flow, RUN_CI (flow) | no |

A figure of 0.000 means that the two currents compared agree to the six digits that the decks write.
The model's line regulation is its small-signal value at 1 Hz from the block runs; the transistors'
comes from three DC plateaus of the whole circuit. At ff_hot the array's measured output conductance
(17.5 nS on a 50 uA sink at 1 Hz) is far above the regulated-cascode relation's 0.034 nS, and the
model reads 2.5 times the transistors' figure there; both are under 0.04 %/V (docs/model.md).

## Absolute current over corners, and the front end's gm

The reference is untrimmed. Each output's current moves about -24 % at ss_cold and +42 % at ff_hot
against tt (ext, RUN_CI and RUN_CURVES; -17.2 % to +23.0 % over process and passives alone at 27 C, from
fast MOS with wcs passives to slow MOS with bcs passives, ext, RUN_TESTER: the production test's spread
per pair), and every output moves with it: the ratios between outputs hold to 0.01 %.

Why: rudbias_core is a beta multiplier. With M2 K = 4 times M1 and R (rppd) in M2's source, square-law
devices give (a textbook relation of the self-biased constant-gm reference, e.g. Razavi, "Design of
Analog CMOS Integrated Circuits", the chapter on bandgap references, section on supply-independent
biasing):

    Iref = 2 / (mu_n Cox (W/L)_1 R^2) (1 - 1/sqrt(K))^2        gm_1 = sqrt(2 mu_n Cox (W/L)_1 Iref) = 2 (1 - 1/sqrt(K)) / R

so the current goes as 1 / (mu Cox R^2) and moves with the mobility (process; about T^-1.5) and with
rppd's corner and temperature coefficient, while the transconductance of a device biased by a mirror
copy of Iref holds to 1/R. A stage of the front end biased by rudbias keeps its gm, which sets its gain
and noise, far better than its current. The benches' loads stand for the front end's bias devices
(diode-connected hv devices sized like the stages they feed); their gm, from the start-up bench's runs
(ext, RUN_CURVES, averaged over the settled last 10 us):

| output | current tt / ss_cold / ff_hot (uA) | load gm tt / ss_cold / ff_hot (uS) | current against tt, ss_cold / ff_hot (%) | gm against tt, ss_cold / ff_hot (%) |
|---|---|---|---|---|
| ISNK50_0..3 (PMOS diode load, 20/1 um) | 49.94 / 38.08 / 70.77 | 235.1 / 226.9 / 250.0 | -23.7 / +41.7 | -3.5 / +6.3 |
| ISNK100 (PMOS diode, 40/1 um) | 99.88 / 76.16 / 141.55 | 469.3 / 452.9 / 499.1 | -23.7 / +41.7 | -3.5 / +6.4 |
| ISRC50 (NMOS diode) | 49.94 / 38.08 / 70.77 | 312.7 / 292.1 / 334.7 | -23.7 / +41.7 | -6.6 / +7.0 |
| ISRC20_0..1 (NMOS diode) | 19.98 / 15.23 / 28.31 | 125.6 / 119.0 / 133.0 | -23.7 / +41.7 | -5.3 / +5.9 |

The loads' gm moves about six times less than the current. What is left comes from rppd's own spread
and temperature coefficient (gm goes as 1/R), from the loads being in moderate inversion rather than
square law, and, for the PMOS loads, from the ratio of hole to electron mobility (gm of a PMOS fed by a
copy of an NMOS-set current goes as sqrt(mu_p / mu_n) / R).

## Main curves

Small PNG plots drawn by committed scripts from run folders: docs/plots/curves.py (`make curves`, the
start-up and compliance benches at the three corners, RUN_CURVES) and model/report.py (`make sweeps`,
RUN_SWEEPS). Every curve is of the whole circuit with the core and the array extracted, or of the model
where it says so.

Supply rejection against frequency, 1 kHz to 100 MHz, model against transistors, for the worst output
at 1 MHz and for ISNK50_0 (the limit, -26 dB, is specified at 1 MHz; the filters' corner and the output
capacitance set the slope above it):

![rejection](rejection.png)

Output current against supply, read during the 10 ms ramp (quasi-static): every output reaches its
final value by 2.0 V of die VDD at every corner:

![supply](startup_supply.png)

Sink compliance, each sink from 1.5 to 3.0 V (plateaus of the compliance bench):

![compliance](compliance.png)

Start-up on the 1 us ramp (the sources' overshoot at ss_cold, 10.2 %, is where the fourth start-up
block's floor on pb fades; design review D2 allows 25 %; settle's dashed trace rises a few per cent
above VDD just before its slew-limited fall) and on the 10 ms ramp:

![start-up 1 us](startup_1us.png)
![start-up 10 ms](startup_10ms.png)

The layouts (`make plots`; DRC clean and LVS matched by `signoff run` on their own configurations):

![core](layout_rudbias_core.png)
![mirror array](layout_rudbias_mirrors.png)

## Production test through ATEST

The tester reads each output's one-tenth replica through ATEST. Nothing of the front end is contacted.

**Power-up order** (the benches' order; design review D4):
1. VDD up (3.0 to 3.6 V). The IP starts itself; every output is within 1 % of its final value 20 us after
   VDD passes 3.0 V on ramps from 1 us to 10 ms (ext, RUN_CI, rows startup, startup_10us_ramp,
   startup_slow_ramp, and at slow MOS, 105 C, rows startup_ss_hot and startup_ss_hot_3v6). Wait at least 50 us after VDD reaches 3.0 V.
2. VDDD up (1.08 to 1.32 V), TEST_EN low. With VDDD off every enable is low and the mux deselects by
   itself (73 ns after VDDD falls, block, tt).
3. The force on ATEST: 1.5 V through the tester's source. A force applied while VDD is still ramping is
   tolerated (every output within 0.326 % of its final value 20 us after 3.0 V, pad current peak 13.9 uA
   at ss_cold; ext, RUN_CI, row atest_powerup), but it is not the order to use.

**With VDD off**, ATEST must be left open or held below 0.3 V. With VDD and VDDD at 0 V every ATEST
transmission gate's PMOS is on and its pad-side junction forward-biases into the VDD rail: the pad
carries 0.013 uA at 0.3 V, 3.6 uA at 0.5 V, 352 uA at 1.0 V and 1.49 mA at 1.5 V, and reaches 1 uA at
0.43 V and 100 uA at 0.85 V (block bench `make block B=atest_off`, tt, schematic mux and decoder with
stand-in replicas). A force of 1.5 V with VDD off therefore back-feeds the VDD rail through the mux;
if the tester can't hold its force off, its current clamp must be at most 1 uA.

**Reading each code:**
1. TEST_EN high, SEL = code (SEL2 the MSB). Entering test mode moves no output by more than 0.004 %
   (ext, RUN_CI, row test_entry; limit 0.2 %).
2. Wait 10 us after each change of SEL (the atest bench holds each code for 10 us and reads its last
   1 us; the mux's break-before-make gap is 1.1 to 1.4 ns, block, tt), then read the ATEST current,
   averaged over at least 1 us.
3. After the last code, TEST_EN low: every replica returns to its dump rail, ATEST leaks 0.0015 nA
   (block, tt).

ATEST carries ten times less than the selected output: ten times the reading equals the output within
0.004 % at every corner (ext, RUN_CI, row atest_ratio) and within 0.62 % over 30 mismatch samples at tt
(ext, RUN_CI, row atest_ratio_mismatch), the tester's 50 ohm, 20 pF and the switch drop included.

**Limits per code** at the test's conditions: the die at 27 +/- 3 C on the test floor (the handler's set
point and its spread, which this test program assumes), VDD anywhere from 3.0 to 3.6 V, VDDD 1.2 V, ATEST
forced to 1.5 V. Positive: current into the pad (sink codes); negative: out of the pad (source codes).
Each limit is the least or the most reading over tt and the four pairs of MOS corner and passives corner
at 3.0, 3.3 and 3.6 V (ext, RUN_TESTER; every reading in the spread per pair below), moved out by a guard
band of 4.1 % of the reading and rounded outward to 0.01 uA. The guard band, its terms added whole:
- mismatch, 2.76 %: three times 0.735 % rms, which is the reference's own mismatch, 0.663 % rms (the
  core's nb copy over 30 fixed-seed mismatch samples at 27 C, the largest of tt and the four pairs, at
  fast MOS with wcs passives; block, schematic core, RUN_SPREAD), and the replica's against its branch,
  0.317 % rms (the model's sigma of the worst code at its worst corner, ss_cold; model, RUN_SWEEPS), in
  quadrature; plus 0.56 %, by which the mean of those 30 samples sits below the nominal reference at every
  pair (the kit's mismatch sections). The replica's sigma agrees with the atestmc bench's 30 mismatch
  samples at tt (ext, RUN_MC): their worst replica error, 0.75 %, is 2.9 times the model's 0.258 % at tt
  (RUN_CI's samples, with the later start-up block and so other draws, read 0.62 %: 2.4 times).
  The pair bench's sigma is not used: it holds a ratio of two outputs, not a reading. The atestmc bench's
  own readings were not rerun for this table (a whole-circuit run of 30 samples).
- temperature, 0.79 %: +/-3 C at 0.264 %/C, the largest coefficient of tt and the four pairs between 24
  and 30 C (slow MOS with bcs passives; block, schematic core, RUN_SPREAD; 0.245 to 0.264 %/C over the
  five);
- the tester's accuracy, 0.5 % of the reading (assumed for the tester; its own specification is not part
  of this datasheet).

The limits are kept in one place, the tester check's limits file (crossings/tester_limits.toml); `make
tester-limits` fails if this table or the table of ratios carries other limits, if this table's readings
or the spread per pair below differ from its run, if any reading of the run lies outside, or if a limit
lies closer to the least or the most reading than the guard band.

| code | output | typ at tt (uA) | least (uA), at | most (uA), at | low limit (uA) | high limit (uA) |
|---|---|---|---|---|---|---|
| 0..3 | ISNK50_0..3 | 4.9941 | 4.1335, ff_27_3v0_wcs | 6.1420, ss_27_3v6_bcs | 3.96 | 6.40 |
| 4 | ISNK100 | 9.9882 | 8.2669, ff_27_3v0_wcs | 12.2841, ss_27_3v6_bcs | 7.92 | 12.79 |
| 5 | ISRC50 | -4.9940 | -4.1333, ff_27_3v0_wcs | -6.1420, ss_27_3v6_bcs | -6.40 | -3.96 |
| 6, 7 | ISRC20_0, ISRC20_1 | -1.9976 | -1.6534, ff_27_3v0_wcs | -2.4568, ss_27_3v6_bcs | -2.56 | -1.58 |

**Spread per pair**: the reading of code 0 (ISNK50_0's replica, one tenth of the output) at tt and at each
pair of MOS corner and passives corner, 27 C (ext, RUN_TESTER); every other code moves with it (the ratios
below hold to the five digits printed at every corner):

| corner | MOS | passives (rppd, cmim, HBT) | VDD (V) | code 0 (uA) | against tt (%) |
|---|---|---|---|---|---|
| tt | typical | typical | 3.3 | 4.9941 | +0.00 |
| ss_27_3v3_wcs | slow | wcs (high R) | 3.3 | 4.4170 | -11.56 |
| ss_27_3v3_bcs | slow | bcs (low R) | 3.3 | 6.1419 | +22.98 |
| ff_27_3v3_wcs | fast | wcs (high R) | 3.3 | 4.1336 | -17.23 |
| ff_27_3v3_bcs | fast | bcs (low R) | 3.3 | 5.7242 | +14.62 |
| ss_27_3v0_wcs | slow | wcs (high R) | 3.0 | 4.4169 | -11.56 |
| ss_27_3v0_bcs | slow | bcs (low R) | 3.0 | 6.1417 | +22.98 |
| ff_27_3v0_wcs | fast | wcs (high R) | 3.0 | 4.1335 | -17.23 |
| ff_27_3v0_bcs | fast | bcs (low R) | 3.0 | 5.7240 | +14.62 |
| ss_27_3v6_wcs | slow | wcs (high R) | 3.6 | 4.4172 | -11.55 |
| ss_27_3v6_bcs | slow | bcs (low R) | 3.6 | 6.1420 | +22.99 |
| ff_27_3v6_wcs | fast | wcs (high R) | 3.6 | 4.1342 | -17.22 |
| ff_27_3v6_bcs | fast | bcs (low R) | 3.6 | 5.7245 | +14.63 |

The spread is wide, -17.2 to +23.0 % about tt, because the reference is untrimmed and a beta multiplier
holds gm, not current (section "Absolute current over corners, and the front end's gm" above): gm of a
device biased by it goes as 1/R, so its current goes as I ~ 1 / (mu Cox R^2). Slow MOS (low mu Cox) with
low-resistance passives (bcs) raises I on both counts and reads most; fast MOS with high-resistance
passives (wcs) lowers it on both and reads least. The pairs slow MOS with wcs passives and fast MOS with
bcs, whose shifts partly cancel, span only -11.6 to +14.6 %: the earlier limits, 4.33 to 5.84 uA for code
0, were taken from those two and failed good dice at the other two ("Design failures", the entry on design
review E1). From 3.0 to 3.6 V the supply moves a reading by at most 0.02 %.

**Ratio limits** between codes: much tighter, since every output comes from the same reference and the
same filtered gate lines; they are what tells a good die from a faulty one. Rechecked on the same run:

| ratio of readings | nominal | least and most over the 13 corners of RUN_TESTER | sigma at ss_cold (%) | limits |
|---|---|---|---|---|
| codes 1, 2, 3 / code 0 | 1 | 1.00000 to 1.00000 | 0.43 | 0.98 to 1.02 |
| code 4 / code 0 | 2 | 2.00000 to 2.00001 | 0.37 | 1.96 to 2.04 |
| code 5 / code 4 | -0.5 | -0.50001 to -0.50000 | 0.37 | -0.51 to -0.49 |
| codes 6, 7 / code 5 | 0.4 | 0.40000 to 0.40000 | 0.32 | 0.392 to 0.408 |

Readings: the atest bench (ext, RUN_TESTER), five digits. Sigma: from the model's unit current sigma at
ss_cold, its worst corner (0.302 % for an NMOS unit, 0.385 % for a PMOS unit, 100 fixed-seed samples each;
model, RUN_SWEEPS), with each replica's units and, for code 5 against code 4, the feeder's and master_p's
units taken as independent draws. The limits of +/-2 % lie 4.7 sigma or more from the nominal ratio; the
systematic part is under 0.01 % at every corner (ext, RUN_CI and RUN_TESTER).

What the test covers and what it doesn't: the readings pass through the core, both masters, the
feeder, both filters and gate lines, every replica and the mux, so a dead reference, a stuck start-up,
a broken gate line or filter, or a replica out of ratio shows; an output's own M1 and M2 and its pin
are separate devices beside the replica, so a fault there, or in the wiring to the front end, does not.
The absolute limits carry the untrimmed reference's spread; the ratios carry mismatch only.

Before test mode the tester may also read the IP's supply current (VDD, TEST_EN low, outputs into the
front end's loads excluded): 97.7 uA at tt (ext, RUN_CI, row quiescent_current, limit 160 uA).
