// Level-mismatch trim with the pad held static. We zero the comparator offset and read the load
// ratio rho off the ladder at the outer symbol, both by successive approximation, then step the
// main tap's LSB trim at the inner symbol until the comparator flips against a ladder tap beside
// lambda(rho), once for each polarity with the ladder side and comparator inputs swapped. The
// result is the mean of the two flips, corrected for the ladder's rounding, and timeout is set
// when it lies outside the trim range or the run outlasts its limit.
module tx_trim (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [15:0] settle_cycles,
  input  logic [7:0]  tap_cycles,
  input  logic [3:0]  votes,
  input  logic [15:0] time_limit,
  input  logic        cmp_out,
  output logic        cmp_clk,
  output logic [6:0]  tap_select,
  output logic [1:0]  trim_mode,
  output logic [4:0]  cmp_offset,
  output logic [4:0]  trim,
  output logic [1:0]  symbol,
  output logic        active,
  output logic        done,
  output logic        timeout,
  output logic        out_of_range,
  output logic        out_of_time,
  output logic [6:0]  rho_tap,
  output logic [6:0]  lambda_tap,
  output logic [4:0]  flip_a,
  output logic [4:0]  flip_b
);

  localparam logic [1:0] MODE_OFF = 2'b00;
  localparam logic [1:0] MODE_A = 2'b01;
  localparam logic [1:0] MODE_B = 2'b10;
  localparam logic [1:0] MODE_ZERO = 2'b11;

  localparam logic [1:0] SYMBOL_OUTER = 2'b11;
  localparam logic [1:0] SYMBOL_INNER_A = 2'b10;
  localparam logic [1:0] SYMBOL_INNER_B = 2'b01;

  // Offset zeroing sits near the inner-symbol threshold, so the comparator sees its working
  // common mode
  localparam logic [6:0] ZERO_TAP = 7'd96;
  localparam logic [4:0] OFFSET_MID = 5'd16;
  localparam logic [4:0] TRIM_MID = 5'd8;
  localparam logic [4:0] TRIM_TOP = 5'd16;
  localparam logic [6:0] OFFSET_FIRST = 7'd16;
  localparam logic [6:0] TAP_FIRST = 7'd64;

  typedef enum logic [2:0] {IDLE, ZERO, RHO, TABLE, PASS_A, PASS_B} phase_t;
  typedef enum logic [1:0] {WAITING, CLOCK_HIGH, CLOCK_LOW} step_t;

  phase_t      phase;
  step_t       step;
  logic        running;
  logic        first;
  logic        ready;
  logic        start_decision;
  logic        step_up;
  logic [15:0] wait_count;
  logic [1:0]  clock_count;
  logic [3:0]  vote_count;
  logic [3:0]  ones;
  logic [25:0] elapsed;
  logic [6:0]  table_tap;
  logic [4:0]  below;
  logic [4:0]  above;
  logic        fits;
  logic        retried;
  logic signed [8:0] estimate_a;
  logic signed [8:0] estimate;
  logic signed [9:0] estimate_sum;
  logic signed [9:0] result;
  logic [6:0]  search_bit;
  logic        checking_zero;

  logic [3:0] vote_total;
  logic       last_vote;
  logic       decision;
  logic       go_up;
  logic       under;
  logic [6:0] trial;
  logic [6:0] kept;
  logic [6:0] trial_top;
  logic [6:0] rho_found;

  assign vote_total = (votes == 4'd0) ? 4'd1 : votes;
  assign last_vote = (vote_count + 4'd1 == vote_total);

  // cmp_out only enters the vote count at the edge that takes cmp_clk low, and the sequence
  // acts on the count one cycle later, so no logic hangs on the comparator's late input
  assign decision = ({ones, 1'b0} > {1'b0, vote_total});

  // The A decision rises with the trim code and the B decision falls
  assign go_up = first ? ((phase == PASS_A) ? !decision : decision) : step_up;

  assign active = running;

  // Successive approximation over cmp_offset and the ladder tap. A trial keeps its bit while
  // the threshold lies above it: the offset still decides 0, or the tap still reads above padp.
  // The search ends on the highest code below the threshold, so the code above it is the first
  // that flips. Code 0 is never a trial, so it is tried last when no trial kept its bit.
  assign under = (phase == ZERO) ? !decision : decision;
  assign trial = (phase == ZERO) ? {2'b00, cmp_offset} : tap_select;
  assign kept = under ? trial : trial & ~search_bit;
  assign trial_top = (phase == ZERO) ? 7'd31 : 7'd127;
  assign rho_found = checking_zero ? {6'd0, under} : kept + 7'd1;

  tx_lambda lambda_table (
    .rho_tap    (rho_tap),
    .lambda_tap (table_tap),
    .below      (below),
    .above      (above),
    .fits       (fits)
  );

  // Threshold in quarter codes from a flip. Stepping up, the threshold lies just below the flip
  // code, stepping down just above it. lambda_tap sits below lambda and the tap above it over,
  // so the table's correction goes the other way.
  always_comb begin
    estimate = $signed({2'b00, trim, 2'b00}) + (step_up ? -9'sd2 : 9'sd2);
    estimate = retried ? estimate - $signed({4'b0000, above}) : estimate + $signed({4'b0000, below});
    estimate_sum = 10'(estimate_a) + 10'(estimate);
    result = (estimate_sum + 10'sd4) >>> 3;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= IDLE;
      step <= WAITING;
      running <= 1'b0;
      first <= 1'b0;
      ready <= 1'b0;
      retried <= 1'b0;
      search_bit <= 7'd0;
      checking_zero <= 1'b0;
      estimate_a <= 9'sd0;
      start_decision <= 1'b0;
      step_up <= 1'b0;
      wait_count <= 16'd0;
      clock_count <= 2'd0;
      vote_count <= 4'd0;
      ones <= 4'd0;
      elapsed <= 26'd0;
      cmp_clk <= 1'b0;
      tap_select <= 7'd0;
      trim_mode <= MODE_OFF;
      cmp_offset <= OFFSET_MID;
      trim <= TRIM_MID;
      symbol <= 2'b00;
      done <= 1'b0;
      timeout <= 1'b0;
      out_of_range <= 1'b0;
      out_of_time <= 1'b0;
      rho_tap <= 7'd0;
      lambda_tap <= 7'd0;
      flip_a <= 5'd0;
      flip_b <= 5'd0;
    end else if (phase == IDLE) begin
      cmp_clk <= 1'b0;
      step <= WAITING;
      vote_count <= 4'd0;
      ones <= 4'd0;
      clock_count <= 2'd0;
      ready <= 1'b0;

      if (running) begin
        // End of a run: park the ladder and report
        running <= 1'b0;
        tap_select <= 7'd0;
        trim_mode <= MODE_OFF;
        symbol <= 2'b00;
        done <= 1'b1;
        timeout <= out_of_range | out_of_time;
      end else if (start) begin
        // Full-swing codes and the held symbol change the pads, so settle first
        phase <= ZERO;
        running <= 1'b1;
        wait_count <= settle_cycles;
        elapsed <= 26'd0;
        tap_select <= ZERO_TAP;
        trim_mode <= MODE_ZERO;
        cmp_offset <= OFFSET_FIRST[4:0];
        search_bit <= OFFSET_FIRST;
        checking_zero <= 1'b0;
        trim <= TRIM_MID;
        symbol <= SYMBOL_OUTER;
        done <= 1'b0;
        timeout <= 1'b0;
        out_of_range <= 1'b0;
        out_of_time <= 1'b0;
      end
    end else if (elapsed == {time_limit, 10'd0}) begin
      // The limit counts clock cycles, however slowly decisions come
      phase <= IDLE;
      ready <= 1'b0;
      out_of_time <= 1'b1;
    end else begin
      elapsed <= elapsed + 26'd1;
      ready <= 1'b0;

      // Wait, then clock the comparator vote_total times
      case (step)
        WAITING: begin
          if (wait_count == 16'd0) begin
            step <= CLOCK_HIGH;
            clock_count <= 2'd0;
            cmp_clk <= 1'b1;
          end else begin
            wait_count <= wait_count - 16'd1;
          end
        end
        CLOCK_HIGH: begin
          if (clock_count == 2'd1) begin
            step <= CLOCK_LOW;
            clock_count <= 2'd0;
            cmp_clk <= 1'b0;
            ones <= ones + {3'd0, cmp_out};
            ready <= last_vote;
          end else begin
            clock_count <= clock_count + 2'd1;
          end
        end
        default: begin
          if (clock_count == 2'd1) begin
            clock_count <= 2'd0;
            if (last_vote) begin
              step <= WAITING;
              vote_count <= 4'd0;
              ones <= 4'd0;
            end else begin
              step <= CLOCK_HIGH;
              vote_count <= vote_count + 4'd1;
              cmp_clk <= 1'b1;
            end
          end else begin
            clock_count <= clock_count + 2'd1;
          end
        end
      endcase

      // The ladder moves to lambda the cycle after rho is found, before the wait begins
      if (phase == TABLE) begin
        tap_select <= table_tap;
        lambda_tap <= table_tap;
        if (!fits) begin
          phase <= IDLE;
          out_of_range <= 1'b1;
        end else begin
          phase <= PASS_A;
          retried <= 1'b0;
          first <= 1'b1;
        end
      end

      // Act on each decision the cycle after its last vote. A new wait is loaded here and
      // counted only after the comparator clock's low time.
      if (ready) begin
        case (phase)
          ZERO, RHO: begin
            if (!checking_zero && search_bit != 7'd1) begin
              search_bit <= search_bit >> 1;
              if (phase == ZERO) begin
                cmp_offset <= kept[4:0] | search_bit[5:1];
              end else begin
                tap_select <= kept | (search_bit >> 1);
              end
              wait_count <= {8'd0, tap_cycles};
            end else if (!checking_zero && kept == 7'd0) begin
              checking_zero <= 1'b1;
              if (phase == ZERO) begin
                cmp_offset <= 5'd0;
              end else begin
                tap_select <= 7'd0;
              end
              wait_count <= {8'd0, tap_cycles};
            end else if (checking_zero ? (phase == ZERO && !under) : (kept == trial_top)) begin
              // No flip inside the range, or a comparator that flips at offset code 0
              phase <= IDLE;
              out_of_range <= 1'b1;
            end else if (phase == ZERO) begin
              phase <= RHO;
              checking_zero <= 1'b0;
              search_bit <= TAP_FIRST;
              cmp_offset <= checking_zero ? 5'd1 : kept[4:0] + 5'd1;
              tap_select <= TAP_FIRST;
              trim_mode <= MODE_A;
              wait_count <= settle_cycles;
            end else begin
              phase <= TABLE;
              checking_zero <= 1'b0;
              rho_tap <= rho_found;
              symbol <= SYMBOL_INNER_A;
              trim <= TRIM_MID;
              wait_count <= settle_cycles;
            end
          end

          PASS_A, PASS_B: begin
            first <= 1'b0;
            if (first) begin
              start_decision <= decision;
              step_up <= go_up;
            end

            if (!first && decision != start_decision) begin
              if (phase == PASS_A) begin
                phase <= PASS_B;
                flip_a <= trim;
                estimate_a <= estimate;
                first <= 1'b1;
                retried <= 1'b0;
                tap_select <= lambda_tap;
                symbol <= SYMBOL_INNER_B;
                trim_mode <= MODE_B;
                trim <= TRIM_MID;
                wait_count <= settle_cycles;
              end else begin
                phase <= IDLE;
                flip_b <= trim;
                // Half a code or more outside the range counts as outside, at both ends
                if (estimate_sum <= -10'sd4 || estimate_sum >= 10'sd132) begin
                  out_of_range <= 1'b1;
                end else begin
                  trim <= result[4:0];
                end
              end
            end else if (!go_up && trim == 5'd0 && !retried) begin
              // Off the bottom at the tap below lambda: the threshold may still lie inside the
              // range, so search again at the tap above, which moves it up by about a code
              retried <= 1'b1;
              first <= 1'b1;
              tap_select <= lambda_tap + 7'd1;
              trim <= TRIM_MID;
              wait_count <= settle_cycles;
            end else if (go_up ? (trim == TRIM_TOP) : (trim == 5'd0)) begin
              phase <= IDLE;
              out_of_range <= 1'b1;
            end else begin
              trim <= go_up ? trim + 5'd1 : trim - 5'd1;
              wait_count <= settle_cycles;
            end
          end

          default: begin
          end
        endcase
      end
    end
  end

endmodule
