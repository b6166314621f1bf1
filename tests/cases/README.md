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
  each 20 uA source; each output's last exit from its 1 % band at 5 us, ISRC50's at 15 us (14 us after
  tcross). startup_garbled.meas: the same with a unit after copy.n's value; startup_t1pct_garbled.meas:
  the same with ISNK100's exit time left as the unexpanded text that ngspice writes when its measure
  failed.

For the decoder's logic bench (benches/logic.py, tests/test_logic.py), typed for the tests:
- dec_known.sp: the hand-instanced decoder of the first cut (3 sg13g2_inv_1, 8 sg13g2_and4_1), with a
  continuation line and a `$` comment; dec_swapped.sp the same with en1 and en2 on each other's and4;
  dec_noenable.sp the same with code 0's and4 taking s0b in place of TEST_EN; dec_transistor.sp with
  one inverter as a transistor line; dec_badsupply.sp with one and4's supplies swapped.
- logic_out_known.txt: the figures that the Icarus bench prints (one miss, failures 2, unknown_outputs 1,
  608 vectors, done); logic_out_missing.txt without unknown_outputs; logic_out_nodone.txt without the
  last line; logic_out_garbled.txt with failures 2.5.

For the flow's readers (flow/report.py, flow/dec_netlist.py, tests/test_flow.py), typed in the form that
the stock OpenROAD flow writes:
- flow_finish_known.rpt: an excerpt of 6_finish.rpt: worst slack max 6.20, one max path of slack 6.13
  (slow corner), one min path of slack 0.24 (fast corner); flow_finish_nohold.rpt the same without the
  min section; flow_finish_garbled.rpt with the max path's slack -6.13 marked MET.
- flow_route_known.log: detailed routing's counts 12, 5 and 3, then two antenna checks (2 nets and 4
  pins, then 1 net and 2 pins); flow_route_noant.log the same without the antenna checks.
- flow_route_drc_known.rpt: a routing DRC report of three violations; flow_route_drc_empty.rpt empty.
- dec_yosys_known.v: a synthesised decoder netlist in Yosys's form (nand2b_2, nor3_2, nand2_2 and seven
  nor3_1; not a working decoder, a known answer for the typing); dec_yosys_const.v with an enable
  assigned a constant; dec_yosys_badcell.v with a cell that the kit lacks; dec_yosys_open.v with one
  input pin left out.

For the model's parameter reader (model/params.py, tests/test_model.py), typed for the tests:
- model_params_garbled.json: a parameter file of the model cut off in its first table (not JSON).
- model_col_known.txt: two rows of an array-deck .ac column in ngspice's wrdata form (frequency, real,
  imaginary for each of the twelve drivers: nb pb nbf pbf, then the eight pins): at 1 Hz the last pin
  reads -1e-9 + 2e-9j A, at 10 Hz nb reads 3e-6 - 4e-6j A, every other entry 0. Written by hand with a
  short Python line. model_col_garbled.txt: the same with a unit after one value;
  model_col_missing.txt: the same with the last pin's three columns left out.

Curve files in the form that ngspice's wrdata writes with wr_singlescale and wr_vecnames (a header of
vector names, then one time column and one column a vector), with the meas.txt of the same made-up run,
written for the tests of docs/plots/curves.py:
- curves_startup_known.txt and .meas: a start-up run sampled at 0 to 45 us, VDD 3.3 V from 1 us (tcross
  1 us), settle high from 1 to 10 us; every output at its nominal current from 5 us, except ISRC50 at
  52 uA (4 % over) at 11 us and 50.3 uA at 12 us, and ISNK100 at 101.5 uA (1.5 % over) at 20 us; the loads'
  gm as in startup_known.meas. Each output is within 1 % from 4 us after tcross, ISRC50 from 11 us and
  ISNK100 from 29 us. curves_startup_garbled.txt: the same with a unit after one value;
  curves_startup_swapped.txt: the same with the header's ISNK100 and ISRC50 columns swapped.
- curves_compliance_known.txt and .meas: the forced output voltage at 2.0 V from 1 to 10 us, 1.5 V from
  10.2 to 20 us and 3.0 V from 20.2 to 30 us; ISNK50_0 draws 49.9, 50.0 and 50.1 uA on them, ISNK100
  100.0, 100.0 and 100.2 uA, every other sink 50 uA throughout.

For the production tester's check (crossings/tester_check.py, tests/test_tester_check.py), typed for the
tests:
- tester_limits_known.toml: limits of round made-up numbers: codes 0..3 4.0 to 6.0 uA, code 4 8.0 to
  12.0 uA, code 5 -6.0 to -4.0 uA, codes 6 and 7 -2.4 to -1.6 uA, the four ratio rows, guard band 2 %;
  tester_limits_nocode7.toml the same without code 7.
- tester_datasheet_known.md: a production-test section whose two tables carry those limits (the limits
  table also tester_run's readings at tt and each code's least and most, at lo and hi), and a table
  of the spread per pair that carries the readings of tester_run's tt, lo and hi (code 0 5.000, 4.500
  and 5.5000 uA; 0.0, -10.0 and +10.00 % against tt); the other three carry the same spread table;
  tester_datasheet_differs.md with code 4's high limit 12.5 uA; tester_datasheet_ratio_differs.md with
  code 5 / code 4's low limit -0.52; tester_datasheet_garbled.md with the code cell "0 to 3".
- tester_run/spec/atest/CORNER/meas.txt, the atest bench's readings in A (only the ratio and atest lines):
  tt, every output at the made-up nominal (sinks 5 uA, ISNK100 10 uA, ISRC50 -5 uA, ISRC20 -2 uA); lo,
  every output 10 % under the made-up nominal (sinks 4.5 uA, ISNK100 9 uA, ISRC50 -4.5 uA, ISRC20 -1.8
  uA); hi, 10 % over; out, as hi with code 5 at -6.01 uA (just past -6.0); missing, as hi without atest.7;
  garbled, as hi with a unit after atest.4's value.

For the loop breaks in the array (benches/inplace.py, tests/test_inplace.py), typed for the tests:
- inplace_extracted.spice: a flat rudbias_mirrors in the extraction's form: master_n's M3 as two
  lines (one continued), master_p's as one line with m=10, the feeder's (not opened) as two lines, one
  with drain and source swapped, beside its M1 on xfd; M1, M2 and wiring caps on xmn; a sink's M3 on xs0.
- inplace_schematic.spice: rudbias_mirrors as cell instances, master_p's continued over two lines.
- seeds_known/m0 to m8/state.ic: nine wrnodev states for benches/seeds.py, one a mode (seed_mode): nb at
  1.1 V in even modes and 1.1002 V in odd ones, en0 at 1.2 V in mode 0 only, ten_p at 1.2 V in modes 0
  to 7.
- ngspice_optran.log: the ngspice output of an .op that fell back to the transient op;
  ngspice_gmin.log: one that converged by dynamic gmin stepping (typed from the form of ngspice 45's
  messages).
