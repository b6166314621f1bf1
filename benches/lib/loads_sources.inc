* rudbias source loads: the front end's NMOS bias diodes at the far ends of the source wires, to die VSS.
* w/l = 10u/1u sits at VGS = 0.93 V with 50 uA at tt; the 20 uA loads are scaled to the same density.
XMl5 ld_isrc50 ld_isrc50 vss_d vss_d sg13_hv_nmos w=10u l=1u
XMl6 ld_isrc20_0 ld_isrc20_0 vss_d vss_d sg13_hv_nmos w=4u l=1u
XMl7 ld_isrc20_1 ld_isrc20_1 vss_d vss_d sg13_hv_nmos w=4u l=1u
