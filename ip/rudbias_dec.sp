* rudbias_dec: test-mode decoder on the 1.2 V rail VDDD, kit sg13g2 standard cells instanced by hand.
* en_k = TEST_EN AND (SEL == k), SEL2 the MSB; every en_k is low while TEST_EN is low, whatever SEL is,
* and low when VDDD is off (all cell outputs sit at VSS then). No state, so no reset is needed.
* Cells: 3 x sg13g2_inv_1 (SEL complements), 8 x sg13g2_and4_1 (one per code, TEST_EN on input A).
* Each SEL line and its complement drive four and4 inputs (about 4 x 2 fF): inv_1 is ample at 1.08 V.
* en_k drives one mux level-shifter input (an hv NMOS gate and one inv_1) only, so the x1 cells suffice.
* The deck that uses it includes the kit's sg13g2_stdcell.spice (ports: inv_1 Y A VDD VSS,
* and4_1 X A B C D VDD VSS).
.subckt rudbias_dec VDDD VSS TEST_EN SEL0 SEL1 SEL2 en0 en1 en2 en3 en4 en5 en6 en7
Xi0 s0b SEL0 VDDD VSS sg13g2_inv_1
Xi1 s1b SEL1 VDDD VSS sg13g2_inv_1
Xi2 s2b SEL2 VDDD VSS sg13g2_inv_1
*              A       B    C    D
Xa0 en0 TEST_EN s2b  s1b  s0b  VDDD VSS sg13g2_and4_1
Xa1 en1 TEST_EN s2b  s1b  SEL0 VDDD VSS sg13g2_and4_1
Xa2 en2 TEST_EN s2b  SEL1 s0b  VDDD VSS sg13g2_and4_1
Xa3 en3 TEST_EN s2b  SEL1 SEL0 VDDD VSS sg13g2_and4_1
Xa4 en4 TEST_EN SEL2 s1b  s0b  VDDD VSS sg13g2_and4_1
Xa5 en5 TEST_EN SEL2 s1b  SEL0 VDDD VSS sg13g2_and4_1
Xa6 en6 TEST_EN SEL2 SEL1 s0b  VDDD VSS sg13g2_and4_1
Xa7 en7 TEST_EN SEL2 SEL1 SEL0 VDDD VSS sg13g2_and4_1
.ends rudbias_dec
