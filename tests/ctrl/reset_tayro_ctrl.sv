`timescale 1ns / 1ps

module reset_tayro_ctrl;

  localparam int SEED  = 20251;
  localparam int STEPS = 200;

  logic        CLK;
  logic        RST_N;
  logic        EN;
  logic        WE;
  logic        RCY_EN;
  logic [3:0]  A;
  logic [15:0] D;
  logic [40:1] TAP;
  wire         START, PRE_N, WM, S1, S2, S3, WD, WL_EN, WL_READ, SE;
  wire  [3:0]  AQ;
  wire  [15:0] DQ;

  tayro_ctrl dut (
    .CLK, .RST_N, .EN, .WE, .RCY_EN, .A, .D, .TAP,
    .START, .PRE_N, .WM, .S1, .S2, .S3, .WD, .WL_EN, .WL_READ, .SE, .AQ, .DQ
  );

  wire [29:0] outputs = {START, PRE_N, WM, S1, S2, S3, WD, WL_EN, WL_READ, SE, AQ, DQ};

  int seed;

  // random bits, about a quarter of them unknown
  function automatic logic [63:0] noisy();
    logic [63:0] value;
    logic [63:0] unknown;
    value   = {$random(seed), $random(seed)};
    unknown = {$random(seed), $random(seed)} & {$random(seed), $random(seed)};
    for (int i = 0; i < 64; i++)
      if (unknown[i])
        value[i] = 1'bx;
    return value;
  endfunction

  initial begin
    logic [63:0] bits;
    int unknown_outputs;
    seed = SEED;

    // reset asserted with every input unknown
    #5 RST_N = 1'b0;
    #5;

    // inputs, taps and clock toggling under reset
    for (int step = 0; step < STEPS; step++) begin
      #0.25;
      bits = noisy();
      {CLK, EN, WE, RCY_EN, A, D} = bits[23:0];
      bits = noisy();
      TAP = bits[39:0];
    end

    // quiet inputs, then release and idle clocks
    CLK = 1'b0;
    EN = 1'b0;
    WE = 1'b0;
    RCY_EN = 1'b0;
    A = '0;
    D = '0;
    TAP = '0;
    #5 RST_N = 1'b1;
    repeat (3) begin
      #10 CLK = 1'b1;
      #10 CLK = 1'b0;
    end

    unknown_outputs = 0;
    for (int i = 0; i < $bits(outputs); i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
        unknown_outputs++;
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
