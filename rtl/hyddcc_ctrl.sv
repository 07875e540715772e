`timescale 1ns / 1ps
`default_nettype none

module hyddcc_ctrl (
    input  wire sclk,   // serial clock, data taken on the rising edge
    input  wire sdi,    // serial data in, MSB first
    input  wire sle,    // load enable: rising edge copies shift register to mode register
    input  wire rst_n,  // pad reset, asynchronous, active low (on-chip pull-down at the top)
    input  wire por_n,  // power-on reset from hyddcc_por, asynchronous, active low
    output wire sdo,    // shift register MSB, for read-back
    output wire t1,     // mode 01: ROFB loop opened, y3 at VCMREF
    output wire t2,     // mode 10: inputs shorted to VMID
    output wire t3,     // mode 11: y3 to the test pin
    output wire t4,     // code 1100: loop screen, S6 joins TP to ns
    output wire t5      // code 1101: power-down
);

  logic [3:0] shift_q;  // serial shift register
  logic [3:0] mode_q;   // mode register: [1:0] mode, [3:2] reserved but for 1100 and 1101
  wire        arst_n = rst_n & por_n;

  always_ff @(posedge sclk or negedge arst_n) begin
    if (!arst_n) shift_q <= 4'b0000;
    else         shift_q <= {shift_q[2:0], sdi};
  end

  always_ff @(posedge sle or negedge arst_n) begin
    if (!arst_n) mode_q <= 4'b0000;
    else         mode_q <= shift_q;
  end

  // 1100 and 1101 are the only new codes: every other word keeps its mode
  wire screen    = (mode_q == 4'b1100);
  wire powerdown = (mode_q == 4'b1101);

  assign sdo = shift_q[3];
  assign t1  = (mode_q[1:0] == 2'b01) & ~powerdown;
  assign t2  = (mode_q[1:0] == 2'b10);
  assign t3  = (mode_q[1:0] == 2'b11);
  assign t4  = screen;
  assign t5  = powerdown;

endmodule

`default_nettype wire
