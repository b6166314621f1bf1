* the hand-instanced decoder (typed for the tests)
* with a continuation line and a $ comment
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
Xa7 en7 TEST_EN SEL2 SEL1
+ SEL0 VDDD VSS sg13g2_and4_1 $ code 7
.ends rudbias_dec
