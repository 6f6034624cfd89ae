// Gray map and the 2:1 stage. The 125 MHz word is mapped (msb = g1, lsb = g1 xor g0) or replaced
// by the trim's held symbol, then sent as symbols 0 to 63 and 64 to 127 on two clk250 cycles. A
// toggle from the clk125 side marks the first half, so the order is fixed from reset; clk250 must
// be aligned to clk125, with rising edges together.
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

  // A new word is seen one clk250 edge after it is staged, and its second half goes out on the
  // edge shared with the next clk125 edge, which still reads the old staged word
  always_ff @(posedge clk250 or negedge rst_n) begin
    if (!rst_n) begin
      d <= 128'd0;
      frame_seen <= 1'b0;
    end else if (frame != frame_seen) begin
      d <= staged[127:0];
      frame_seen <= frame;
    end else begin
      d <= staged[255:128];
    end
  end

endmodule
