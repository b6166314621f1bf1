* rudbias test bed: the IP on its package with the tester and the digital inputs (plan: architecture,
* section 5). A netlist fragment, included by every whole-circuit bench, which drives:
*   vdd_pkg, vddd_pkg          package-side supplies (VSS's bond goes to board ground 0)
*   ten_src, sel0_src..sel2_src 1.2 V digital sources (the bench gives the edges)
*   atest_src                  the tester's force node (1.5 V)
* and connects the output wires' far ends ld_<pin> to loads (loads.inc) or to its own sources.
* Output currents are read by 0 V sources at the pins, positive in normal operation:
*   i(visnk50_0) .. i(visnk100) current into each sink pin; i(visrc50) .. i(visrc20_1) out of each source pin;
*   i(vatest) current into the ATEST pin (sink replicas +, source replicas -);
*   i(vidd) and i(viddd) the IP's own VDD and VDDD pin currents (the loads are fed beside them).
Xbvdd vdd_pkg vdd_d rb_bond
Xbvss 0 vss_d rb_bond
Xbvddd vddd_pkg vddd_d rb_bond
Vidd vdd_d vdd_ip 0
Viddd vddd_d vddd_ip 0
* digital inputs: 1 kohm source impedance, 0.3 pF pad
Rten ten_src ten_p 1k
Cten ten_p 0 0.3p
Rsel0 sel0_src sel0_p 1k
Csel0 sel0_p 0 0.3p
Rsel1 sel1_src sel1_p 1k
Csel1 sel1_p 0 0.3p
Rsel2 sel2_src sel2_p 1k
Csel2 sel2_p 0 0.3p
* tester: 1.5 V force through 50 ohm and 20 pF of cable, the ATEST bond and pad
Rtst atest_src cable 50
Ccable cable 0 20p
Xbat cable atest_pad rb_bond
Vatest atest_pad atest_ip 0
* the IP
Xdut vdd_ip vss_d vddd_ip ten_p sel0_p sel1_p sel2_p atest_ip
+ pin_isnk50_0 pin_isnk50_1 pin_isnk50_2 pin_isnk50_3 pin_isnk100 pin_isrc50 pin_isrc20_0 pin_isrc20_1 rudbias
* output sense sources and wires
Visnk50_0 w_isnk50_0 pin_isnk50_0 0
Visnk50_1 w_isnk50_1 pin_isnk50_1 0
Visnk50_2 w_isnk50_2 pin_isnk50_2 0
Visnk50_3 w_isnk50_3 pin_isnk50_3 0
Visnk100 w_isnk100 pin_isnk100 0
Visrc50 pin_isrc50 w_isrc50 0
Visrc20_0 pin_isrc20_0 w_isrc20_0 0
Visrc20_1 pin_isrc20_1 w_isrc20_1 0
Xw0 w_isnk50_0 ld_isnk50_0 vss_d rb_wire
Xw1 w_isnk50_1 ld_isnk50_1 vss_d rb_wire
Xw2 w_isnk50_2 ld_isnk50_2 vss_d rb_wire
Xw3 w_isnk50_3 ld_isnk50_3 vss_d rb_wire
Xw4 w_isnk100 ld_isnk100 vss_d rb_wire
Xw5 w_isrc50 ld_isrc50 vss_d rb_wire
Xw6 w_isrc20_0 ld_isrc20_0 vss_d rb_wire
Xw7 w_isrc20_1 ld_isrc20_1 vss_d rb_wire
