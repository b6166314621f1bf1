// Self-checking bench of the test-mode decoder, for Icarus (iverilog -g2012).
//
// The device under test is any module named rudbias_dec with ports TEST_EN, SEL[2:0], en[7:0]: the RTL
// (rtl/rudbias_dec.sv), or the transistor netlist's cells typed into Verilog instances of the kit's cell
// models (benches/logic.py writes that module from the rudbias_dec subcircuit that the whole circuit
// simulates). The bench compares the device with its own behavioural model, written from the
// specification's words, not from the RTL's gates:
//   - TEST_EN low: every enable low, whatever SEL is, X and Z included;
//   - TEST_EN high and SEL known: exactly the enable numbered SEL is high, SEL[2] the MSB.
//
// Reset test first: TEST_EN is held low from time 0 while SEL is unknown (X, then Z, then every mix of
// 0, 1, X and Z); every enable that is ever not 0 is counted once, at most 8.
// Then the function: every known input vector (16) from every other one (16 x 15 transitions), and every
// SEL of 0, 1, X and Z on each bit (64) with TEST_EN low, each judged after the inputs settle.
//
// Printed, one figure a line: unknown_outputs = N, failures = N, vectors = N; each miss is also printed
// on a line of its own (MISS ...), and the last line is "done".
`timescale 1ns / 1ps

module tb_rudbias_dec;

  logic       test_en = 1'b0;  // low from time 0: the tester keeps test mode off at power-up
  logic [2:0] sel;             // unknown (X) from time 0
  wire  [7:0] en;

  rudbias_dec dut (
      .TEST_EN(test_en),
      .SEL    (sel),
      .en     (en)
  );

  // The behavioural model. Returns the expected enables, or all X where the specification leaves them
  // open (TEST_EN high with SEL unknown), which the bench does not judge.
  function automatic logic [7:0] model(input logic te, input logic [2:0] s);
    logic [7:0] m;
    if (te === 1'b0) return 8'b0000_0000;
    if (te !== 1'b1 || $isunknown(s)) return 8'bxxxx_xxxx;
    m = 8'b0000_0000;
    case (s)
      3'd0: m[0] = 1'b1;
      3'd1: m[1] = 1'b1;
      3'd2: m[2] = 1'b1;
      3'd3: m[3] = 1'b1;
      3'd4: m[4] = 1'b1;
      3'd5: m[5] = 1'b1;
      3'd6: m[6] = 1'b1;
      3'd7: m[7] = 1'b1;
      default: m = 8'bxxxx_xxxx;
    endcase
    return m;
  endfunction

  integer failures = 0;
  integer vectors = 0;
  logic [7:0] not_zero_seen = 8'b0;  // enables that were ever not 0 during the reset test

  // Applies one input vector, waits for it to settle and judges the enables against the model.
  task automatic apply(input logic te, input logic [2:0] s);
    logic [7:0] want;
    test_en = te;
    sel     = s;
    #10;
    want = model(te, s);
    vectors = vectors + 1;
    if ($isunknown(want)) begin
      $display("MISS no judged expectation for TEST_EN=%b SEL=%b", te, s);
      failures = failures + 1;
    end else if (en !== want) begin
      $display("MISS TEST_EN=%b SEL=%b: en=%b, model %b", te, s, en, want);
      failures = failures + 1;
    end
  endtask

  // The four values of one bit, for the sweeps over X and Z.
  function automatic logic four(input integer i);
    case (i)
      0: return 1'b0;
      1: return 1'b1;
      2: return 1'bx;
      default: return 1'bz;
    endcase
  endfunction

  integer a, b, i2, i1, i0;
  logic [2:0] s;

  initial begin
    // ---- reset test: TEST_EN low from time 0, SEL unknown ----
    #1;
    for (integer k = 0; k < 8; k++) if (en[k] !== 1'b0) not_zero_seen[k] = 1'b1;
    sel = 3'bzzz;
    #10;
    for (integer k = 0; k < 8; k++) if (en[k] !== 1'b0) not_zero_seen[k] = 1'b1;
    for (i2 = 0; i2 < 4; i2++)
      for (i1 = 0; i1 < 4; i1++)
        for (i0 = 0; i0 < 4; i0++) begin
          sel = {four(i2), four(i1), four(i0)};
          #10;
          for (integer k = 0; k < 8; k++) if (en[k] !== 1'b0) not_zero_seen[k] = 1'b1;
        end
    for (integer k = 0; k < 8; k++)
      if (not_zero_seen[k]) $display("MISS reset: en[%0d] was not 0 with TEST_EN low", k);

    // ---- function: every known vector from every other one ----
    for (a = 0; a < 16; a++)
      for (b = 0; b < 16; b++)
        if (a != b) begin
          apply(a[3], a[2:0]);
          apply(b[3], b[2:0]);
        end

    // ---- TEST_EN low, SEL of 0, 1, X and Z on each bit ----
    for (i2 = 0; i2 < 4; i2++)
      for (i1 = 0; i1 < 4; i1++)
        for (i0 = 0; i0 < 4; i0++) begin
          s = {four(i2), four(i1), four(i0)};
          apply(1'b0, s);
          apply(1'b1, 3'd7);  // out of test mode from a live one, so that each entry is a change
        end

    $display("unknown_outputs = %0d", $countones(not_zero_seen));
    $display("failures = %0d", failures);
    $display("vectors = %0d", vectors);
    $display("done");
    $finish;
  end

endmodule
