// Logic of the transmitter slice. It holds the tap codes of the short and long presets, drives the
// slice's static codes with c(0) = 50 less the other codes, and feeds d[127:0] from the switch's
// word or the PRBS13 generator through the Gray map and the 2:1 stage. The far-end partner moves
// the active preset's codes through the handshake, and a trim run takes over the codes, the data
// and the ladder until it ends.
module tx_logic (
  input  logic         clk125,
  input  logic         clk250,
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
  input  logic         cmp_out
);

  // Register map
  localparam logic [4:0] CONTROL = 5'h00;
  localparam logic [4:0] COMMAND = 5'h01;
  localparam logic [4:0] SHORT_M3 = 5'h02;
  localparam logic [4:0] LONG_M3 = 5'h06;
  localparam logic [4:0] TRIM = 5'h0a;
  localparam logic [4:0] SETTLE = 5'h0b;
  localparam logic [4:0] TAP_WAIT = 5'h0c;
  localparam logic [4:0] VOTES = 5'h0d;
  localparam logic [4:0] TRIM_LIMIT = 5'h0e;
  localparam logic [4:0] HANDSHAKE_LIMIT = 5'h0f;
  localparam logic [4:0] TRIM_STATUS = 5'h10;
  localparam logic [4:0] TRIM_FLIPS = 5'h11;
  localparam logic [4:0] TRIM_LADDER = 5'h12;
  localparam logic [4:0] OFFSET = 5'h13;
  localparam logic [4:0] ERRORS = 5'h14;
  localparam logic [4:0] MAIN_CODE = 5'h15;
  localparam logic [4:0] TRIM_LADDER_B = 5'h16;
  localparam logic [4:0] TRIM_SHIFTS = 5'h17;

  // Side taps in register order: c(-3), c(-2), c(-1), c(1)
  localparam logic [23:0] MAXIMUM = {6'd5, 6'd17, 6'd6, 6'd3};
  localparam logic [5:0] FULL_CODE = 6'd50;
  localparam logic [4:0] TRIM_TOP = 5'd16;

  logic        prbs_enable;
  logic        preset_long;
  logic        check_enable;
  logic [3:0][5:0] short_codes;
  logic [3:0][5:0] long_codes;
  logic [4:0]  trim_code;
  logic [15:0] settle_cycles;
  logic [7:0]  tap_cycles;
  logic [3:0]  votes;
  logic [15:0] trim_limit;
  logic [15:0] handshake_limit;
  logic        trim_start;
  logic        check_clear;
  logic        trim_was_active;

  logic [3:0][5:0] active_codes;
  logic [5:0]  main_code;
  logic [4:0]  increment;
  logic [4:0]  decrement;
  logic [4:0]  stalled;
  logic [3:0]  side_increment;
  logic [3:0]  side_decrement;

  logic         trim_active;
  logic         trim_done;
  logic         trim_timeout;
  logic         out_of_range;
  logic         out_of_time;
  logic [4:0]   trim_under_test;
  logic [1:0]   held_symbol;
  logic [6:0]   rho_tap;
  logic [6:0]   lambda_tap;
  logic [6:0]   rho_tap_b;
  logic [6:0]   lambda_tap_b;
  logic [3:0]   shift_a;
  logic [3:0]   shift_b;
  logic [4:0]   flip_a;
  logic [4:0]   flip_b;
  logic [255:0] prbs_word;
  logic [9:0]   request_meta;
  logic [9:0]   request_sync;
  logic [255:0] source;

  function automatic logic [5:0] saturate(input logic [15:0] value, input logic [5:0] maximum);
    return (value > {10'd0, maximum}) ? maximum : value[5:0];
  endfunction

  // Active preset and the main tap
  assign active_codes = preset_long ? long_codes : short_codes;

  // Handshake order is c(-3), c(-2), c(-1), c(0), c(1); c(0) never steps
  assign side_increment = {increment[4], increment[2:0]};
  assign side_decrement = {decrement[4], decrement[2:0]};

  // The side codes sum to 31 at most, so c(0) stays within 19 to 50
  assign main_code = FULL_CODE - active_codes[0] - active_codes[1] - active_codes[2] - active_codes[3];

  // Register file
  always_ff @(posedge clk125 or negedge rst_n) begin
    if (!rst_n) begin
      prbs_enable <= 1'b0;
      preset_long <= 1'b0;
      check_enable <= 1'b0;
      short_codes <= {6'd0, 6'd2, 6'd0, 6'd0};
      long_codes <= {6'd4, 6'd10, 6'd1, 6'd0};
      trim_code <= 5'd8;
      settle_cycles <= 16'd5250;
      tap_cycles <= 8'd4;
      votes <= 4'd5;
      trim_limit <= 16'd256;
      handshake_limit <= 16'd4096;
      trim_start <= 1'b0;
      check_clear <= 1'b0;
      trim_was_active <= 1'b0;
    end else begin
      trim_start <= 1'b0;
      check_clear <= 1'b0;
      trim_was_active <= trim_active;

      // Partner requests move the active preset
      for (int tap = 0; tap < 4; tap++) begin
        if (side_increment[tap] || side_decrement[tap]) begin
          if (preset_long) begin
            long_codes[tap] <= side_increment[tap] ? active_codes[tap] + 6'd1 : active_codes[tap] - 6'd1;
          end else begin
            short_codes[tap] <= side_increment[tap] ? active_codes[tap] + 6'd1 : active_codes[tap] - 6'd1;
          end
        end
      end

      // A run that ends without time-out keeps its code
      if (trim_was_active && !trim_active && trim_done && !trim_timeout) begin
        trim_code <= trim_under_test;
      end

      // Bus writes come last, so they win over a request in the same cycle
      if (write) begin
        case (addr)
          CONTROL: begin
            prbs_enable <= wdata[0];
            preset_long <= wdata[1];
            check_enable <= wdata[2];
          end
          COMMAND: begin
            trim_start <= wdata[0];
            check_clear <= wdata[1];
          end
          TRIM: trim_code <= 5'(saturate(wdata, 6'(TRIM_TOP)));
          SETTLE: settle_cycles <= wdata;
          TAP_WAIT: tap_cycles <= (wdata > 16'd255) ? 8'd255 : wdata[7:0];
          VOTES: votes <= (wdata > 16'd15) ? 4'd15 : wdata[3:0];
          TRIM_LIMIT: trim_limit <= wdata;
          HANDSHAKE_LIMIT: handshake_limit <= wdata;
          default: begin
            for (int tap = 0; tap < 4; tap++) begin
              if (addr == SHORT_M3 + 5'(tap)) begin
                short_codes[tap] <= saturate(wdata, MAXIMUM[6 * tap +: 6]);
              end
              if (addr == LONG_M3 + 5'(tap)) begin
                long_codes[tap] <= saturate(wdata, MAXIMUM[6 * tap +: 6]);
              end
            end
          end
        endcase
      end
    end
  end

  // Read back
  always_comb begin
    rdata = 16'd0;
    case (addr)
      CONTROL: rdata = {13'd0, check_enable, preset_long, prbs_enable};
      TRIM: rdata = {11'd0, trim_code};
      SETTLE: rdata = settle_cycles;
      TAP_WAIT: rdata = {8'd0, tap_cycles};
      VOTES: rdata = {12'd0, votes};
      TRIM_LIMIT: rdata = trim_limit;
      HANDSHAKE_LIMIT: rdata = handshake_limit;
      TRIM_STATUS: rdata = {11'd0, out_of_time, out_of_range, trim_timeout, trim_done, trim_active};
      TRIM_FLIPS: rdata = {3'd0, flip_b, 3'd0, flip_a};
      TRIM_LADDER: rdata = {1'b0, lambda_tap, 1'b0, rho_tap};
      OFFSET: rdata = {11'd0, cmp_offset};
      ERRORS: rdata = error_count;
      MAIN_CODE: rdata = {10'd0, main_code};
      TRIM_LADDER_B: rdata = {1'b0, lambda_tap_b, 1'b0, rho_tap_b};
      TRIM_SHIFTS: rdata = {4'd0, shift_b, 4'd0, shift_a};
      default: begin
        for (int tap = 0; tap < 4; tap++) begin
          if (addr == SHORT_M3 + 5'(tap)) rdata = {10'd0, short_codes[tap]};
          if (addr == LONG_M3 + 5'(tap)) rdata = {10'd0, long_codes[tap]};
        end
      end
    endcase
  end

  // Requests from the partner cross in through two flip-flops
  always_ff @(posedge clk125 or negedge rst_n) begin
    if (!rst_n) begin
      request_meta <= 10'd0;
      request_sync <= 10'd0;
    end else begin
      request_meta <= request;
      request_sync <= request_meta;
    end
  end

  // Handshake, taps c(-3), c(-2), c(-1), c(0), c(1)
  tx_handshake #(.MAXIMUM(6'd3)) handshake_m3 (
    .clk (clk125), .rst_n (rst_n), .request (request_sync[1:0]), .code (active_codes[0]),
    .limit (handshake_limit), .increment (increment[0]), .decrement (decrement[0]),
    .status (status[2:0]), .stalled (stalled[0])
  );

  tx_handshake #(.MAXIMUM(6'd6)) handshake_m2 (
    .clk (clk125), .rst_n (rst_n), .request (request_sync[3:2]), .code (active_codes[1]),
    .limit (handshake_limit), .increment (increment[1]), .decrement (decrement[1]),
    .status (status[5:3]), .stalled (stalled[1])
  );

  tx_handshake #(.MAXIMUM(6'd17)) handshake_m1 (
    .clk (clk125), .rst_n (rst_n), .request (request_sync[5:4]), .code (active_codes[2]),
    .limit (handshake_limit), .increment (increment[2]), .decrement (decrement[2]),
    .status (status[8:6]), .stalled (stalled[2])
  );

  tx_handshake #(.MAXIMUM(FULL_CODE), .FIXED(1'b1)) handshake_0 (
    .clk (clk125), .rst_n (rst_n), .request (request_sync[7:6]), .code (main_code),
    .limit (handshake_limit), .increment (increment[3]), .decrement (decrement[3]),
    .status (status[11:9]), .stalled (stalled[3])
  );

  tx_handshake #(.MAXIMUM(6'd5)) handshake_p1 (
    .clk (clk125), .rst_n (rst_n), .request (request_sync[9:8]), .code (active_codes[3]),
    .limit (handshake_limit), .increment (increment[4]), .decrement (decrement[4]),
    .status (status[14:12]), .stalled (stalled[4])
  );

  assign timeout = |stalled;

  // Level-mismatch trim
  tx_trim trim_sequence (
    .clk           (clk125),
    .rst_n         (rst_n),
    .start         (trim_start),
    .settle_cycles (settle_cycles),
    .tap_cycles    (tap_cycles),
    .votes         (votes),
    .time_limit    (trim_limit),
    .cmp_out       (cmp_out),
    .cmp_clk       (cmp_clk),
    .tap_select    (tap_select),
    .trim_mode     (trim_mode),
    .cmp_offset    (cmp_offset),
    .trim          (trim_under_test),
    .symbol        (held_symbol),
    .active        (trim_active),
    .done          (trim_done),
    .timeout       (trim_timeout),
    .out_of_range  (out_of_range),
    .out_of_time   (out_of_time),
    .rho_tap       (rho_tap),
    .lambda_tap    (lambda_tap),
    .rho_tap_b     (rho_tap_b),
    .lambda_tap_b  (lambda_tap_b),
    .flip_a        (flip_a),
    .flip_b        (flip_b),
    .shift_a       (shift_a),
    .shift_b       (shift_b)
  );

  // Slice codes, registered so that the static pins never see the adder settle. A trim run has
  // full swing and the main tap alone.
  always_ff @(posedge clk125 or negedge rst_n) begin
    if (!rst_n) begin
      code_m3 <= 6'd0;
      code_m2 <= 6'd0;
      code_m1 <= 6'd0;
      code_p1 <= 6'd0;
      code_0 <= FULL_CODE;
      swing <= 1'b0;
      trim <= 5'd8;
    end else begin
      code_m3 <= trim_active ? 6'd0 : active_codes[0];
      code_m2 <= trim_active ? 6'd0 : active_codes[1];
      code_m1 <= trim_active ? 6'd0 : active_codes[2];
      code_p1 <= trim_active ? 6'd0 : active_codes[3];
      code_0 <= trim_active ? FULL_CODE : main_code;
      swing <= !trim_active && !preset_long;
      trim <= trim_active ? trim_under_test : trim_code;
    end
  end

  // Data
  tx_prbs_gen generator (
    .clk    (clk125),
    .rst_n  (rst_n),
    .enable (prbs_enable),
    .word   (prbs_word)
  );

  tx_prbs_check loopback_check (
    .clk         (clk125),
    .rst_n       (rst_n),
    .enable      (check_enable),
    .clear       (check_clear),
    .loopback    (loopback),
    .error_count (error_count)
  );

  assign source = prbs_enable ? prbs_word : word;

  tx_serialiser serialiser (
    .clk125 (clk125),
    .clk250 (clk250),
    .rst_n  (rst_n),
    .source (source),
    .hold   (trim_active),
    .symbol (held_symbol),
    .d      (d)
  );

endmodule
