// Self-synchronising PRBS13 checker for the looped-back word, in the word order of tx_prbs_gen.
// Every stream bit is checked against the four bits that the polynomial says it follows, so it
// needs no lock, and one wrong bit counts once for itself and once for each of the four later
// bits whose check it enters (five in all). The count saturates.
module tx_prbs_check (
  input  logic         clk,
  input  logic         rst_n,
  input  logic         enable,
  input  logic         clear,
  input  logic [255:0] loopback,
  output logic [15:0]  error_count
);

  logic [255:0] stream;
  logic [12:0]  history;
  logic [268:0] extended;
  logic [255:0] mismatch;
  logic [8:0]   word_errors;
  logic         primed;
  logic         counting;
  logic [16:0]  total;

  logic [255:0] ordered;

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

  always_comb begin
    word_errors = 9'd0;
    for (int n = 0; n < 256; n++) begin
      word_errors = word_errors + {8'd0, mismatch[n]};
    end
  end

  assign total = {1'b0, error_count} + {8'd0, word_errors};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history <= 13'd0;
      primed <= 1'b0;
      counting <= 1'b0;
      error_count <= 16'd0;
    end else begin
      history <= stream[255:243];

      // The first word after enable only fills the history
      counting <= enable;
      primed <= counting;

      if (clear) begin
        error_count <= 16'd0;
      end else if (counting && primed) begin
        error_count <= total[16] ? 16'hffff : total[15:0];
      end
    end
  end

endmodule
