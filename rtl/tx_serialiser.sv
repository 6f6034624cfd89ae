// Gray map and the 2:1 stage. The 125 MHz word is mapped (msb = g1, lsb = g1 xor g0) or replaced
// by the trim's held symbol, then sent as symbols 0 to 63 and 64 to 127 on two clk250 cycles. The
// slice reads window k of a half (d[32k + 31:32k]) k + 1 ns after the clk250 rising edge, so
// windows 0 and 1 (d[63:0]) leave on the falling edge 2 ns before that rising edge, which sends
// windows 2 and 3 (d[127:64]). A toggle from the clk125 side marks the first half, so the order is
// fixed from reset; clk250 must be aligned to clk125, with rising edges together.
module tx_serialiser (
  input  logic         clk125,
  input  logic         clk250,
  input  logic         rst_n,
  input  logic [255:0] source,
  input  logic         hold,
  input  logic [1:0]   symbol,
  output logic [127:0] d
);

  logic [255:0] staged;
  logic [255:0] mapped;
  logic         frame;
  logic         frame_seen;
  logic         first_half;
  logic         early_first;
  logic         late_first;
  logic [63:0]  early_windows;
  logic [63:0]  late_windows;

  for (genvar s = 0; s < 128; s++) begin : gray
    assign mapped[2 * s + 1] = source[2 * s + 1];
    assign mapped[2 * s] = source[2 * s + 1] ^ source[2 * s];
  end

  always_ff @(posedge clk125 or negedge rst_n) begin
    if (!rst_n) begin
      staged <= 256'd0;
      frame <= 1'b0;
    end else begin
      frame <= !frame;
      staged <= hold ? {128{symbol}} : mapped;
    end
  end

  // A new word is seen from its clk125 edge until the next clk250 rising edge, so first_half is
  // high from a clk125 edge to the clk250 rising edge between clk125 edges. It stays low from
  // reset to the first clk125 edge and alternates after it.
  assign first_half = frame != frame_seen;

  // Each select is taken one launch ahead, as the inverse of first_half, so that the 64 muxes of a
  // launch hang on a register a whole clk250 cycle away. The falling edge 2 ns before a rising
  // edge then sends the start of the half that the rising edge ends. Only staged and first_half
  // cross the half cycle to the falling edge, through one gate each.
  always_ff @(negedge clk250 or negedge rst_n) begin
    if (!rst_n) begin
      early_first <= 1'b1;
      early_windows <= 64'd0;
    end else begin
      early_first <= !first_half;
      early_windows <= early_first ? staged[63:0] : staged[191:128];
    end
  end

  always_ff @(posedge clk250 or negedge rst_n) begin
    if (!rst_n) begin
      late_first <= 1'b1;
      late_windows <= 64'd0;
      frame_seen <= 1'b0;
    end else begin
      late_first <= !first_half;
      late_windows <= late_first ? staged[127:64] : staged[255:192];
      frame_seen <= frame;
    end
  end

  assign d = {late_windows, early_windows};

endmodule
