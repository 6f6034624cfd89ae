// PRBS13 (x^13 + x^12 + x^2 + x + 1), 256 bits a clock. Bit n of the stream goes out before bit
// n + 1, and the stream's bit pair (2s, 2s + 1) is symbol s as (g1, g0), so word[2s + 1] = g1.
// The generator restarts from the all-ones seed whenever it is disabled.
module tx_prbs_gen (
  input  logic         clk,
  input  logic         rst_n,
  input  logic         enable,
  output logic [255:0] word
);

  localparam logic [12:0] SEED = 13'h1fff;

  logic [12:0]  state;
  logic [268:0] extended;

  // extended[0] is the oldest state bit, and each later bit follows the polynomial. A function
  // keeps the simulator from rippling events down the 256-bit chain.
  function automatic logic [268:0] extend(input logic [12:0] seed);
    logic [268:0] bits;
    for (int k = 0; k < 13; k++) begin
      bits[k] = seed[12 - k];
    end
    for (int n = 0; n < 256; n++) begin
      bits[n + 13] = bits[n + 12] ^ bits[n + 11] ^ bits[n + 1] ^ bits[n];
    end
    return bits;
  endfunction

  assign extended = extend(state);

  for (genvar s = 0; s < 128; s++) begin : symbols
    assign word[2 * s + 1] = extended[2 * s + 13];
    assign word[2 * s] = extended[2 * s + 14];
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= SEED;
    end else if (enable) begin
      for (int k = 0; k < 13; k++) begin
        state[k] <= extended[268 - k];
      end
    end else begin
      state <= SEED;
    end
  end

endmodule
