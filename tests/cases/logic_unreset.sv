// nerpipe logic without the reset of hold

module nerpipe_logic (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       dec_a_hi,
  input  logic       dec_a_lo,
  input  logic       dec_b_hi,
  input  logic       dec_b_lo,
  output logic       sample,
  output logic       hold,
  output logic       last,
  output logic       clear,
  output logic [7:0] code,
  output logic       valid
);

  // One clock period is two half-phases; period 0 holds HP1 and HP2, period 4 holds HP9 and HP10.
  localparam logic [2:0] LAST_PERIOD = 3'd4;

  logic [2:0] period;
  logic [2:0] period_next;
  logic       primed;

  // Digits as (hi, lo) thermometer pairs
  logic [1:0] digit1, digit3, digit5, digit7;
  logic [1:0] digit2, digit4, digit6;

  function automatic logic signed [9:0] weigh(input logic [1:0] pair, input int shift);
    logic signed [9:0] unit;
    unit = pair[1] ? 10'sd1 : (pair[0] ? 10'sd0 : -10'sd1);
    return unit <<< shift;
  endfunction

  // The sum always lies in 0..255, so its two top bits are never read.
  /* verilator lint_off UNUSEDSIGNAL */
  logic signed [9:0] sum;
  /* verilator lint_on UNUSEDSIGNAL */
  logic              bit8;

  assign period_next = (period == LAST_PERIOD) ? 3'd0 : period + 3'd1;
  assign bit8 = dec_a_hi;
  assign sum = 10'sd127 + $signed({9'd0, bit8})
             + weigh(digit1, 6) + weigh(digit2, 5) + weigh(digit3, 4) + weigh(digit4, 3)
             + weigh(digit5, 2) + weigh(digit6, 1) + weigh(digit7, 0);

  // In reset, set B samples vcm in ph2 and amplifies zero in ph1 while set A takes the pixel,
  // so no residue can run away before the first conversion.

  // Rising edges: HP1, HP3, HP5, HP7, HP9 begin; read set A's latch
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      period <= LAST_PERIOD;
      primed <= 1'b0;
      sample <= 1'b1;
      last   <= 1'b0;
      digit2 <= 2'b00;
      digit4 <= 2'b00;
      digit6 <= 2'b00;
      code   <= 8'd0;
      valid  <= 1'b0;
    end else begin
      period <= period_next;
      sample <= (period_next == 3'd0);
      last   <= (period_next == LAST_PERIOD);
      valid  <= 1'b0;
      case (period_next)
        3'd0: begin
          primed <= 1'b1;
          if (primed) begin
            code  <= sum[7:0];
            valid <= 1'b1;
          end
        end
        3'd2: digit2 <= {dec_a_hi, dec_a_lo};
        3'd3: digit4 <= {dec_a_hi, dec_a_lo};
        3'd4: digit6 <= {dec_a_hi, dec_a_lo};
        default: ;
      endcase
    end
  end

  // Falling edges: HP2, HP4, HP6, HP8, HP10 begin; read set B's latch
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      clear  <= 1'b1;
      digit1 <= 2'b00;
      digit3 <= 2'b00;
      digit5 <= 2'b00;
      digit7 <= 2'b00;
    end else begin
      hold  <= (period == 3'd0);
      clear <= (period == LAST_PERIOD);
      case (period)
        3'd1: digit1 <= {dec_b_hi, dec_b_lo};
        3'd2: digit3 <= {dec_b_hi, dec_b_lo};
        3'd3: digit5 <= {dec_b_hi, dec_b_lo};
        3'd4: digit7 <= {dec_b_hi, dec_b_lo};
        default: ;
      endcase
    end
  end

endmodule
