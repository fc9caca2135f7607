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
  output logic        SE,
  output logic [3:0]  AQ,
  output logic [15:0] DQ
);

  logic        gclk;
  logic        armed;
  logic        we_q;
  logic        rcy_q;
  logic        any;
  logic        read;
  logic        write;
  logic        rcy;
  logic        start_set;
  logic        start_reset;
  logic [2:0]  pre_n_toggle;
  logic [1:0]  wm_toggle;
  logic [3:0]  s3_toggle;
  logic [3:0]  s2_toggle;
  logic [3:0]  s1_toggle;
  logic [1:0]  wd_toggle;
  logic [3:0]  wl_en_toggle;
  logic [1:0]  se_toggle;

  // clock gate
  sky130_fd_sc_hd__dlclkp_1 clock_gate (
    .CLK  (CLK),
    .GATE (EN),
    .GCLK (gclk)
  );

  // access registers
  always_ff @(posedge gclk or negedge RST_N) begin
    if (!RST_N) begin
      armed     <= 1'b0;
      we_q      <= 1'b0;
      rcy_q     <= 1'b0;
      start_set <= 1'b0;
      AQ        <= '0;
      DQ        <= '0;
    end else begin
      armed     <= 1'b1;
      we_q      <= WE;
      rcy_q     <= RCY_EN;
      start_set <= ~start_set;
      AQ        <= A;
      DQ        <= D;
    end
  end

  // no edge applies until the first access after reset, so taps left over
  // from an access cut short by reset cannot desynchronise the toggles
  assign any   = armed;
  assign read  = armed & ~we_q;
  assign write = armed & we_q;
  assign rcy   = armed & we_q & rcy_q;

  // tap edge toggles
  tayro_ctrl_toggle start_tap8  (.TAP(TAP[8]),  .APPLY(any),   .RST_N, .Q(start_reset));

  tayro_ctrl_toggle pre_n_tap4  (.TAP(TAP[4]),  .APPLY(any),   .RST_N, .Q(pre_n_toggle[0]));
  tayro_ctrl_toggle pre_n_tap12 (.TAP(TAP[12]), .APPLY(read),  .RST_N, .Q(pre_n_toggle[1]));
  tayro_ctrl_toggle pre_n_tap38 (.TAP(TAP[38]), .APPLY(write), .RST_N, .Q(pre_n_toggle[2]));

  tayro_ctrl_toggle wm_tap4     (.TAP(TAP[4]),  .APPLY(write), .RST_N, .Q(wm_toggle[0]));
  tayro_ctrl_toggle wm_tap40    (.TAP(TAP[40]), .APPLY(write), .RST_N, .Q(wm_toggle[1]));

  tayro_ctrl_toggle s3_tap6     (.TAP(TAP[6]),  .APPLY(rcy),   .RST_N, .Q(s3_toggle[0]));
  tayro_ctrl_toggle s3_tap9     (.TAP(TAP[9]),  .APPLY(rcy),   .RST_N, .Q(s3_toggle[1]));
  tayro_ctrl_toggle s3_tap34    (.TAP(TAP[34]), .APPLY(rcy),   .RST_N, .Q(s3_toggle[2]));
  tayro_ctrl_toggle s3_tap37    (.TAP(TAP[37]), .APPLY(rcy),   .RST_N, .Q(s3_toggle[3]));

  tayro_ctrl_toggle s2_tap10    (.TAP(TAP[10]), .APPLY(rcy),   .RST_N, .Q(s2_toggle[0]));
  tayro_ctrl_toggle s2_tap13    (.TAP(TAP[13]), .APPLY(rcy),   .RST_N, .Q(s2_toggle[1]));
  tayro_ctrl_toggle s2_tap30    (.TAP(TAP[30]), .APPLY(rcy),   .RST_N, .Q(s2_toggle[2]));
  tayro_ctrl_toggle s2_tap33    (.TAP(TAP[33]), .APPLY(rcy),   .RST_N, .Q(s2_toggle[3]));

  tayro_ctrl_toggle s1_tap14    (.TAP(TAP[14]), .APPLY(rcy),   .RST_N, .Q(s1_toggle[0]));
  tayro_ctrl_toggle s1_tap17    (.TAP(TAP[17]), .APPLY(rcy),   .RST_N, .Q(s1_toggle[1]));
  tayro_ctrl_toggle s1_tap26    (.TAP(TAP[26]), .APPLY(rcy),   .RST_N, .Q(s1_toggle[2]));
  tayro_ctrl_toggle s1_tap29    (.TAP(TAP[29]), .APPLY(rcy),   .RST_N, .Q(s1_toggle[3]));

  tayro_ctrl_toggle wd_tap18    (.TAP(TAP[18]), .APPLY(write), .RST_N, .Q(wd_toggle[0]));
  tayro_ctrl_toggle wd_tap25    (.TAP(TAP[25]), .APPLY(write), .RST_N, .Q(wd_toggle[1]));

  tayro_ctrl_toggle wl_en_tap6  (.TAP(TAP[6]),  .APPLY(read),  .RST_N, .Q(wl_en_toggle[0]));
  tayro_ctrl_toggle wl_en_tap10 (.TAP(TAP[10]), .APPLY(read),  .RST_N, .Q(wl_en_toggle[1]));
  tayro_ctrl_toggle wl_en_tap19 (.TAP(TAP[19]), .APPLY(write), .RST_N, .Q(wl_en_toggle[2]));
  tayro_ctrl_toggle wl_en_tap23 (.TAP(TAP[23]), .APPLY(write), .RST_N, .Q(wl_en_toggle[3]));

  tayro_ctrl_toggle se_tap10    (.TAP(TAP[10]), .APPLY(read),  .RST_N, .Q(se_toggle[0]));
  tayro_ctrl_toggle se_tap14    (.TAP(TAP[14]), .APPLY(read),  .RST_N, .Q(se_toggle[1]));

  // enables
  // every enable is the XOR of its own toggles, so exactly one input of the
  // XOR changes at each tap edge and the enable cannot glitch
  assign START = start_set ^ start_reset;
  assign PRE_N = ^pre_n_toggle;
  assign WM    = ^wm_toggle;
  assign S3    = ^s3_toggle;
  assign S2    = ^s2_toggle;
  assign S1    = ^s1_toggle;
  assign WD    = ^wd_toggle;
  assign WL_EN = ^wl_en_toggle;
  assign SE    = ^se_toggle;

endmodule

module tayro_ctrl_toggle (
  input  logic TAP,
  input  logic APPLY,
  input  logic RST_N,
  output logic Q
);

  always_ff @(posedge TAP or negedge RST_N)
    if (!RST_N)
      Q <= 1'b0;
    else if (APPLY)
      Q <= ~Q;

endmodule
