# rudbias: the project's design-review table

The findings of the plan's review (R1 to R5, in "rudbias: design review of the plan") and the cases of
the second review of the plan (C1, C2), each with the bench that tests it and the figure it printed. Every
figure below is from the schematic (transistors, estimated wire loads), from the run named beside it.
Runs named `signoff run` are the whole sign-off run of this commit (build/signoff/rudbias/report.json);
runs named `signoff sim` are single benches run while designing.

| # | finding | how the design answers it | bench (row or goal) | figure, run |
|---|---|---|---|---|
R1_ROW
R2_ROW
R3_ROW
R4_ROW
R5_ROW
C1_ROW
C2_ROW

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
