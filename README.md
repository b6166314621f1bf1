# rudbias

rudbias is the bias-current generator of a 2 GHz receive front end on IHP SG13G2 (sg13_hv MOS,
3.0 to 3.6 V, -40 to 105 C), on a die that it shares with a digital modem. A self-biased beta-multiplier
core on rppd sets a reference current of about 10 uA; an array of regulated-cascode mirrors hands it out as
four 50 uA sinks for the LNA and buffer bias mirrors, a 100 uA sink paired 2:1 with a 50 uA source for the
Gilbert transconductor's bleed, and two 20 uA sources. Each gate line is filtered by rhigh and cap_cmim
referred to its own mirror's rail, so that the outputs reject supply ripple (-26 dB at 1 MHz, untrimmed).
Every output has an always-on one-tenth replica that a test mux steers either to its dump rail or to the
ATEST pad, where a production tester forces 1.5 V and reads the current.

This is the first cut: the whole circuit in transistors, working at typical, with a bench for every row of
the specification. Corners and mismatch are run by CI too; what misses or is not built yet stands in
`signoff/pending`. Nothing is drawn yet.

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
   └─ settle / settle_b ───>  │ pb ─[rudbias_filter, cap to VDD]─ pbf ─> 3 sources + 3 replicas     │
      (filter bypass, from    │ aux loads M4: sink cells on pb, source cells on nb (unfiltered)     │
       the kick until both    └──────┬───────────────────────────────────────────┬──────────────────┘
       masters run + a hold)         │ ISNK50_0..3, ISNK100, ISRC50, ISRC20_0..1   │ rep0..rep7 (1/10)
                                     v to the front end                            v
                                          [rudbias_mux: 8 hv level shifters, 8 break-before-make
                                           transmission-gate pairs: ATEST or dump rail] ── ATEST
 VDDD ── [rudbias_dec: sg13g2 cells, TEST_EN & SEL[2:0] -> en0..en7, all low with TEST_EN low] ──^
 VSS  (one bond, shared with the modem's 1.2 V logic)
```

Ports of the top cell (`ip/rudbias.sp`): `VDD VSS VDDD TEST_EN SEL0 SEL1 SEL2 ATEST ISNK50_0 ISNK50_1
ISNK50_2 ISNK50_3 ISNK100 ISRC50 ISRC20_0 ISRC20_1`. SEL codes 0..3 select ISNK50_0..3, 4 ISNK100,
5 ISRC50, 6 and 7 ISRC20_0 and ISRC20_1.

## Results

RESULTS_TABLE

## Set-up

The project needs the `signoff` command (installed on the machine, not part of this repository), ngspice 45
with the IHP SG13G2 kit under `$PDK_ROOT`, GNU make and Python 3 with pytest. Only a run whose last line
reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`.

- The main job, the whole circuit in transistors at typical with its table:

      make typical

- The tests, as CI runs them (unit tests, `signoff run signoff/rudbias.toml` whole, the pending list):

      make test

Other targets: `make block B=core|startup|mirrors|mirrors_stb|filter|mux` runs one block bench with plain
ngspice at tt; `make startup-ramps` runs the start-up bench on 10 us, 1 ms and 10 ms ramps at every corner
(outside CI).

## Layout of the repository

- `ip/`: one hand-written SPICE subcircuit a block; `ip/rudbias.sp` only wires them.
- `benches/`: plain ngspice decks, one per bench of the sign-off (`linereg`, `psrr`, `compliance`, `pair`,
  `atest`, `atestmc`, `startup`, `iq`, `noise`, `ripple`, `stability`); `benches/lib/` the harness
  (package, loads, aggressor, tester); `benches/blocks/` the block benches; `benches/post/figures.py`
  turns each deck's measurements into its figures; `benches/twopass.py` runs the small-signal benches
  from the transient's end state.
- `signoff/`: the configuration (`rudbias.toml`), the locked limits (`rudbias.limits.toml`) and the
  pending list.
- `docs/design-review.md`: the project's review table; `docs/failures.md`: design failures met.
- `tests/`: unit tests of the project's measurement code; `tests/cases/` their inputs.
