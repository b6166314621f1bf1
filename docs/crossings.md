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

## What was run on the committed design (extracted core and array, start-up on rhigh loads)

Run: `make crossings CORES=3` on the circuits and benches of commit 635b566, started while the whole sign-off ran; its
first command (linereg, psrr, stability, atest) was stopped for time after linereg had finished at every
crossing and psrr had not; the start-up command did not start. Figures of linereg read from each run's
meas.txt by benches/post/figures.py.

| corner | line regulation, worst output (%/V, limit 1) |
|---|---|
| ss_m40_3v0 | 0.0207 |
| ss_m40_3v6 | 0.0207 |
| ff_105_3v0 | 0.0183 |
| ff_m40_3v6_bcs | 0.0340 |
| ff_m40_3v6_wcs | 0.0719 |
| tt_m40_3v6 | 0.0315 |
| tt_105_3v0 | 0.0114 |
| ss_m40_3v0_bcs | 0.0159 |
| ff_105_3v6_wcs | 0.0267 |
| sf_m40_3v0 | 0.0325 |
| fs_105_3v6 | 0.0116 |

The linereg bench sweeps the supply from 3.0 to 3.6 V itself, so the two ss -40 C corners read alike.
Every linereg run completed, at each crossing, with the committed start-up block (the cold crossings'
transients had stopped with the first cut's block, design review D3).

Not run on the committed design: psrr, stability, atest and start-up (1 us) at the crossings. They stay
listed in signoff/pending (crossings).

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
