* a flat array as the extraction writes it: M3 of master_n (2 lines), master_p (one line, m=10), feeder
.subckt rudbias_mirrors VDD VSS nb pb nbf pbf msn msp ISNK50_0
X0 xmn nb VSS VSS sg13_hv_nmos ad=2.55p pd=15.68u as=2.55p ps=15.68u w=7.5u l=19u pre_layout=0
X1 VSS xmn xmn_g2 VSS sg13_hv_nmos ad=0.408p pd=3.08u as=0.408p ps=3.08u w=1.2u l=19u pre_layout=0
X2 nb xmn_g2 xmn VSS sg13_hv_nmos ad=0.285p pd=1.88u as=0.51p ps=3.68u w=1.5u l=0.5u pre_layout=0
X3 VSS xmn xmn_g2 VSS sg13_hv_nmos ad=0.408p pd=3.08u as=0.408p ps=3.08u
+ w=1.2u l=19u pre_layout=0
X4 VDD xmp xmp_g2 VDD sg13_hv_pmos w=0.8u l=12u m=10
X5 xmp pb VDD VDD sg13_hv_pmos w=2.5u l=12u m=10
X6 VSS xfd xfd_g2 VSS sg13_hv_nmos w=1.2u l=19u
X7 xfd_g2 xfd VSS VSS sg13_hv_nmos w=1.2u l=19u
X9 xfd nb VSS VSS sg13_hv_nmos w=7.5u l=19u m=2
X8 ISNK50_0 xs0 VSS VSS sg13_hv_nmos w=1.2u l=19u
Cw1 VSS xmn 4.15739e-14
Cw2 xfd xmn 2.27e-14
.ends rudbias_mirrors
