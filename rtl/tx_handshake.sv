// Tap-update handshake of one tap. A request (increment or decrement of the code) is answered once
// with its status, which holds until the request returns to hold. A tap with FIXED set (c(0))
// changes nothing and answers at-maximum to an increment and at-minimum to a decrement. stalled
// rises when an answered request is not released within limit cycles.
module tx_handshake #(
  parameter logic [5:0] MAXIMUM = 6'd3,
  parameter bit         FIXED = 1'b0
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [1:0]  request,
  input  logic [5:0]  code,
  input  logic [15:0] limit,
  output logic        increment,
  output logic        decrement,
  output logic [2:0]  status,
  output logic        stalled
);

  localparam logic [1:0] HOLD = 2'b00;
  localparam logic [1:0] UP = 2'b01;
  localparam logic [1:0] DOWN = 2'b10;

  logic        answered;
  logic [15:0] waited;
  logic        up;
  logic        down;
  logic [5:0]  code_next;

  assign up = (request == UP) && !answered;
  assign down = (request == DOWN) && !answered;
  assign increment = up && !FIXED && (code < MAXIMUM);
  assign decrement = down && !FIXED && (code != 6'd0);
  assign code_next = code + 6'(increment) - 6'(decrement);

  // status is {at_minimum, at_maximum, updated}
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      answered <= 1'b0;
      waited <= 16'd0;
      status <= 3'b000;
      stalled <= 1'b0;
    end else if (up || down) begin
      answered <= 1'b1;
      waited <= 16'd0;
      if (FIXED) begin
        status <= up ? 3'b010 : 3'b100;
      end else begin
        status <= {code_next == 6'd0, code_next >= MAXIMUM, increment || decrement};
      end
    end else if (answered && (request == HOLD || request == 2'b11)) begin
      answered <= 1'b0;
      status <= 3'b000;
      stalled <= 1'b0;
    end else if (answered) begin
      if (waited == limit) begin
        stalled <= 1'b1;
      end else begin
        waited <= waited + 16'd1;
      end
    end
  end

endmodule
