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
    output wire t3      // mode 11: y3 to the test pin
);

  logic [3:0] shift_q;  // serial shift register
  (* keep *)  // reserved bits [3:2] have no load yet but stay as flops (room for the trim)
  logic [3:0] mode_q;   // mode register: [1:0] mode, [3:2] reserved
  wire        arst_n = rst_n & por_n;

  always_ff @(posedge sclk or negedge arst_n) begin
    if (!arst_n) shift_q <= 4'b0000;
    else         shift_q <= {shift_q[2:0], sdi};
  end

  always_ff @(posedge sle or negedge arst_n) begin
    if (!arst_n) mode_q <= 4'b0000;
    else         mode_q <= shift_q;
  end

  assign sdo = shift_q[3];
  assign t1  = (mode_q[1:0] == 2'b01);
  assign t2  = (mode_q[1:0] == 2'b10);
  assign t3  = (mode_q[1:0] == 2'b11);

endmodule

`default_nettype wire
