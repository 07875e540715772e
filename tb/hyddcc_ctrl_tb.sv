`timescale 1ns / 1ps

module hyddcc_ctrl_tb;
  logic sclk = 0, sdi = 0, sle = 0, rst_n = 1, por_n = 1;  // resets fall at 1 ns: an edge
  wire  sdo, t1, t2, t3;
  integer failures = 0;
  integer unknown_outputs = 0;
  logic armed = 0;
  logic [3:0] rb, rb_load;   // SDO read-back words
  logic [2:0] prev_lines;    // test lines before a shift

  hyddcc_ctrl dut (.sclk, .sdi, .sle, .rst_n, .por_n, .sdo, .t1, .t2, .t3);

  // expected one-hot lines for a mode code
  function automatic [2:0] lines(input [1:0] m);
    case (m)
      2'b00: lines = 3'b000;
      2'b01: lines = 3'b001;  // {t3, t2, t1}
      2'b10: lines = 3'b010;
      default: lines = 3'b100;
    endcase
  endfunction

  // unknown or floating outputs, on every change once the first reset has acted
  always @(t1, t2, t3, sdo)
    if (armed && (^{t1, t2, t3, sdo}) === 1'bx) begin
      unknown_outputs++;
      $display("UNKNOWN t3 t2 t1 sdo = %b%b%b%b at %0t", t3, t2, t1, sdo, $time);
    end

  initial begin
    @(negedge rst_n or negedge por_n);
    #1 armed = 1;
    if ((^{t1, t2, t3, sdo}) === 1'bx) begin
      unknown_outputs++;
      $display("UNKNOWN after the first reset: t3 t2 t1 sdo = %b%b%b%b", t3, t2, t1, sdo);
    end
  end

  task automatic check(input [2:0] exp, input string what);
    if ({t3, t2, t1} !== exp) begin
      failures++;
      $display("FAIL %s: t3 t2 t1 = %b%b%b, expected %b at %0t", what, t3, t2, t1, exp, $time);
    end
  endtask

  // shift one 4-bit word, MSB first, 100 ns period (10 MHz); returns what SDO showed
  task automatic shift_word(input [3:0] w, output [3:0] readback);
    for (int i = 3; i >= 0; i--) begin
      sdi = w[i];
      #40 readback[i] = sdo;  // SDO before the edge: MSB of the previous content
      #10 sclk = 1;
      #50 sclk = 0;
    end
  endtask

  task automatic load(input [3:0] w);
    shift_word(w, rb_load);
    #20 sle = 1;
    #50 sle = 0;
    #30;
  endtask

  initial begin
    #1 begin rst_n = 0; por_n = 0; end
    #99 check(3'b000, "power-on reset");
    por_n = 1;
    #100 check(3'b000, "rst_n still low");
    rst_n = 1;
    #100 check(3'b000, "after reset");

    // every code, reserved bits in both states
    for (int c = 0; c < 16; c++) begin
      load(c[3:0]);
      check(lines(c[1:0]), $sformatf("code %b", c[3:0]));
    end

    // shifting never changes the mode; SDO returns the word shifted in before
    load(4'b0110);
    prev_lines = {t3, t2, t1};
    shift_word(4'b1001, rb);
    check(prev_lines, "shift without SLE");
    shift_word(4'b0011, rb);
    if (rb !== 4'b1001) begin
      failures++;
      $display("FAIL read-back: %b, expected 1001", rb);
    end
    check(prev_lines, "second shift without SLE");
    #20 sle = 1; #50 sle = 0; #30;
    check(lines(2'b11), "SLE after shifts");

    // rst_n clears both registers
    rst_n = 0; #20;
    check(3'b000, "rst_n low");
    rst_n = 1; #20;
    #20 sle = 1; #50 sle = 0; #30;
    check(3'b000, "SLE after rst_n: shift register was cleared");

    // por_n clears both registers with rst_n high
    load(4'b0001);
    check(lines(2'b01), "mode 1 before por_n");
    shift_word(4'b0010, rb);
    por_n = 0; #20;
    check(3'b000, "por_n low");
    por_n = 1; #20;
    #20 sle = 1; #50 sle = 0; #30;
    check(3'b000, "SLE after por_n: shift register was cleared");
    shift_word(4'b0000, rb);
    if (rb !== 4'b0000) begin
      failures++;
      $display("FAIL read-back after por_n: %b, expected 0000", rb);
    end

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    // Failed checks end the run normally, because the two counts are the figures that sign-off
    // judges; a $fatal would void the run and leave the rows unmeasured instead of failed.
    $finish;
  end
endmodule
