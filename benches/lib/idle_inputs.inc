* rudbias test bed inputs with test mode off: VDDD at its corner's value, TEST_EN and SEL low through
* their 1 kohm source impedance, and the tester forcing 1.5 V on ATEST, as in production.
Vddd vddd_pkg 0 {vddd}
Vten ten_src 0 0
Vs0 sel0_src 0 0
Vs1 sel1_src 0 0
Vs2 sel2_src 0 0
Vtst atest_src 0 1.5
