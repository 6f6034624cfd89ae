// Level-mismatch trim with the pad held static. We zero the comparator offset, then run two
// passes, one for each polarity. Each pass reads the load ratio rho off its own ladder string at
// its outer symbol, moves to the tap below lambda(rho) and steps the main tap's LSB trim at its
// inner symbol until the comparator flips, retrying one tap further out when it runs off either
// end of the trim range. The result is the mean of the two thresholds, corrected for the taps
// used, so an offset common to all four levels cancels; timeout is set when the mean lies outside
// the trim range or the run outlasts its limit.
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
  output logic [6:0]  rho_tap_b,
  output logic [6:0]  lambda_tap_b,
  output logic [4:0]  flip_a,
  output logic [4:0]  flip_b,
  output logic signed [3:0] shift_a,
  output logic signed [3:0] shift_b
);

  localparam logic [1:0] MODE_OFF = 2'b00;
  localparam logic [1:0] MODE_A = 2'b01;
  localparam logic [1:0] MODE_B = 2'b10;
  localparam logic [1:0] MODE_ZERO = 2'b11;

  localparam logic [1:0] SYMBOL_OUTER_A = 2'b11;
  localparam logic [1:0] SYMBOL_INNER_A = 2'b10;
  localparam logic [1:0] SYMBOL_OUTER_B = 2'b00;
  localparam logic [1:0] SYMBOL_INNER_B = 2'b01;

  // Offset zeroing sits near the inner-symbol threshold, so the comparator sees its working
  // common mode
  localparam logic [6:0] ZERO_TAP = 7'd96;
  localparam logic [4:0] OFFSET_MID = 5'd16;
  localparam logic [4:0] TRIM_MID = 5'd8;
  localparam logic [4:0] TRIM_TOP = 5'd16;
  localparam logic [6:0] OFFSET_FIRST = 7'd16;
  localparam logic [6:0] TAP_FIRST = 7'd64;

  // Six taps reach a pass threshold at least six codes beyond either end of the range (a tap
  // moves it by 1.25 codes at rho 0 and 1.9 codes at rho 1/3)
  localparam logic [2:0] RETRY_LIMIT = 3'd6;

  // Thresholds and the result are in sixteenths of a trim code, and the sum of the two
  // thresholds is 32 times their mean. A mean half a code or more outside the range rounds to a
  // code outside it, at both ends.
  localparam logic signed [11:0] MEAN_LOW = -12'sd16;
  localparam logic signed [11:0] MEAN_HIGH = 12'sd528;

  typedef enum logic [2:0] {IDLE, ZERO, RHO, TABLE, TRIM} phase_t;
  typedef enum logic [1:0] {WAITING, CLOCK_HIGH, CLOCK_LOW} step_t;

  phase_t      phase;
  step_t       step;
  logic        running;
  logic        second;
  logic        first;
  logic        ready;
  logic        start_decision;
  logic        step_up;
  logic [15:0] wait_count;
  logic [1:0]  clock_count;
  logic [3:0]  vote_count;
  logic [3:0]  ones;
  logic [25:0] elapsed;
  logic [6:0]  search_bit;
  logic        checking_zero;
  logic [2:0]  retries;
  logic        retry_up;
  logic signed [3:0]  shift;
  logic [5:0]  tap_step;
  logic signed [10:0] correction;
  logic signed [10:0] estimate_a;

  logic [3:0]  vote_total;
  logic        last_vote;
  logic        decision;
  logic        go_up;
  logic        under;
  logic [6:0]  trial;
  logic [6:0]  kept;
  logic [6:0]  trial_top;
  logic [6:0]  rho_found;
  logic        off_end;
  logic        may_retry;
  logic [6:0]  table_tap;
  logic [5:0]  below;
  logic [5:0]  table_step;
  logic        fits;
  logic signed [10:0] estimate;
  logic signed [11:0] estimate_sum;
  logic signed [11:0] result;

  assign vote_total = (votes == 4'd0) ? 4'd1 : votes;
  assign last_vote = (vote_count + 4'd1 == vote_total);

  // cmp_out only enters the vote count at the edge that takes cmp_clk low, and the sequence
  // acts on the count one cycle later, so no logic hangs on the comparator's late input
  assign decision = ({ones, 1'b0} > {1'b0, vote_total});

  // Pass A's decision rises with the trim code and pass B's falls
  assign go_up = first ? (second ? decision : !decision) : step_up;

  assign active = running;

  // Successive approximation over cmp_offset and the ladder tap. A trial keeps its bit while
  // the threshold lies above it: the offset still decides 0, or the tap still lies below rho
  // (pass A decides 1, pass B decides 0). The search ends on the highest code below the
  // threshold, so the code above it is the first that flips. Code 0 is never a trial, so it is
  // tried last when no trial kept its bit.
  assign under = (phase == ZERO || second) ? !decision : decision;
  assign trial = (phase == ZERO) ? {2'b00, cmp_offset} : tap_select;
  assign kept = under ? trial : trial & ~search_bit;
  assign trial_top = (phase == ZERO) ? 7'd31 : 7'd127;
  assign rho_found = checking_zero ? {6'd0, under} : kept + 7'd1;

  tx_lambda lambda_table (
    .rho_tap    (second ? rho_tap_b : rho_tap),
    .lambda_tap (table_tap),
    .below      (below),
    .step       (table_step),
    .fits       (fits)
  );

  // A pass that runs off an end moves one tap outward, in one direction only, within the ladder
  assign off_end = go_up ? (trim == TRIM_TOP) : (trim == 5'd0);
  assign may_retry = (retries != RETRY_LIMIT) && (retries == 3'd0 || retry_up != go_up)
                     && (go_up ? tap_select != 7'd0 : tap_select != 7'd127);

  // Threshold from a flip: stepping up it lies just below the flip code, stepping down just above
  // it. The correction moves it from the tap used to lambda.
  always_comb begin
    estimate = $signed({2'b00, trim, 4'b0000}) + (step_up ? -11'sd8 : 11'sd8) + correction;
    estimate_sum = 12'(estimate_a) + 12'(estimate);
    result = (estimate_sum + 12'sd16) >>> 5;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= IDLE;
      step <= WAITING;
      running <= 1'b0;
      second <= 1'b0;
      first <= 1'b0;
      ready <= 1'b0;
      start_decision <= 1'b0;
      step_up <= 1'b0;
      wait_count <= 16'd0;
      clock_count <= 2'd0;
      vote_count <= 4'd0;
      ones <= 4'd0;
      elapsed <= 26'd0;
      search_bit <= 7'd0;
      checking_zero <= 1'b0;
      retries <= 3'd0;
      retry_up <= 1'b0;
      shift <= 4'sd0;
      tap_step <= 6'd0;
      correction <= 11'sd0;
      estimate_a <= 11'sd0;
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
      rho_tap_b <= 7'd0;
      lambda_tap_b <= 7'd0;
      flip_a <= 5'd0;
      flip_b <= 5'd0;
      shift_a <= 4'sd0;
      shift_b <= 4'sd0;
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
        second <= 1'b0;
        wait_count <= settle_cycles;
        elapsed <= 26'd0;
        tap_select <= ZERO_TAP;
        trim_mode <= MODE_ZERO;
        cmp_offset <= OFFSET_FIRST[4:0];
        search_bit <= OFFSET_FIRST;
        checking_zero <= 1'b0;
        trim <= TRIM_MID;
        symbol <= SYMBOL_OUTER_A;
        done <= 1'b0;
        timeout <= 1'b0;
        out_of_range <= 1'b0;
        out_of_time <= 1'b0;
        rho_tap <= 7'd0;
        lambda_tap <= 7'd0;
        rho_tap_b <= 7'd0;
        lambda_tap_b <= 7'd0;
        flip_a <= 5'd0;
        flip_b <= 5'd0;
        shift_a <= 4'sd0;
        shift_b <= 4'sd0;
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
        tap_step <= table_step;
        correction <= $signed({5'd0, below});
        if (second) begin
          lambda_tap_b <= table_tap;
        end else begin
          lambda_tap <= table_tap;
        end
        if (!fits) begin
          phase <= IDLE;
          out_of_range <= 1'b1;
        end else begin
          phase <= TRIM;
          first <= 1'b1;
          retries <= 3'd0;
          shift <= 4'sd0;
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
              if (second) begin
                rho_tap_b <= rho_found;
              end else begin
                rho_tap <= rho_found;
              end
              symbol <= second ? SYMBOL_INNER_B : SYMBOL_INNER_A;
              trim <= TRIM_MID;
              wait_count <= settle_cycles;
            end
          end

          TRIM: begin
            first <= 1'b0;
            if (first) begin
              start_decision <= decision;
              step_up <= go_up;
            end

            if (!first && decision != start_decision) begin
              if (!second) begin
                // Pass B reads its own rho at the other outer symbol
                phase <= RHO;
                second <= 1'b1;
                flip_a <= trim;
                shift_a <= shift;
                estimate_a <= estimate;
                search_bit <= TAP_FIRST;
                tap_select <= TAP_FIRST;
                trim_mode <= MODE_B;
                symbol <= SYMBOL_OUTER_B;
                trim <= TRIM_MID;
                wait_count <= settle_cycles;
              end else begin
                phase <= IDLE;
                flip_b <= trim;
                shift_b <= shift;
                if (estimate_sum <= MEAN_LOW || estimate_sum >= MEAN_HIGH) begin
                  out_of_range <= 1'b1;
                end else begin
                  trim <= result[4:0];
                end
              end
            end else if (off_end && may_retry) begin
              // The threshold lies beyond this end at this tap. The next tap outward moves it
              // by tap_step, and the search goes on from the same code.
              retries <= retries + 3'd1;
              retry_up <= !go_up;
              first <= 1'b1;
              if (go_up) begin
                tap_select <= tap_select - 7'd1;
                shift <= shift - 4'sd1;
                correction <= correction + $signed({5'd0, tap_step});
              end else begin
                tap_select <= tap_select + 7'd1;
                shift <= shift + 4'sd1;
                correction <= correction - $signed({5'd0, tap_step});
              end
              wait_count <= {8'd0, tap_cycles};
            end else if (off_end) begin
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
