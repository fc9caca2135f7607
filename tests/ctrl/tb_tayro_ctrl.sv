`timescale 1ns / 1ps

module tb_tayro_ctrl;

  localparam int PERIOD_PS   = 20000;
  localparam int FIRST_EDGE  = 10000;
  localparam int INPUT_DELAY = 2000;
  localparam int CYCLES      = 240;
  localparam int SEED        = 20250;
  localparam int MESSAGES    = 20;

  typedef enum int {IDLE, READ, BASE, RCY} access_t;
  typedef enum int {NONE, EXTRA, LOST} fault_t;

  // enable lines
  localparam int LINE_PRE_N = 0;
  localparam int LINE_WM    = 1;
  localparam int LINE_S3    = 2;
  localparam int LINE_S2    = 3;
  localparam int LINE_S1    = 4;
  localparam int LINE_WD    = 5;
  localparam int LINE_WL_EN = 6;
  localparam int LINE_SE    = 7;
  localparam int LINE_START = 8;
  localparam int LINES      = 9;

  logic        CLK = 1'b0;
  logic        RST_N = 1'bx;
  logic        EN = 1'b0;
  logic        WE = 1'b0;
  logic        RCY_EN = 1'b0;
  logic [3:0]  A = '0;
  logic [15:0] D = '0;
  logic [40:1] TAP = '0;
  logic [40:1] extra = '0;
  logic [40:1] lost = '0;
  wire  [40:1] tap_in = (TAP | extra) & ~lost;
  wire         START, PRE_N, WM, S1, S2, S3, WD, WL_EN, WL_READ, SE;
  wire  [3:0]  AQ;
  wire  [15:0] DQ;

  tayro_ctrl dut (
    .CLK, .RST_N, .EN, .WE, .RCY_EN, .A, .D, .TAP(tap_in),
    .START, .PRE_N, .WM, .S1, .S2, .S3, .WD, .WL_EN, .WL_READ, .SE, .AQ, .DQ
  );

  int          tu_ps = 400;
  int          duty = 50;
  int          half_ps;
  int          high_ps;
  int          failures = 0;
  bit          checking = 1'b0;
  bit          done = 1'b0;
  bit          faulted = 1'b0;
  access_t     access [CYCLES];
  logic [3:0]  address [CYCLES];
  logic [15:0] data [CYCLES];
  fault_t      fault [CYCLES];
  int          fault_tap [CYCLES];
  int          fault_at [CYCLES];
  access_t     current = IDLE;
  realtime     start_rise;
  realtime     wl_fall;
  bit          wl_opened;
  int          transitions [LINES];

  // the WL_EN line driver merges the write and read windows
  wire             word_line = WL_EN | WL_READ;
  wire [LINES-1:0] line = {START, SE, word_line, WD, S1, S2, S3, WM, PRE_N};

  task automatic fail(input string message);
    failures++;
    if (failures <= MESSAGES)
      $display("%0.0f ps: %s", $realtime * 1000.0, message);
  endtask

  // a negative delay would wait almost forever, so late targets return at once
  task automatic wait_until(input realtime target);
    if (target > $realtime)
      #(target - $realtime);
  endtask

  // behavioural timing chain
  for (genvar j = 1; j <= 40; j++) begin : chain
    always @(START) TAP[j] <= #(j * half_ps * 1ps) START;
  end

  // expected levels after tap k of an access
  function automatic bit inside_window(input int k, input int set, input int reset);
    inside_window = k >= set && k < reset;
  endfunction

  function automatic bit expected(input int index, input access_t kind, input int k);
    bit write;
    write = kind == BASE || kind == RCY;
    case (index)
      LINE_PRE_N: expected = kind == READ ? inside_window(k, 4, 17)
                                          : write && inside_window(k, 5, 38);
      LINE_WM:    expected = write && inside_window(k, 4, 40);
      LINE_S3:    expected = kind == RCY && (inside_window(k, 6, 8) || inside_window(k, 34, 37));
      LINE_S2:    expected = kind == RCY && (inside_window(k, 9, 12) || inside_window(k, 30, 33));
      LINE_S1:    expected = kind == RCY && (inside_window(k, 13, 16) || inside_window(k, 26, 29));
      LINE_WD:    expected = write && inside_window(k, 18, 25);
      LINE_WL_EN: expected = kind == READ ? inside_window(k, 6, 8)
                                          : write && inside_window(k, 19, 22);
      LINE_SE:    expected = kind == READ && inside_window(k, 11, 15);
      LINE_START: expected = kind != IDLE && k < 8;
      default:    expected = 1'b0;
    endcase
  endfunction

  // a reset pulse in an access clears every line, and the taps still in
  // flight must then leave the lines alone (an early pulse leaves read taps
  // in flight, a late one clears open lines)
  function automatic int reset_tap(input int c);
    case (c)
      120:     reset_tap = 2;
      170:     reset_tap = 20;
      default: reset_tap = -1;
    endcase
  endfunction

  function automatic bit after_fault(input int c);
    after_fault = c > 0 && fault[c - 1] != NONE;
  endfunction

  function automatic bit expected_in_cycle(input int index, input int c, input int k);
    if (reset_tap(c) >= 0 && k > reset_tap(c))
      expected_in_cycle = 1'b0;
    else
      expected_in_cycle = expected(index, access[c], k);
  endfunction

  // an enable that a fault left on may fall in the clear at the start of the
  // next access, so after a fault the count starts at the first check
  function automatic int expected_transitions(input int index, input int c);
    bit level;
    level = after_fault(c) ? expected_in_cycle(index, c, 0) : 1'b0;
    expected_transitions = 0;
    for (int k = 0; k <= 40; k++) begin
      if (expected_in_cycle(index, c, k) != level)
        expected_transitions++;
      level = expected_in_cycle(index, c, k);
    end
  endfunction

  function automatic string line_name(int index);
    case (index)
      LINE_PRE_N: return "PRE_N";
      LINE_WM:    return "WM";
      LINE_S3:    return "S3";
      LINE_S2:    return "S2";
      LINE_S1:    return "S1";
      LINE_WD:    return "WD";
      LINE_WL_EN: return "word line (WL_EN or WL_READ)";
      LINE_SE:    return "SE";
      default:    return "START";
    endcase
  endfunction

  function automatic string access_name(access_t kind);
    case (kind)
      READ:    return "read";
      BASE:    return "baseline write";
      RCY:     return "recycling write";
      default: return "idle";
    endcase
  endfunction

  // an extra pulse starts a quarter of a half slot after the tap given by at
  // and lasts half a half slot, and a lost pulse is hidden whole from the dut
  task automatic add_fault(input int c, input fault_t kind, input int tap, input int at,
                           input access_t faulted_access, input access_t next_access);
    fault[c] = kind;
    fault_tap[c] = tap;
    fault_at[c] = at;
    access[c] = faulted_access;
    access[c + 1] = next_access;
  endtask

  // fixed-seed access sequence and tap faults
  initial begin
    int seed;
    int draw;
    seed = SEED;
    for (int c = 0; c < CYCLES; c++)
      fault[c] = NONE;
    for (int c = 0; c < CYCLES; c++) begin
      draw = $unsigned($random(seed)) % 100;
      if (c < 2)
        access[c] = IDLE;
      else if (reset_tap(c) >= 0)
        access[c] = RCY;
      else if (draw < 35)
        access[c] = RCY;
      else if (draw < 55)
        access[c] = BASE;
      else if (draw < 85)
        access[c] = READ;
      else
        access[c] = IDLE;
      address[c] = $random(seed);
      data[c] = $random(seed);
    end
    add_fault(60,  LOST,  40,  0, RCY,  READ);
    add_fault(75,  LOST,   8,  0, READ, RCY);
    add_fault(90,  LOST,  17,  0, RCY,  BASE);
    add_fault(135, EXTRA, 26, 38, RCY,  RCY);
    add_fault(150, EXTRA,  8,  4, BASE, READ);
    add_fault(190, EXTRA, 22, 20, BASE, RCY);
    add_fault(205, EXTRA, 40, 10, READ, BASE);
    add_fault(215, EXTRA, 18, 34, BASE, IDLE);
  end

  // clock, reset and inputs
  initial begin
    if (!$value$plusargs("TU=%d", tu_ps) || !$value$plusargs("DUTY=%d", duty)) begin
      $display("tb_tayro_ctrl: +TU=<ps> and +DUTY=<percent> are required");
      $fatal(1);
    end
    half_ps = tu_ps / 2;
    high_ps = PERIOD_PS * duty / 100;
    $display("ctrl bench: t_u = %0d ps, duty = %0d %%, %0d cycles, seed %0d",
             tu_ps, duty, CYCLES, SEED);
    for (access_t kind = IDLE; kind <= RCY; kind = access_t'(kind + 1)) begin
      int count;
      count = 0;
      for (int c = 0; c < CYCLES; c++)
        count += access[c] == kind;
      $display("  %0d cycles of %s", count, access_name(kind));
    end
    for (int c = 0; c < CYCLES; c++)
      if (fault[c] != NONE)
        $display("  cycle %0d (%s): %s pulse on TAP%0d", c, access_name(access[c]),
                 fault[c] == LOST ? "lost" : "extra", fault_tap[c]);
    #1ps RST_N = 1'b0;
    #(FIRST_EDGE * 1ps / 2) RST_N = 1'b1;
  end

  initial begin
    #(FIRST_EDGE * 1ps);
    for (int c = 0; c <= CYCLES; c++) begin
      CLK = 1'b1;
      #(high_ps * 1ps) CLK = 1'b0;
      #((PERIOD_PS - high_ps) * 1ps);
    end
  end

  initial begin
    int seed;
    seed = SEED + 1;
    for (int c = 0; c < CYCLES; c++) begin
      if (c > 0)
        wait_until((FIRST_EDGE + (c - 1) * PERIOD_PS + INPUT_DELAY) * 1ps);
      EN     = access[c] != IDLE;
      WE     = access[c] == BASE || access[c] == RCY;
      RCY_EN = access[c] == RCY || (access[c] != BASE && $random(seed));
      A      = address[c];
      D      = data[c];
    end
    wait_until((FIRST_EDGE + (CYCLES - 1) * PERIOD_PS + INPUT_DELAY) * 1ps);
    EN = 1'b0;
  end

  // tap faults
  initial begin
    @(posedge RST_N);
    for (int c = 0; c < CYCLES; c++) begin
      if (fault[c] == NONE)
        continue;
      wait_until((FIRST_EDGE + c * PERIOD_PS) * 1ps);
      if (fault[c] == LOST) begin
        lost[fault_tap[c]] = 1'b1;
        @(posedge TAP[fault_tap[c]]);
        @(negedge TAP[fault_tap[c]]);
        lost[fault_tap[c]] = 1'b0;
      end else begin
        @(posedge START);
        #((fault_at[c] * half_ps + half_ps / 4) * 1ps) extra[fault_tap[c]] = 1'b1;
        #((half_ps / 2) * 1ps) extra[fault_tap[c]] = 1'b0;
      end
    end
  end

  // transition counts
  for (genvar i = 0; i < LINES; i++) begin : count
    always @(line[i])
      if (checking)
        transitions[i]++;
  end

  // invariants
  always @(S1 or S2 or S3 or WD or PRE_N or WM or word_line or SE) begin
    if (checking && RST_N && !faulted) begin
      if (S1 + S2 + S3 + WD > 1)
        fail($sformatf("bus connections overlap (S1 %b S2 %b S3 %b WD %b)", S1, S2, S3, WD));
      if ((S1 || S2 || S3 || WD) && !(PRE_N && WM))
        fail($sformatf("step or WD without PRE_N and WM (PRE_N %b WM %b)", PRE_N, WM));
      if (word_line && (current == BASE || current == RCY) && !WD)
        fail("word line open outside WD in a write");
      if (SE && !PRE_N)
        fail("sense enable with the precharge on");
    end
  end

  always @(posedge word_line)
    wl_opened = 1'b1;

  always @(negedge word_line)
    wl_fall = $realtime;

  always @(posedge S1)
    if (checking && !faulted && wl_opened && (word_line || $realtime - wl_fall < half_ps * 1ps))
      fail("S1 up-step starts before the word line has closed");

  always @(posedge START)
    start_rise = $realtime;

  always @(START or PRE_N or WM or S1 or S2 or S3 or WD or WL_EN or WL_READ or SE or AQ or DQ)
    if (checking && (^{START, PRE_N, WM, S1, S2, S3, WD, WL_EN, WL_READ, SE, AQ, DQ}) === 1'bx)
      fail("unknown output");

  // per-cycle checks
  task automatic check_levels(int c, int k);
    if ((^{line, WL_EN, WL_READ, AQ, DQ}) === 1'bx)
      fail($sformatf("cycle %0d tap %0d: unknown output (%b %h %h)", c, k, line, AQ, DQ));
    if (faulted)
      return;
    for (int i = 0; i < LINES; i++)
      if (line[i] !== expected_in_cycle(i, c, k))
        fail($sformatf("cycle %0d (%s) after TAP%0d: %s is %b, expected %b", c,
                       access_name(access[c]), k, line_name(i), line[i],
                       expected_in_cycle(i, c, k)));
    if (WL_READ && access[c] != READ)
      fail($sformatf("cycle %0d (%s) after TAP%0d: WL_READ is high", c, access_name(access[c]), k));
    if (WL_EN && access[c] == READ)
      fail($sformatf("cycle %0d (read) after TAP%0d: WL_EN is high", c, k));
  endtask

  logic [3:0]  last_address = '0;
  logic [15:0] last_data = '0;

  initial begin
    realtime anchor;
    @(posedge RST_N);
    checking = 1'b1;
    for (int c = 0; c < CYCLES; c++) begin
      @(posedge CLK);
      current = access[c];
      faulted = fault[c] != NONE;
      wl_opened = 1'b0;
      for (int i = 0; i < LINES; i++)
        transitions[i] = 0;
      anchor = $realtime;
      wait_until(anchor + (half_ps / 2) * 1ps);
      if (access[c] != IDLE) begin
        if (!START || start_rise < anchor)
          fail($sformatf("cycle %0d: START did not rise", c));
        anchor = start_rise;
        last_address = address[c];
        last_data = data[c];
      end
      for (int k = 0; k <= 40; k++) begin
        wait_until(anchor + (k * half_ps + half_ps / 2) * 1ps);
        check_levels(c, k);
        if (k == 0 && after_fault(c))
          for (int i = 0; i < LINES; i++)
            transitions[i] = 0;
        if (AQ !== last_address || DQ !== last_data)
          fail($sformatf("cycle %0d: AQ %h DQ %h, expected %h %h", c, AQ, DQ,
                         last_address, last_data));
        if (k == reset_tap(c)) begin
          RST_N = 1'b0;
          last_address = '0;
          last_data = '0;
        end
        if (reset_tap(c) >= 0 && k == reset_tap(c) + 1)
          RST_N = 1'b1;
      end
      wait_until((FIRST_EDGE + (c + 1) * PERIOD_PS - 100) * 1ps);
      for (int i = 0; i < LINES; i++)
        if (!faulted && transitions[i] != expected_transitions(i, c))
          fail($sformatf("cycle %0d (%s): %s made %0d transitions, expected %0d", c,
                         access_name(access[c]), line_name(i), transitions[i],
                         expected_transitions(i, c)));
    end
    done = 1'b1;
    $display("failures = %0d", failures);
    if (failures != 0)
      $fatal(1);
    $finish(0);
  end

  // watchdog
  initial begin
    #((FIRST_EDGE + (CYCLES + 4) * PERIOD_PS) * 1ps);
    if (!done) begin
      fail("bench did not finish");
      $display("failures = %0d", failures);
      $fatal(1);
    end
  end

endmodule
