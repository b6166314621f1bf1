// rudbias_dec: the test-mode decoder on the 1.2 V rail VDDD.
//
// en[k] = TEST_EN AND (SEL == k), SEL[2] the MSB. SEL codes: 0..3 ISNK50_0..3, 4 ISNK100, 5 ISRC50,
// 6 ISRC20_0, 7 ISRC20_1. Each en[k] drives one hv level shifter of the test mux, which steers replica k
// to ATEST while en[k] is high and to its dump rail while it is low.
//
// Every enable is low while TEST_EN is low, whatever SEL is (X and Z included): TEST_EN enters each
// enable through an AND, and a 0 on one input of an AND gives 0 whatever the others are, in Verilog as
// in the gates. No clock and no state: the tester's inputs reach the mux through gates only, so nothing
// needs a reset. The transistor netlist of this decoder (ip/rudbias_dec.sp) is typed from this RTL's
// synthesised netlist by flow/dec_netlist.py.
module rudbias_dec (
    input  logic       TEST_EN,
    input  logic [2:0] SEL,
    output logic [7:0] en
);

  for (genvar k = 0; k < 8; k++) begin : g_en
    assign en[k] = TEST_EN & (SEL == 3'(k));
  end

endmodule
