// PRBS13 (x^13 + x^12 + x^2 + x + 1), 256 bits a clock. Bit n of the stream goes out before bit
// n + 1, and the stream's bit pair (2s, 2s + 1) is symbol s as (g1, g0), so word[2s + 1] = g1.
// Every word bit and every bit of the next state is a fixed XOR of the 13 state bits, from a GF(2)
// matrix that a constant function works out at elaboration, so no output waits on another. The
// generator restarts from the all-ones seed whenever it is disabled.
module tx_prbs_gen (
  input  logic         clk,
  input  logic         rst_n,
  input  logic         enable,
  output logic [255:0] word
);

  localparam logic [12:0] SEED = 13'h1fff;
  localparam int LENGTH = 13 + 256;

  // Row n of the matrix, MATRIX[13n +: 13], selects the state bits whose XOR is stream bit n,
  // counting the 13 state bits first with the oldest (state[12]) as bit 0. The matrix is one flat
  // vector because Icarus takes no packed array parameter.
  function automatic logic [13 * LENGTH - 1:0] stream_matrix();
    logic [13 * LENGTH - 1:0] rows;
    for (int k = 0; k < 13; k++) begin
      rows[13 * k +: 13] = 13'd1 << (12 - k);
    end
    for (int n = 0; n < 256; n++) begin
      rows[13 * (n + 13) +: 13] = rows[13 * (n + 12) +: 13] ^ rows[13 * (n + 11) +: 13]
                                  ^ rows[13 * (n + 1) +: 13] ^ rows[13 * n +: 13];
    end
    return rows;
  endfunction

  localparam logic [13 * LENGTH - 1:0] MATRIX = stream_matrix();

  logic [12:0] state;
  logic [12:0] next_state;

  for (genvar s = 0; s < 128; s++) begin : symbols
    assign word[2 * s + 1] = ^(state & MATRIX[13 * (2 * s + 13) +: 13]);
    assign word[2 * s] = ^(state & MATRIX[13 * (2 * s + 14) +: 13]);
  end

  // The next state is the word's last 13 bits, newest in state[0]
  for (genvar k = 0; k < 13; k++) begin : successor
    assign next_state[k] = ^(state & MATRIX[13 * (LENGTH - 1 - k) +: 13]);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= SEED;
    end else if (enable) begin
      state <= next_state;
    end else begin
      state <= SEED;
    end
  end

endmodule
