// nerpipe logic reset test

`timescale 1ns / 1ps

module nerpipe_reset;

  localparam int OUTPUTS = 13;
  localparam int CONVERSIONS = 3;

  logic       clk;
  logic       rst_n;
  logic       dec_a_hi;
  logic       dec_a_lo;
  logic       dec_b_hi;
  logic       dec_b_lo;
  logic       sample;
  logic       hold;
  logic       last;
  logic       clear;
  logic [7:0] code;
  logic       valid;

  logic [OUTPUTS-1:0] outputs;
  logic [OUTPUTS-1:0] unknown;
  logic [7:0]         pattern;
  int                 checks;

  nerpipe_logic dut (.*);

  assign outputs = {sample, hold, last, clear, valid, code};

  // Mark every output bit that is x or z now
  task automatic check(input string step);
    int seen;
    seen = 0;
    for (int index = 0; index < OUTPUTS; index++) begin
      if (outputs[index] === 1'bx || outputs[index] === 1'bz) begin
        unknown[index] = 1'b1;
        seen++;
      end
    end
    checks++;
    if (seen > 0) $display("reset test: %0d unknown output bits %s at %0t (%b)", seen, step, $realtime, outputs);
  endtask

  // Step the decision pattern, so that every latch input is known and changes
  task automatic decide;
    pattern = {pattern[6:0], pattern[7] ^ pattern[5] ^ pattern[4] ^ pattern[3]};
    {dec_a_hi, dec_a_lo, dec_b_hi, dec_b_lo} = pattern[3:0];
  endtask

  initial begin
    $timeformat(-9, 0, " ns", 0);
    unknown = '0;
    checks = 0;
    pattern = 8'b1010_0111;
    clk = 1'b0;
    rst_n = 1'b1;
    {dec_a_hi, dec_a_lo, dec_b_hi, dec_b_lo} = 4'b0000;

    // Assert reset with the clock stopped
    #5 rst_n = 1'b0;
    #5 check("in reset, clock stopped");
    $display("reset test: reset asserted with the clock stopped");

    // Run the clock in reset
    repeat (4) begin
      #45 clk = 1'b1;
      #5 check("in reset, clock high");
      decide();
      #45 clk = 1'b0;
      #5 check("in reset, clock low");
      decide();
    end
    $display("reset test: four clock periods in reset");

    // Release between edges and convert
    #20 rst_n = 1'b1;
    #5 check("at release");
    repeat (CONVERSIONS * 5) begin
      #45 clk = 1'b1;
      #5 check("after release, clock high");
      decide();
      #45 clk = 1'b0;
      #5 check("after release, clock low");
      decide();
    end
    $display("reset test: %0d conversions after release, %0d checks", CONVERSIONS, checks);

    $display("unknown_after_reset = %0d", $countones(unknown));
    $finish(0);
  end

endmodule
