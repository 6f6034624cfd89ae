// Self-synchronising PRBS13 checker for the looped-back word, in the word order of tx_prbs_gen.
// Every stream bit is checked against the four bits that the polynomial says it follows, so it
// needs no lock, and one wrong bit counts once for itself and once for each of the four later
// bits whose check it enters (five in all). The 256 check results are summed by an adder tree
// with a register on its 32-check sums, so error_count takes in a word two clocks after the clock
// that samples it. The count saturates.
module tx_prbs_check (
  input  logic         clk,
  input  logic         rst_n,
  input  logic         enable,
  input  logic         clear,
  input  logic [255:0] loopback,
  output logic [15:0]  error_count
);

  // The tree is registered after level SPLIT, on GROUPS sums of 2^SPLIT checks each
  localparam int SPLIT = 5;
  localparam int GROUPS = 256 >> SPLIT;

  logic [255:0] ordered;
  logic [255:0] stream;
  logic [12:0]  history;
  logic [268:0] extended;
  logic [255:0] mismatch;
  logic [8:0]   sums [9][256];
  logic [GROUPS - 1:0][SPLIT:0] partial;
  logic [8:0]   word_errors;
  logic [16:0]  total;
  logic         counting;
  logic         primed;
  logic         summed;

  for (genvar s = 0; s < 128; s++) begin : symbols
    assign ordered[2 * s] = loopback[2 * s + 1];
    assign ordered[2 * s + 1] = loopback[2 * s];
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      stream <= 256'd0;
    end else begin
      stream <= ordered;
    end
  end

  // extended[0] is the oldest bit, 13 bits before stream[0]
  assign extended = {stream, history};

  for (genvar n = 0; n < 256; n++) begin : checks
    assign mismatch[n] = stream[n] ^ extended[n + 12] ^ extended[n + 11] ^ extended[n + 1] ^ extended[n];
  end

  // Adder tree, level l holding sums of 2^l checks in l + 1 bits
  for (genvar n = 0; n < 256; n++) begin : leaves
    assign sums[0][n] = {8'd0, mismatch[n]};
  end

  for (genvar l = 1; l < 9; l++) begin : levels
    for (genvar n = 0; n < (256 >> l); n++) begin : nodes
      if (l == SPLIT + 1) begin : registered
        assign sums[l][n] = 9'({1'b0, partial[2 * n]} + {1'b0, partial[2 * n + 1]});
      end else begin : combined
        assign sums[l][n] = 9'({1'b0, sums[l - 1][2 * n][l - 1:0]} + {1'b0, sums[l - 1][2 * n + 1][l - 1:0]});
      end
    end
  end

  assign word_errors = sums[8][0];
  assign total = {1'b0, error_count} + {8'd0, word_errors};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history <= 13'd0;
      counting <= 1'b0;
      primed <= 1'b0;
      summed <= 1'b0;
      partial <= '0;
      error_count <= 16'd0;
    end else begin
      history <= stream[255:243];

      // The first word after enable only fills the history
      counting <= enable;
      primed <= counting;

      for (int group = 0; group < GROUPS; group++) begin
        partial[group] <= sums[SPLIT][group][SPLIT:0];
      end

      // A clear also drops the partial sums taken on the same edge, so it discards the same words
      // as it would without the pipeline stage
      summed <= counting && primed && !clear;

      if (clear) begin
        error_count <= 16'd0;
      end else if (summed) begin
        error_count <= total[16] ? 16'hffff : total[15:0];
      end
    end
  end

endmodule
