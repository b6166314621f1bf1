# rudbias at the crossings of the specification's ranges

The specification asks for each block's shortest bench at the crossings that its ranges allow (slow and
cold; fast and hot at low supply; passives against transistors) before the corners count as closed. The
configuration crossings/crossings.toml includes the whole-circuit configuration (so the core and the
output mirror array are their C-only extractions) and adds these corners; `make crossings` runs linereg,
psrr, stability and atest there, and startup on the 1 us ramp. VDDD is 1.08 V at 3.0 V and 1.32 V at
3.6 V.

| corner | process | VDD | temp | res / cap | 
|---|---|---|---|---|
| ss_m40_3v0 | ss | 3.0 V | -40 C | typ |
| ss_m40_3v6 | ss | 3.6 V | -40 C | typ |
| ff_105_3v0 | ff | 3.0 V | 105 C | typ |
| ff_m40_3v6_bcs | ff | 3.6 V | -40 C | bcs |
| ff_m40_3v6_wcs | ff | 3.6 V | -40 C | wcs |
| tt_m40_3v6 | tt | 3.6 V | -40 C | typ |
| tt_105_3v0 | tt | 3.0 V | 105 C | typ |
| ss_m40_3v0_bcs | ss | 3.0 V | -40 C | bcs |
| ff_105_3v6_wcs | ff | 3.6 V | 105 C | wcs |
| sf_m40_3v0 | sf | 3.0 V | -40 C | typ |
| fs_105_3v6 | fs | 3.6 V | 105 C | typ |
| ss_105_3v0_wcs | ss | 3.0 V | 105 C | wcs |
| ss_105_3v6_wcs | ss | 3.6 V | 105 C | wcs |

## Start-up with the hold of opposed drifts (the committed design)

Run: `signoff sim crossings/crossings.toml startup --corner <the CI corners and the thirteen crossings>
--at ramp=1e-6 -j 8`, then the same at ramp=1e-5,1e-4,1e-2 at tt, ss_cold and ff_hot and at
ramp=1e-5,1e-4 at ss_m40_3v0, ss_m40_3v0_bcs, ss_105_3v0_wcs and ss_105_3v6_wcs, on the circuit of
commit eeefa17 (h charged by XHC beside XHK, a copy of the core's current; hb's threshold 0.8 V; the
floor's switch 6u/2u), in a working copy whose startup deck also saved h, h2, nb, pb and the cells' M2
gates; the 1 us to 100 us runs with the deck's earlier largest step, a 2000th of the ramp, which is
100 ns on each of them as on the committed deck. Core and output mirror array extracted (C only);
start-up, filters, mux, decoder and decoupling schematic. Every run completed and every row was met.

| corner | start-up error % | overshoot % | time to 1 %, us | settle opens after 3.0 V, us | least detector ratio |
|---|---|---|---|---|---|
| tt | 0.072 | 0.08 | 16.3 | 11.70 | 5.30 |
| ss_cold | 0.261 | 10.19 | 16.6 | 13.61 | 6.35 |
| ff_hot | 0.073 | 0.08 | 14.7 | 10.32 | 4.39 |
| ss_m40_3v0 | 0.061 | 10.39 | 14.8 | 12.26 | 5.93 |
| ss_m40_3v6 | 0.041 | 0.04 | 15.1 | 11.34 | 4.94 |
| ff_105_3v0 | 0.047 | 0.07 | 16.5 | 12.27 | 5.88 |
| ff_m40_3v6_bcs | 0.031 | 0.04 | 14.7 | 9.82 | 4.08 |
| ff_m40_3v6_wcs | 0.526 | 0.01 | 18.7 | 11.88 | 4.93 |
| tt_m40_3v6 | 0.042 | 0.03 | 16.1 | 11.02 | 4.77 |
| tt_105_3v0 | 0.035 | 0.07 | 16.6 | 12.89 | 6.10 |
| ss_m40_3v0_bcs | 0.060 | 9.95 | 13.1 | 11.00 | 5.28 |
| ff_105_3v6_wcs | 0.352 | 0.08 | 18.7 | 12.46 | 5.19 |
| sf_m40_3v0 | 0.031 | 0.04 | 14.9 | 11.68 | 5.83 |
| fs_105_3v6 | 0.087 | 0.09 | 16.5 | 11.80 | 4.97 |
| ss_105_3v0_wcs | 0.445 | 0.08 | 18.7 | 15.00 | 6.71 |
| ss_105_3v6_wcs | 0.326 | 0.08 | 18.6 | 13.45 | 5.58 |

The slower ramps (error at 20 us %, overshoot %, settle opens after 3.0 V in us; negative where it opens
before 3.0 V):

| corner | 10 us | 100 us | 10 ms |
|---|---|---|---|
| tt | 0.056, 0.08, 8.29 | 0.006, 0.63, -26.2 | 0.003, 0.01, -5967 |
| ss_cold | 0.057, 10.36, 10.17 | 0.001, 1.23, -30.0 | 0.000, 0.01, -6355 |
| ff_hot | 0.040, 0.09, 6.88 | 0.039, 0.23, -25.5 | 0.006, 0.01, -5525 |
| ss_m40_3v0 | 0.047, 10.78, 8.72 | 0.001, 1.14, -31.3 | |
| ss_m40_3v0_bcs | 0.024, 10.82, 7.32 | 0.000, 1.09, -32.5 | |
| ss_105_3v0_wcs | 0.064, 0.08, 11.48 | 0.002, 0.36, -24.8 | |
| ss_105_3v6_wcs | 0.084, 0.09, 10.62 | 0.058, 0.16, -17.0 | |

The 10 ms runs are of the committed deck's largest step, a 4000th of the ramp (with a 2000th the run at
tt stopped at 3.03 ms; docs/failures.md). Against the section below (the circuit of 68f6abc, whose
start-up block was the committed one until eeefa17): error 0.526 % at worst, at ff_m40_3v6_wcs (was
0.537 % at ff_105_3v6_wcs; the review's 0.5 % aim is still missed, by less); 0.445 % at ss_105_3v0_wcs,
which read 1.31 % before (not in that section: the corner was added here); overshoot 10.4 % at worst on
the 1 us ramp (was 4.42 %), where the floor on pb fades at ss -40 C 3.0 V; settle 15.0 us at worst
(ss_105_3v0_wcs; was 16.6 us there, 14.30 us at worst over the eleven).

## Benches from the working-state seeds (design review F7)

Run: `make crossings` on commit c7d6e5f (linereg, psrr, stability and atest; it stopped on the stability
failures below, and its startup step, on the 1 us ramp, was run by hand with the same command), the split decoupling block and h2's longer hold in place; core and output mirror array extracted
(C only). psrr now starts from the seeds' operating point; it converged by Newton at every crossing.
stability's first operating point fell back to the transient op at ff_105_3v0, tt_105_3v0 and
ss_m40_3v0_bcs and the bench refused those runs; with nodesets on its bench copies (commit 553aed4) the
three read as below (`signoff sim crossings/crossings.toml stability --corner ...`). The startup figures
with the split decoupling block: start-up error 0.471 % at ff_m40_3v6_wcs and 0.537 % at ff_105_3v6_wcs
(over the review's aim of 0.5 %), overshoot 4.39 % at worst (ss_m40_3v0; 4.42 % below), settle opening
14.30 us after 3.0 V at worst (tt_105_3v0); every other figure within a few thousandths of the section
below. The two slow-hot crossings, added later, ran on commit eeefa17 (`signoff sim
crossings/crossings.toml linereg psrr stability atest --corner ss_105_3v0_wcs,ss_105_3v6_wcs`), whose
start-up block differs but sits in the same working state (every node of its holds at a rail).

| corner | line reg. %/V | rejection dB | atest % | master_n / master_p / worst phase margin, deg |
|---|---|---|---|---|
| ss_m40_3v0 | 0.0229 | -34.17 | 0.0011 | 85.51 / 87.24 / 77.00 |
| ss_m40_3v6 | 0.0229 | -32.79 | 0.0007 | 85.51 / 87.23 / 76.95 |
| ff_105_3v0 | 0.0174 | -36.25 | 0.0013 | 85.73 / 87.13 / 78.08 (553aed4) |
| ff_m40_3v6_bcs | 0.0344 | -32.62 | 0.0039 | 85.11 / 87.14 / 76.79 |
| ff_m40_3v6_wcs | 0.0715 | -31.97 | 0.0073 | 85.36 / 87.35 / 77.27 |
| tt_m40_3v6 | 0.0315 | -32.62 | 0.0021 | 85.37 / 87.24 / 76.98 |
| tt_105_3v0 | 0.0108 | -36.45 | 0.0012 | 85.83 / 87.13 / 78.00 (553aed4) |
| ss_m40_3v0_bcs | 0.0175 | -34.31 | 0.0005 | 85.39 / 87.14 / 76.76 (553aed4) |
| ff_105_3v6_wcs | 0.0257 | -34.43 | 0.0103 | 85.91 / 87.22 / 78.37 |
| sf_m40_3v0 | 0.0325 | -34.17 | 0.0011 | 85.44 / 87.22 / 77.01 |
| fs_105_3v6 | 0.0116 | -34.88 | 0.0025 | 85.78 / 87.15 / 77.99 |
| ss_105_3v0_wcs | 0.0108 | -36.63 | 0.0014 | 86.12 / 87.23 / 78.23 (eeefa17) |
| ss_105_3v6_wcs | 0.0108 | -35.24 | 0.0018 | 86.12 / 87.21 / 78.18 (eeefa17) |

## With h2's longer hold (design review F6)

Run: `signoff sim crossings/crossings.toml startup --corner <the eleven> --at ramp=1e-6 -j 2 --out
build/xall` on the circuit of commit 68f6abc (XCH2 1.0 pF in place of 0.43 pF; the other benches were
not rerun). Core and output mirror array extracted (C only); start-up, filters, mux, decoder and
decoupling schematic. Every run completed and every row was met.

| corner | start-up error % | overshoot % | time to 1 %, us | settle opens after 3.0 V, us | least detector ratio |
|---|---|---|---|---|---|
| ss_m40_3v0 | 0.053 | 4.42 | 15.4 | 12.93 | 5.93 |
| ss_m40_3v6 | 0.040 | 0.05 | 15.1 | 11.72 | 4.94 |
| ff_105_3v0 | 0.158 | 0.07 | 17.8 | 13.50 | 5.87 |
| ff_m40_3v6_bcs | 0.034 | 0.04 | 14.8 | 10.12 | 4.08 |
| ff_m40_3v6_wcs | 0.471 | 0.01 | 17.5 | 12.16 | 4.93 |
| tt_m40_3v6 | 0.046 | 0.03 | 15.2 | 11.35 | 4.77 |
| tt_105_3v0 | 0.225 | 0.07 | 18.1 | 14.30 | 6.10 |
| ss_m40_3v0_bcs | 0.071 | 0.08 | 13.8 | 11.70 | 5.28 |
| ff_105_3v6_wcs | 0.537 | 0.08 | 19.2 | 13.24 | 5.19 |
| sf_m40_3v0 | 0.038 | 0.04 | 15.4 | 12.21 | 5.83 |
| fs_105_3v6 | 0.072 | 0.10 | 17.3 | 12.72 | 4.97 |

Against the section below: 0.471 % at ff -40 C 3.6 V wcs (was 0.805 %); 0.537 % at ff 105 C 3.6 V wcs
(was 0.662 %), where the 0.5 % aim is missed: the sources' cascode slew, not the release (docs/failures.md);
overshoot 4.42 % at worst (was 6.71 %); settle opens 1.2 to 2.8 us later, 14.30 us after 3.0 V at worst
(tt 105 C 3.0 V; limit 16).

The CI corners on the same circuit (`signoff sim signoff/rudbias.toml startup --corner tt,ss_cold,ff_hot
--at ramp=1e-6,1e-5,1e-4,1e-2 -j 2 --out build/ramps`, extracted core and array): all twelve runs
completed and every row was met; error at 20 us 0.066 / 0.346 / 0.082 % on 1 us at tt / ss_cold / ff_hot
(was 0.159 / 0.635 / 0.021 %), 0.063 % or less on the other ramps; overshoot 8.86 % at worst (ss_cold,
10 us; was 10.81 %); settle opens 14.26 us after 3.0 V at worst (ss_cold, 1 us; was 11.97).

## With hb's lower threshold and the slew-limited release (the previous design)

Run: `taskset -c 2,3,4 make crossings CORES=3` on a clean clone of commit 0ec0651 (the circuit of the CI
run named in the README), beside other runs: linereg, psrr, stability and atest at every crossing, then
startup on the 1 us ramp. Every run completed and every row was met at every crossing; make ended
without error. The core and the output mirror array are their C-only extractions; start-up, filters,
mux, decoder and decoupling are schematic. Limits as in the sections below; time to 1 % is the last time
any output lay outside 1 % of its final value, after 3.0 V (no row).

| corner | linereg %/V | psrr dB | PM deg | M2 margin mV | atest % | test entry % | start-up error % | overshoot % | time to 1 %, us | settle opens after 3.0 V, us | least detector ratio |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_m40_3v0 | 0.0229 | -34.5 | 77.0 | 199 | 0.0011 | 0.0023 | 0.204 | 6.71 | 16.0 | 10.85 | 5.93 |
| ss_m40_3v6 | 0.0229 | -33.1 | 76.9 | 199 | 0.0007 | 0.0034 | 0.206 | 0.00 | 16.9 | 10.12 | 4.94 |
| ff_105_3v0 | 0.0172 | -36.4 | 78.1 | 263 | 0.0013 | 0.0019 | 0.189 | 0.00 | 17.6 | 10.95 | 5.87 |
| ff_m40_3v6_bcs | 0.0340 | -33.0 | 76.8 | 193 | 0.0039 | 0.0020 | 0.050 | 0.00 | 15.3 | 8.89 | 4.08 |
| ff_m40_3v6_wcs | 0.0715 | -32.3 | 77.3 | 164 | 0.0073 | 0.0070 | 0.805 | 0.00 | 19.4 | 10.67 | 4.93 |
| tt_m40_3v6 | 0.0315 | -33.0 | 77.0 | 188 | 0.0021 | 0.0035 | 0.219 | 0.00 | 17.1 | 9.88 | 4.77 |
| tt_105_3v0 | 0.0111 | -36.6 | 78.0 | 280 | 0.0008 | 0.0016 | 0.212 | 0.00 | 17.7 | 11.51 | 6.10 |
| ss_m40_3v0_bcs | 0.0175 | -34.6 | 76.8 | 217 | 0.0005 | 0.0010 | 0.035 | 1.48 | 14.0 | 9.81 | 5.28 |
| ff_105_3v6_wcs | 0.0254 | -34.6 | 78.4 | 242 | 0.0103 | 0.0045 | 0.662 | 0.00 | 19.3 | 11.04 | 5.19 |
| sf_m40_3v0 | 0.0325 | -34.5 | 77.0 | 194 | 0.0006 | 0.0023 | 0.195 | 0.00 | 16.7 | 10.34 | 5.83 |
| fs_105_3v6 | 0.0116 | -35.1 | 78.0 | 271 | 0.0025 | 0.0025 | 0.154 | 0.00 | 17.3 | 10.52 | 4.97 |

Against the section below (the previous start-up block, e9278d3): the start-up error at 20 us now
meets 1 % at every crossing (0.805 % at worst, ff -40 C 3.6 V wcs, was 1.006 %, a miss; 0.662 % at
ff 105 C 3.6 V wcs, was 0.946 %), the overshoot is 6.71 % at worst (was 9.08 %), time to 1 % is
0.2 to 1.5 us shorter, and settle opens 0.2 to 0.5 us later (its slew-limited fall is read at VDD/2).
The other columns are as before but for linereg at ff -40 C 3.6 V bcs (0.0340 %/V, was 0.0344), psrr
there (-33.0 dB, was -33.1), atest at sf -40 C 3.0 V (0.0006 %, was 0.0011) and test entry at tt -40 C
3.6 V and fs 105 C 3.6 V (0.0035 and 0.0025 %, were 0.0033 and 0.0022). The margin at ff -40 C 3.6 V wcs is
0.2 %: the source outputs' regulated cascodes there slew for some 10 us after nb is up (docs/failures.md).

## With the fourth start-up block and the on-die decoupling (the previous start-up block)

Run: `taskset -c 5,6,7 make crossings CORES=3` on a clean clone of commit e9278d3 (the circuit of the CI
run named in the README; later commits change only the ripple bench and the docs), about 50 minutes
beside other runs: linereg, psrr, stability and atest at every crossing, then startup on the 1 us ramp.
Every run completed at every crossing. The core and the output mirror array are their C-only
extractions; start-up, filters, mux, decoder and decoupling are schematic. Limits as in the section
below; time to 1 % is the last time any output lay outside 1 % of its final value, after 3.0 V (no row).

| corner | linereg %/V | psrr dB | PM deg | M2 margin mV | atest % | test entry % | start-up error % | overshoot % | time to 1 %, us | settle opens after 3.0 V, us | least detector ratio |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_m40_3v0 | 0.0229 | -34.5 | 77.0 | 199 | 0.0011 | 0.0023 | 0.301 | 9.08 | 17.3 | 10.63 | 5.93 |
| ss_m40_3v6 | 0.0229 | -33.1 | 76.9 | 199 | 0.0007 | 0.0034 | 0.284 | 0.42 | 17.5 | 10.02 | 4.94 |
| ff_105_3v0 | 0.0172 | -36.4 | 78.1 | 263 | 0.0013 | 0.0019 | 0.347 | 0.00 | 18.3 | 10.85 | 5.87 |
| ff_m40_3v6_bcs | 0.0344 | -33.1 | 76.8 | 193 | 0.0039 | 0.0020 | 0.069 | 0.00 | 15.7 | 8.82 | 4.08 |
| ff_m40_3v6_wcs | 0.0715 | -32.3 | 77.3 | 164 | 0.0073 | 0.0070 | 1.006 | 0.00 | 20.0 | 10.64 | 4.93 |
| tt_m40_3v6 | 0.0315 | -33.0 | 77.0 | 188 | 0.0021 | 0.0033 | 0.298 | 0.00 | 17.6 | 9.81 | 4.77 |
| tt_105_3v0 | 0.0111 | -36.6 | 78.0 | 280 | 0.0008 | 0.0016 | 0.396 | 0.00 | 18.5 | 11.37 | 6.10 |
| ss_m40_3v0_bcs | 0.0175 | -34.6 | 76.8 | 217 | 0.0005 | 0.0010 | 0.056 | 2.94 | 15.5 | 9.58 | 5.28 |
| ff_105_3v6_wcs | 0.0254 | -34.6 | 78.4 | 242 | 0.0103 | 0.0045 | 0.946 | 0.00 | 19.9 | 11.06 | 5.19 |
| sf_m40_3v0 | 0.0325 | -34.5 | 77.0 | 194 | 0.0011 | 0.0023 | 0.282 | 0.08 | 17.5 | 10.16 | 5.83 |
| fs_105_3v6 | 0.0116 | -35.1 | 78.0 | 271 | 0.0025 | 0.0022 | 0.268 | 0.00 | 17.9 | 10.49 | 4.97 |

Met at every crossing: line regulation (0.0715 %/V at worst), rejection (-32.3 dB at worst, ff -40 C
3.6 V wcs, 1.0 dB better than the earlier run there), phase margin, ATEST and test entry, settle's
opening (11.37 us at worst), the detector ratio (4.08 at least), and the overshoot: 9.08 % at worst
(ss -40 C 3.0 V), every crossing within the aim of 10 % (before: 56 to 187 %).
Missed at one crossing: the start-up error 20 us after 3.0 V reads 1.006 % at ff -40 C 3.6 V wcs against
1 % (the project's row startup at the crossings; the CI corners read 0.25 / 0.84 / 0.05 %), and 0.946 %
at ff 105 C 3.6 V wcs: the fourth block's ceiling on nb holds the source outputs back longer than the first
cut did (time to 1 % 20.0 us there). A listed miss, outside CI ("Design failures", attempt 4, and the
entry on this crossing); `make crossings` therefore ends with make's error 1 on its start-up command.

## Before the fourth start-up block (extracted core and array, start-up with hysteresis, mux preset)

Run: `make crossings CORES=4` on commit a37865c (82 min, sharing the machine with a CI run): linereg,
psrr, stability and atest at every crossing, then startup on the 1 us ramp. Every run completed at every
crossing; figures read from each run's printed line (benches/post/figures.py). The core and the output
mirror array are their C-only extractions; start-up, filters, mux and decoder are schematic. The
stability bench opens each loop on schematic copies of the cells (no wiring capacitance).

Worst output at each crossing. Limits: line regulation at most 1 %/V; rejection at most -26 dB; phase
margin at least 60 deg; M2 margin a goal of 50 mV; ATEST ratio within 1 %; test entry within 0.2 %;
start-up error within 1 % 20 us after 3.0 V; settle must open (the project's row: at most 16 us after
3.0 V); detector ratio at least 3; overshoot at most 25 % (project's row startup_overshoot, review D2,
in signoff/pending).

| corner | linereg %/V | psrr dB | PM deg | M2 margin mV | atest % | test entry % | start-up error % | overshoot % | settle opens after 3.0 V, us | least detector ratio |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_m40_3v0 | 0.0207 | -33.4 | 77.0 | 199 | 0.0000 | 0.0000 | 0.0202 | 175 | 8.01 | 5.93 |
| ss_m40_3v6 | 0.0207 | -31.9 | 77.0 | 199 | 0.0007 | 0.0000 | 0.0203 | 184 | 7.53 | 4.94 |
| ff_105_3v0 | 0.0183 | -35.6 | 78.1 | 263 | 0.0008 | 0.0000 | 0.0199 | 56 | 7.83 | 5.88 |
| ff_m40_3v6_bcs | 0.0340 | -31.6 | 76.8 | 193 | 0.0037 | 0.0000 | 0.0053 | 160 | 6.35 | 4.08 |
| ff_m40_3v6_wcs | 0.0719 | -31.3 | 77.3 | 164 | 0.0073 | 0.0003 | 0.0899 | 187 | 7.94 | 4.93 |
| tt_m40_3v6 | 0.0315 | -31.8 | 77.0 | 188 | 0.0021 | 0.0000 | 0.0224 | 179 | 7.31 | 4.77 |
| tt_105_3v0 | 0.0114 | -35.8 | 78.0 | 280 | 0.0004 | 0.0004 | 0.0175 | 59 | 8.22 | 6.10 |
| ss_m40_3v0_bcs | 0.0159 | -33.5 | 76.8 | 217 | 0.0000 | 0.0000 | 0.0043 | 162 | 7.14 | 5.28 |
| ff_105_3v6_wcs | 0.0267 | -33.8 | 78.4 | 242 | 0.0103 | 0.0005 | 0.0579 | 71 | 8.00 | 5.19 |
| sf_m40_3v0 | 0.0325 | -33.4 | 77.0 | 194 | 0.0000 | 0.0000 | 0.0211 | 161 | 7.67 | 5.83 |
| fs_105_3v6 | 0.0116 | -34.2 | 78.0 | 271 | 0.0023 | 0.0000 | 0.0189 | 75 | 7.56 | 4.97 |

Every row is met at every crossing except startup_overshoot (56 to 187 %, the same mechanism as at the
CI corners: settle ends on the detectors reading current, not on master_p regulating; review D2, in
signoff/pending with its three attempts). The closest margins: rejection -31.3 dB at ff -40 C 3.6 V wcs
(5.3 dB from the limit), the least detector ratio 4.08 at ff -40 C 3.6 V bcs, the latest opening of
settle 8.22 us at tt 105 C 3.0 V.

`make crossings` ends with make's error 1: its start-up command exits 1 on the missed startup_overshoot
row; every other row there is met.

The linereg bench sweeps the supply from 3.0 to 3.6 V itself, so the two ss -40 C corners read alike.

Review D1's failing case (ff, -40 C, 3.6 V, wcs passives, VDDD 1.32 V, 1 us ramp): settle opens 7.94 us
after 3.0 V, the least copy-to-load ratio is 4.93 and the outputs are within 0.090 % at 20 us; psrr
there reads -31.3 dB (the review's run, on the schematic array: settle never opened, ratio 0.85 to 0.95,
psrr -33 dB). That -31.3 dB is the source outputs' figure on the extracted array at -40 C and 3.6 V, not
the pb pull: tt and ss at -40 C 3.6 V read -31.8 and -31.9 dB on the same outputs, the sinks read -42 to
-52 dB, and msp's copy-to-load ratio there is 5.45, so mspn is low and XPBP is off. On the
way to this design, that case and one atestmc sample stopped with 'timestep too small' at the mux's
level-shifter latches; the fix (a power-up preset in each latch) is in docs/failures.md.

## Figures from earlier start-up designs (schematic core and array), for the record

These come from single bench runs while the start-up block was being redesigned (design review D1 to
D3, docs/failures.md); none of those designs is the committed one.

- First cut's start-up block (commit 78f65c2, review's runs): psrr worst -39.1 to -43.8 dB, linereg at
  most 0.031 %/V, stability at least 77.0 deg and M2 margin at least 185 mV where the runs completed;
  at ff -40 C 3.6 V wcs settle never opened (copy-to-load ratio 0.85 to 0.95) and psrr read -33 dB;
  linereg and psrr stopped at sf -40 C 3.0 V and psrr at ff -40 C 3.6 V.
- Start-up redesign, attempt 1 (`signoff sim crossings/crossings.toml startup --corner C --at ramp=1e-6`):
  sf_m40_3v0 error 0.0083 %, overshoot 15.1 %, settle 12.5 us after 3.0 V, least ratio 3.58;
  ss_m40_3v0 0.0095 %, 15.1 %, 13.3 us, 3.59; ff_m40_3v6_wcs stopped at 0.12 us.
- Start-up redesign, attempt 3: ff_m40_3v6_wcs startup 1 us: error 0.601 %, overshoot 18.97 %, settle
  14.59 us, least ratio 3.50; psrr at ff_m40_3v6_wcs -34.98 dB.

## The decoder typed from the flow's netlist (commit d459a50)

Only the decoder changed since the runs above (ip/rudbias_dec.sp, now typed from the flow's synthesised
netlist). The benches that it bears on ran again at all eleven crossings on the extracted core and
array: `signoff sim crossings/crossings.toml atest --corner <the eleven> -j 8` and `signoff sim
crossings/crossings.toml startup --corner <the eleven> --at ramp=1e-6 -j 8` (linereg, psrr and stability,
in which the decoder only holds its enables low, did not run again).
- atest: every code within 0.0103 % (worst ff 105 C 3.6 V wcs), test entry 0.0005 % at worst: as before.
- startup (1 us ramp): error 20 us after 3.0 V 0.0043 to 0.090 % (worst ff -40 C 3.6 V wcs), settle opens
  at all eleven, 6.35 to 8.22 us after 3.0 V, least detector ratio 4.08 to 6.10, overshoot 56 to 187 %
  (D2, open): the same figures as before to the digits shown.
