* rudbias test bed inputs with test mode off: VDDD, TEST_EN and SEL low through their 1 kohm source
* impedance, and the tester's 1.5 V force on ATEST, as in production.
* Power-up order of a test program (design review D4): VDD first, then VDDD, then the ATEST force. The
* including bench sets tvdd, the time at which its VDD ramp ends. VDDD ramps from 0 V to {vddd} over the
* 1 us after tvdd; the tester holds ATEST at 0 V until then and forces 1.5 V over the next 1 us. The DC
* values are the operating point of the small-signal passes (benches/twopass.py); the transient starts
* from the PWL values at t = 0, all 0 V.
Vddd vddd_pkg 0 DC {vddd} PWL(0 0 {tvdd} 0 {tvdd+1u} {vddd})
Vten ten_src 0 0
Vs0 sel0_src 0 0
Vs1 sel1_src 0 0
Vs2 sel2_src 0 0
Vtst atest_src 0 DC 1.5 PWL(0 0 {tvdd+1u} 0 {tvdd+2u} 1.5)
