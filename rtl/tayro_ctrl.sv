module tayro_ctrl (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        EN,
  input  logic        WE,
  input  logic        RCY_EN,
  input  logic [3:0]  A,
  input  logic [15:0] D,
  input  logic [40:1] TAP,
  output logic        START,
  output logic        PRE_N,
  output logic        WM,
  output logic        S1,
  output logic        S2,
  output logic        S3,
  output logic        WD,
  output logic        WL_EN,
  output logic        WL_READ,
  output logic        SE,
  output logic [3:0]  AQ,
  output logic [15:0] DQ
);

  // set and reset taps
  localparam int START_RESET       = 8;
  localparam int START_LATE_RESET  = 9;
  localparam int CLEAR_END         = 2;
  localparam int LAST_TAP          = 40;

  localparam int PRE_N_READ_SET    = 4;
  localparam int PRE_N_WRITE_SET   = 5;
  localparam int PRE_N_READ_RESET  = 17;
  localparam int PRE_N_WRITE_RESET = 38;
  localparam int WM_SET            = 4;
  localparam int WM_RESET          = 40;
  localparam int S3_DOWN_SET       = 6;
  localparam int S3_DOWN_RESET     = 8;
  localparam int S3_UP_SET         = 34;
  localparam int S3_UP_RESET       = 37;
  localparam int S2_DOWN_SET       = 9;
  localparam int S2_DOWN_RESET     = 12;
  localparam int S2_UP_SET         = 30;
  localparam int S2_UP_RESET       = 33;
  localparam int S1_DOWN_SET       = 13;
  localparam int S1_DOWN_RESET     = 16;
  localparam int S1_DOWN_RESET_END = 23;
  localparam int S1_UP_SET         = 26;
  localparam int S1_UP_RESET       = 29;
  localparam int WD_SET            = 18;
  localparam int WD_RESET          = 25;
  localparam int WL_EN_WRITE_SET   = 19;
  localparam int WL_EN_WRITE_RESET = 22;
  localparam int WL_READ_SET       = 6;
  localparam int WL_READ_RESET     = 8;
  localparam int SE_SET            = 11;
  localparam int SE_RESET          = 15;

  // tap table check
  // a tap is high for eight half slots plus the START reset delay, counted
  // here as one more half slot, and a set edge must come at least two half
  // slots after every reset window of its own enable has released
  localparam int HELD = START_RESET + 1;

  function automatic bit apart(input int set, input int reset, input int release_tap);
    return set < reset || set >= release_tap + 2;
  endfunction

  function automatic bit settable(input int set, input int first_reset, input int first_release,
                                  input int second_reset, input int second_release);
    return apart(set, 0, CLEAR_END) && apart(set, LAST_TAP, LAST_TAP + HELD) &&
           apart(set, first_reset, first_release) && apart(set, second_reset, second_release);
  endfunction

  if (!settable(PRE_N_READ_SET, PRE_N_READ_RESET, PRE_N_READ_RESET + HELD,
                PRE_N_WRITE_RESET, PRE_N_WRITE_RESET + HELD) ||
      !settable(PRE_N_WRITE_SET, PRE_N_READ_RESET, PRE_N_READ_RESET + HELD,
                PRE_N_WRITE_RESET, PRE_N_WRITE_RESET + HELD))
    $error("tayro_ctrl: PRE_N set tap meets a reset window");
  if (!settable(WM_SET, WM_RESET, WM_RESET + HELD, WM_RESET, WM_RESET + HELD))
    $error("tayro_ctrl: WM set tap meets a reset window");
  if (!settable(S3_DOWN_SET, S3_DOWN_RESET, S3_DOWN_RESET + HELD, S3_UP_RESET, S3_UP_RESET + HELD) ||
      !settable(S3_UP_SET, S3_DOWN_RESET, S3_DOWN_RESET + HELD, S3_UP_RESET, S3_UP_RESET + HELD))
    $error("tayro_ctrl: S3 set tap meets a reset window");
  if (!settable(S2_DOWN_SET, S2_DOWN_RESET, S2_DOWN_RESET + HELD, S2_UP_RESET, S2_UP_RESET + HELD) ||
      !settable(S2_UP_SET, S2_DOWN_RESET, S2_DOWN_RESET + HELD, S2_UP_RESET, S2_UP_RESET + HELD))
    $error("tayro_ctrl: S2 set tap meets a reset window");
  if (!settable(S1_DOWN_SET, S1_DOWN_RESET, S1_DOWN_RESET_END, S1_UP_RESET, S1_UP_RESET + HELD) ||
      !settable(S1_UP_SET, S1_DOWN_RESET, S1_DOWN_RESET_END, S1_UP_RESET, S1_UP_RESET + HELD))
    $error("tayro_ctrl: S1 set tap meets a reset window");
  if (!settable(WD_SET, WD_RESET, WD_RESET + HELD, WD_RESET, WD_RESET + HELD))
    $error("tayro_ctrl: WD set tap meets a reset window");
  if (!settable(WL_EN_WRITE_SET, WL_EN_WRITE_RESET, WL_EN_WRITE_RESET + HELD,
                WL_EN_WRITE_RESET, WL_EN_WRITE_RESET + HELD))
    $error("tayro_ctrl: WL_EN set tap meets a reset window");
  if (WL_READ_RESET <= WL_READ_SET || WL_READ_RESET >= WL_READ_SET + HELD)
    $error("tayro_ctrl: the read word line's taps do not overlap");
  if (!settable(SE_SET, SE_RESET, SE_RESET + HELD, SE_RESET, SE_RESET + HELD))
    $error("tayro_ctrl: SE set tap meets a reset window");

  logic gated_clock;
  logic read_q;
  logic write_q;
  logic recycle_q;
  logic start_reset_n;
  logic clear_n;
  logic s3_down_reset;

  // clock gate
  sky130_fd_sc_hd__dlclkp_1 clock_gate (
    .CLK  (CLK),
    .GATE (EN),
    .GCLK (gated_clock)
  );

  // access registers
  // read_q and write_q are both low after reset, so no tap edge sets an
  // enable before the first access, even with taps still in flight
  always_ff @(posedge gated_clock or negedge RST_N) begin
    if (!RST_N) begin
      read_q    <= 1'b0;
      write_q   <= 1'b0;
      recycle_q <= 1'b0;
      AQ        <= '0;
      DQ        <= '0;
    end else begin
      read_q    <= ~WE;
      write_q   <= WE;
      recycle_q <= WE & RCY_EN;
      AQ        <= A;
      DQ        <= D;
    end
  end

  // chain start
  // the later reset tap ends START if the TAP8 pulse is lost, because a
  // START left high would fill the chain and block every later access
  assign start_reset_n = RST_N & ~TAP[START_RESET] & ~TAP[START_LATE_RESET];

  always_ff @(posedge gated_clock or negedge start_reset_n)
    if (!start_reset_n)
      START <= 1'b0;
    else
      START <= 1'b1;

  // access clear
  // an enable left on by an extra or lost tap edge is cleared while TAP40 is
  // high and again at the start of the next access, before its first set tap
  assign clear_n = RST_N & ~(START & ~TAP[CLEAR_END]) & ~TAP[LAST_TAP];

  // enables
  // a write holds the precharge one tap past WM on, so that the bus, which the
  // idle clamp has drained, is back at VDD before the S3 down-step
  tayro_ctrl_phase pre_n_phase (
    .SET     ((read_q & TAP[PRE_N_READ_SET]) | (write_q & TAP[PRE_N_WRITE_SET])),
    .APPLY   (read_q | write_q),
    .RESET   (TAP[PRE_N_WRITE_RESET] | (read_q & TAP[PRE_N_READ_RESET])),
    .CLEAR_N (clear_n),
    .Q       (PRE_N)
  );

  tayro_ctrl_phase wm_phase (
    .SET     (TAP[WM_SET]),
    .APPLY   (write_q),
    .RESET   (TAP[WM_RESET]),
    .CLEAR_N (clear_n),
    .Q       (WM)
  );

  // the down-step's reset tap passes a kit buffer. The flip-flop's
  // clock-to-Q is longer than its reset-to-Q, and without the buffer the
  // two-tap step, the shortest, keeps only about half of its window at ss,
  // 85 C. S2 is set a tap later, which leaves room in the hand-over.
  sky130_fd_sc_hd__buf_1 s3_down_reset_delay (
    .A (TAP[S3_DOWN_RESET]),
    .X (s3_down_reset)
  );

  tayro_ctrl_phase s3_phase (
    .SET     (TAP[S3_DOWN_SET] | TAP[S3_UP_SET]),
    .APPLY   (recycle_q),
    .RESET   (s3_down_reset | TAP[S3_UP_RESET]),
    .CLEAR_N (clear_n),
    .Q       (S3)
  );

  tayro_ctrl_phase s2_phase (
    .SET     (TAP[S2_DOWN_SET] | TAP[S2_UP_SET]),
    .APPLY   (recycle_q),
    .RESET   (TAP[S2_DOWN_RESET] | TAP[S2_UP_RESET]),
    .CLEAR_N (clear_n),
    .Q       (S2)
  );

  // a tap stays high for eight half slots plus the START reset delay, so
  // TAP16 alone would still hold S1 in reset at TAP26; its window is cut
  // at TAP23 to release the reset three half slots before the up-step
  tayro_ctrl_phase s1_phase (
    .SET     (TAP[S1_DOWN_SET] | TAP[S1_UP_SET]),
    .APPLY   (recycle_q),
    .RESET   ((TAP[S1_DOWN_RESET] & ~TAP[S1_DOWN_RESET_END]) | TAP[S1_UP_RESET]),
    .CLEAR_N (clear_n),
    .Q       (S1)
  );

  tayro_ctrl_phase wd_phase (
    .SET     (TAP[WD_SET]),
    .APPLY   (write_q),
    .RESET   (TAP[WD_RESET]),
    .CLEAR_N (clear_n),
    .Q       (WD)
  );

  tayro_ctrl_phase wl_en_phase (
    .SET     (write_q & TAP[WL_EN_WRITE_SET]),
    .APPLY   (1'b1),
    .RESET   (TAP[WL_EN_WRITE_RESET]),
    .CLEAR_N (clear_n),
    .Q       (WL_EN)
  );

  // read word line
  // decoded from tap levels, so that its width is the TAP6 to TAP8 interval
  // and not a flip-flop's set path against its reset path. It leaves on a
  // line of its own, which the WL_EN line driver merges with the write
  // window, because a gate after the write enable's flip-flop would delay
  // the write word line. A tap stays high for eight half slots plus the
  // START reset delay, so TAP6 is still high when TAP8 rises and low again
  // before TAP8 falls.
  assign WL_READ = read_q & TAP[WL_READ_SET] & ~TAP[WL_READ_RESET];

  tayro_ctrl_phase se_phase (
    .SET     (TAP[SE_SET]),
    .APPLY   (read_q),
    .RESET   (TAP[SE_RESET]),
    .CLEAR_N (clear_n),
    .Q       (SE)
  );

endmodule

module tayro_ctrl_phase (
  input  logic SET,
  input  logic APPLY,
  input  logic RESET,
  input  logic CLEAR_N,
  output logic Q
);

  logic reset_n;

  assign reset_n = CLEAR_N & ~RESET;

  always_ff @(posedge SET or negedge reset_n)
    if (!reset_n)
      Q <= 1'b0;
    else
      Q <= APPLY;

endmodule
