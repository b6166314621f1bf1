* rudbias sink loads: the front end's PMOS bias diodes at the far ends of the sink wires, fed from
* die VDD beside the IP's own supply pin (their current does not pass through vidd). w/l = 20u/1u sits at
* VSG = 1.05 V with 50 uA at tt, as the LNA's bias mirror does; ISNK100's is twice as wide.
XMl0 ld_isnk50_0 ld_isnk50_0 vdd_d vdd_d sg13_hv_pmos w=20u l=1u
XMl1 ld_isnk50_1 ld_isnk50_1 vdd_d vdd_d sg13_hv_pmos w=20u l=1u
XMl2 ld_isnk50_2 ld_isnk50_2 vdd_d vdd_d sg13_hv_pmos w=20u l=1u
XMl3 ld_isnk50_3 ld_isnk50_3 vdd_d vdd_d sg13_hv_pmos w=20u l=1u
XMl4 ld_isnk100 ld_isnk100 vdd_d vdd_d sg13_hv_pmos w=40u l=1u
