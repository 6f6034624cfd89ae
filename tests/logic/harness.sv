// Testbench top. Both clocks are made here, clk125 divided from clk250, so that they share their
// rising edges in one simulator step as they do on the chip. The blocking assignments are
// deliberate: every flip-flop on either clock then samples before any of them updates.
`timescale 1ns / 1ps
module harness (
  input  logic         rst_n,
  input  logic [255:0] word,
  input  logic [4:0]   addr,
  input  logic [15:0]  wdata,
  output logic [15:0]  rdata,
  input  logic         write,
  input  logic [9:0]   request,
  output logic [14:0]  status,
  output logic         timeout,
  input  logic [255:0] loopback,
  output logic [15:0]  error_count,
  output logic [127:0] d,
  output logic [5:0]   code_m3,
  output logic [5:0]   code_m2,
  output logic [5:0]   code_m1,
  output logic [5:0]   code_0,
  output logic [5:0]   code_p1,
  output logic [4:0]   trim,
  output logic         swing,
  output logic [6:0]   tap_select,
  output logic [1:0]   trim_mode,
  output logic [4:0]   cmp_offset,
  output logic         cmp_clk,
  input  logic         cmp_out,
  output logic         clk125,
  output logic         clk250
);

  initial begin
    clk250 = 1'b0;
    clk125 = 1'b0;
  end

  always #2 clk250 = !clk250;

  always @(posedge clk250) clk125 = !clk125;

  tx_logic logic_under_test (.*);

endmodule
