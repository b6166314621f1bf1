# Test inputs written for the project

Measurement files in the form that the benches write (meas.txt: one "key value" pair a line), made by
hand for the tests of benches/post/figures.py:
- linereg_known.meas: ISNK50_0 rises 0.6 uA of 50 uA over 0.6 V (+2.0 %/V), ISRC20_0 falls 0.06 uA of
  20 uA over 0.6 V (-0.5 %/V), every other output flat.
- linereg_missing.meas: the same without hi.isnk100.
- linereg_garbled.meas: the same with a unit after one value.
- linereg_nan.meas: the same with one value not a number.
- empty.meas: nothing at all.
- twopass_deck.sp: a deck split by benches/twopass.py's pass-2 marker; twopass_nomarker.sp the same
  without it.
- twopass_state.ic: three node voltages in the form that ngspice's wrnodev writes;
  twopass_state_garbled.ic has one line with a unit and no equals sign.
- ngspice_failed.log, ngspice_clean.log: ngspice output of a failed and of a clean run (typed from the
  form of the messages that ngspice 45 prints).
- startup_known.meas: a start-up run with tcross 1 us: ISRC50 0.8 % short at 20 us and 20 % over its
  final value at its peak (60 of 50 uA), ISNK100 10 % over at its peak, every other output exact; settle
  falls at 12 us (11 us after tcross) and ends low; detector copies against loads 4:1 (sense), 5:1 (msp),
  4:1 (msn); the loads' gm 235 uS on each 50 uA sink, 470 uS on ISNK100, 400 uS on ISRC50, 170 uS on
  each 20 uA source. startup_garbled.meas: the same with a unit after copy.n's value.
