//------------------------------------------------------------------------------
// brisqm_ctrl_tb.sv           self-checking bench of brisqm_ctrl
//------------------------------------------------------------------------------

`timescale 1ns / 1ps

module brisqm_ctrl_tb;

  localparam real TCLK     = 100.0;  // 10 MHz
  localparam real T_SETTLE = 500.0;  // VO follows a new code after this
  localparam real T_DECIDE = 50.0;   // comparator decision after STROBE rises

  // cycles from EN rising to the release: 3 (sync) + 20 (wake), then 70 a search and
  // 10 a check step
  localparam int CYCLES_CHECKED = 113;  // one search, both check steps
  localparam int CYCLES_LOCKED  = 233;  // three searches with an unchecked code
  localparam int CYCLES_MAX     = 400;

  // noisy cases: nulls across one step, decision noise in LSB rms
  localparam int  NOISY_CASES = 1000;
  localparam real NOISE_LSB   = 0.3;
  localparam int  NOISY_SEED  = 1000;

  logic       clk = 1'b0;
  logic       clk_run = 1'b0;
  logic       en = 1'b0;
  logic       porb = 1'b0;
  logic       cmp = 1'bx;
  logic       pd, iso, strobe, rdy;
  logic [6:0] trim;
  int         n_pass = 0, n_fail = 0;

  brisqm_ctrl dut (
      .clk(clk), .en(en), .porb(porb), .cmp(cmp), .pd(pd), .iso(iso), .strobe(strobe),
      .trim(trim), .rdy(rdy)
  );

  always #(TCLK / 2) if (clk_run) clk = ~clk;

  // ---------------------------------------------------------------- plant
  // VO - VREF = (offset - code) LSB, falling as the code rises (R3); VO takes a new
  // code T_SETTLE after it is set, so a strobe before that sees the old one
  real        offset_lsb = 0.0;
  logic [6:0] trim_settled = 7'd0;
  always @(trim) trim_settled <= #(T_SETTLE) trim;

  // ---------------------------------------------------------------- a plant that moves
  // The offset steps by step_lsb two clocks into each check, as a supply still ramping
  // would move it, `moves` times in all.
  int   moves = 0;
  real  step_lsb = 0.0;
  event plant_go;
  always @(plant_go) begin
    repeat (3 + 20 + 70 + 2) @(posedge clk);
    for (int i = 0; i < moves; i++) begin
      offset_lsb = offset_lsb + step_lsb;
      if (i < moves - 1) repeat (90) @(posedge clk);
    end
  end

  // ---------------------------------------------------------------- comparator
  // CMP is unknown while powered down and from STROBE's rise until its decision, then
  // holds the decision to the next strobe. The decision takes VO at the rise, with
  // seeded Gaussian noise of noise_lsb rms.
  real noise_lsb = 0.0;
  int  seed = 1;
  real vo_strobed;

  always @(posedge strobe) begin
    vo_strobed = offset_lsb - real'(trim_settled)
               + noise_lsb * real'($dist_normal(seed, 0, 10000)) / 10000.0;
    cmp = 1'bx;
    #(T_DECIDE);
    if (pd === 1'b0) cmp = (vo_strobed > 0.0);
  end

  always @(pd) if (pd !== 1'b0) cmp = 1'bx;

  // ---------------------------------------------------------------- checks
  task automatic check(input bit ok, input string what);
    if (ok) begin
      n_pass++;
      $display("PASS %s", what);
    end else begin
      n_fail++;
      $display("FAIL %s (pd=%b iso=%b strobe=%b trim=%0d rdy=%b at %0t)", what, pd, iso,
               strobe, trim, rdy, $time);
    end
  endtask

  function automatic bit outputs_known();
    // reduction XOR is X iff some bit is X or Z
    return (^{pd, iso, strobe, trim, rdy}) !== 1'bx;
  endfunction

  function automatic bit in_reset();
    return outputs_known() && pd && iso && !strobe && !rdy && trim == 7'd0;
  endfunction

  // An unknown output at any time after 1 ns fails, reported once a run.
  int n_unknown = 0;
  always @(pd, iso, strobe, trim, rdy) begin
    if ($time >= 1 && !outputs_known()) begin
      if (n_unknown == 0) check(0, "an output unknown");
      n_unknown++;
    end
  end

  // Expected end of a noise-free search: floor(offset), clamped to 0..127.
  function automatic int expected_code(real off);
    int c;
    if (off <= 0.0) return 0;
    c = $rtoi(off);
    if (real'(c) == off) c = c - 1;  // VO exactly at VREF at code c: CMP = 0 there
    if (c > 127) c = 127;
    return c;
  endfunction

  int n_strobes = 0;
  always @(posedge strobe) n_strobes++;

  // ---------------------------------------------------------------- check phase
  // The bench follows the search from the strobes and the decisions read: the searched
  // code c is the seventh strobe's code with its bit 0 from CMP. A check strobe must find
  // TRIM at c - 1, then at c + 2, and RDY may rise only after both checks pass.
  typedef enum {P_SEARCH, P_LOWER, P_UPPER} phase_t;
  phase_t     phase = P_SEARCH;
  int         bits_read = 0;
  logic [6:0] strobed_code, searched;
  bit         checked = 1'b0;
  int         check_strobes = 0, check_strobes_off = 0, ready_violations = 0;

  always @(pd) begin
    if (pd !== 1'b0) begin
      phase     = P_SEARCH;
      bits_read = 0;
      checked   = 1'b0;
    end
  end

  always @(posedge strobe) begin
    strobed_code = trim;
    if (phase != P_SEARCH) begin
      check_strobes++;
      if (trim !== (phase == P_LOWER ? searched - 7'd1 : searched + 7'd2)) begin
        check_strobes_off++;
        if (check_strobes_off <= 5)
          $display("check strobe at code %0d, searched code %0d, %s step (at %0t)", trim,
                   searched, phase == P_LOWER ? "lower" : "upper", $time);
      end
    end
  end

  // CMP as the logic reads it, at STROBE's fall; a fall by a reset is no read.
  always @(negedge strobe) begin : read
    logic decision;
    decision = cmp;
    #1;
    if (pd === 1'b0) begin
      case (phase)
        P_SEARCH: begin
          bits_read++;
          if (bits_read == 7) begin
            bits_read = 0;
            searched  = {strobed_code[6:1], decision};
            checked   = 1'b0;
            if (searched >= 7'd1 && searched <= 7'd125) phase = P_LOWER;
          end
        end
        P_LOWER: phase = (decision === 1'b1) ? P_UPPER : P_SEARCH;
        default: begin
          checked = (decision === 1'b0);
          phase   = P_SEARCH;
        end
      endcase
    end
  end

  // every clock: RDY high holds ISO and STROBE low and TRIM still, and rose on a checked code
  logic       rdy_before = 1'b0;
  logic [6:0] trim_before;
  always @(negedge clk) begin
    if (rdy === 1'b1) begin
      if (iso !== 1'b0 || strobe !== 1'b0 || (rdy_before && trim !== trim_before)
          || (!rdy_before && !(checked && trim === searched))) begin
        ready_violations++;
        if (ready_violations <= 5)
          $display("RDY high with iso=%b strobe=%b trim=%0d (before %0d), checked %b at %0d (at %0t)",
                   iso, strobe, trim, trim_before, checked, searched, $time);
      end
    end
    rdy_before  = (rdy === 1'b1);
    trim_before = trim;
  end

  int strobes_off_mark = 0, ready_mark = 0;
  function automatic bit protocol_kept();
    return check_strobes_off == strobes_off_mark && ready_violations == ready_mark;
  endfunction

  // ---------------------------------------------------------------- one wake-up
  // to_release: the clocks to ISO falling, CYCLES_MAX if it never does
  task automatic to_release(output int cycles);
    cycles = 0;
    while (iso && cycles < CYCLES_MAX) begin
      @(posedge clk);
      cycles++;
      #1;
    end
  endtask

  // wake: EN rises, and the plant starts to move if asked to
  task automatic wake(output int cycles);
    n_strobes        = 0;
    strobes_off_mark = check_strobes_off;
    ready_mark       = ready_violations;
    @(negedge clk) en = 1'b1;
    if (moves > 0) -> plant_go;
    to_release(cycles);
  endtask

  // After the release: the code, RDY and the strobes stay put for a few clocks, and EN
  // low resets at once.
  task automatic hold_then_reset(input int code, input bit ready, input string name);
    repeat (5) @(posedge clk);
    #1 check(outputs_known() && !iso && !pd && !strobe && trim == 7'(code) && rdy == ready,
             {name, ": code and RDY held after the release"});
    check(protocol_kept(), {name, ": checks at c - 1 and c + 2, RDY only on a checked code"});
    @(negedge clk) en = 1'b0;
    #1 check(in_reset(), {name, ": EN low resets at once"});
    repeat (2) @(posedge clk);
  endtask

  // After a reset in mid-sequence: the whole sequence again, then a release at code
  task automatic whole_sequence_again(input int code, input string name);
    repeat (CYCLES_CHECKED - 1) @(posedge clk);
    #1 check(!rdy && iso, {name, ": the whole sequence runs again"});
    repeat (3) @(posedge clk);
    #1 check(rdy && !iso && trim == 7'(code),
             $sformatf("%s: released at %0d (code %0d)", name, code, trim));
  endtask

  // A plant whose offset jumps by step after each search: failed checks and new searches
  task automatic moving_plant(input real off, input real step, input int jumps,
                              input int expect_cycles, input int code, input bit ready,
                              input int strobes, input string name);
    int cycles;
    offset_lsb = off;
    noise_lsb  = 0.0;
    step_lsb   = step;
    moves      = jumps;
    wake(cycles);
    check(cycles == expect_cycles && trim == 7'(code) && rdy == ready && n_strobes == strobes,
          $sformatf("%s: code %0d, RDY %b after %0d clocks, %0d strobes",
                    name, trim, rdy, cycles, n_strobes));
    hold_then_reset(code, ready, name);
    moves = 0;
  endtask

  // One noise-free calibration: the code, RDY, the release time and the strobe count.
  task automatic calibrate(input real off, input string name);
    int code, cycles, expect_cycles, strobes;
    bit ready;
    code          = expected_code(off);
    ready         = (code >= 1 && code <= 125);
    expect_cycles = ready ? CYCLES_CHECKED : CYCLES_LOCKED;
    strobes       = ready ? 9 : 21;
    offset_lsb    = off;
    noise_lsb     = 0.0;
    moves         = 0;
    wake(cycles);
    check(cycles == expect_cycles,
          $sformatf("%s: released after %0d clocks, expected %0d", name, cycles, expect_cycles));
    check(trim == 7'(code), $sformatf("%s: code %0d, expected %0d", name, trim, code));
    check(rdy == ready, $sformatf("%s: RDY %b for code %0d", name, rdy, trim));
    check(n_strobes == strobes, $sformatf("%s: %0d strobes, expected %0d", name, n_strobes,
                                          strobes));
    hold_then_reset(code, ready, name);
  endtask

  // ---------------------------------------------------------------- cases
  int cycles, phase_cycle, repeats, rdy_low, searches, code_error, code_error_max, noisy_off;
  initial begin
    // R9: reset with no clock, EN and PORB low, then EN high and PORB low
    #1 check(in_reset(), "R9: EN and PORB low, no clock: outputs defined at 1 ns");
    #99 en = 1'b1;
    #1 check(in_reset(), "R9: EN high, PORB low, no clock: in reset");
    #400 check(in_reset(), "R9: EN high, PORB low, no clock: still in reset at 501 ns");
    en = 1'b0;
    porb = 1'b1;
    #1 check(in_reset(), "R9: EN low, PORB high, no clock: in reset");

    // EN held low for 3 clocks from the start of the clock
    clk_run = 1'b1;
    repeat (3) @(posedge clk);
    #1 check(in_reset(), "EN low for 3 clocks: power-down");

    // R3: nulls across the range and both ends; codes outside 1..125 have no check
    calibrate(37.4, "R3 offset 37.4 LSB");
    calibrate(64.6, "R3 offset 64.6 LSB");
    calibrate(1.5, "R3 offset 1.5 LSB: code 1, the lowest checked");
    calibrate(125.5, "R3 offset 125.5 LSB: code 125, the highest checked");
    calibrate(100.0, "R3 offset 100.0 LSB (exact)");
    calibrate(126.5, "R3 offset 126.5 LSB: code 126 has no code + 2, RDY low");
    calibrate(0.3, "R3 offset 0.3 LSB: code 0, RDY low");
    calibrate(-20.0, "R3 offset -20 LSB: code 0, RDY low");
    calibrate(127.9, "R3 offset 127.9 LSB: code 127, RDY low");
    calibrate(300.0, "R3 offset 300 LSB: code 127, RDY low");

    // failed checks: a second search passes, or three searches end with RDY low
    moving_plant(30.4, 20.3, 1, CYCLES_CHECKED + 90, 50, 1'b1, 18,
                 "check fails at code + 2, a second search ends at 50");
    moving_plant(80.3, -20.1, 1, CYCLES_CHECKED + 80, 60, 1'b1, 17,
                 "check fails at code - 1 (code + 2 skipped), a second search ends at 60");
    moving_plant(20.5, 20.0, 3, 3 + 20 + 3 * 90, 60, 1'b0, 27,
                 "three failed checks, release at the last search's 60 with RDY low");

    // R9: a 30 ns EN-low pulse in the middle of the search restarts it
    offset_lsb = 81.7;
    @(negedge clk) en = 1'b1;
    repeat (50) @(posedge clk);
    #20 en = 1'b0;
    #1 check(in_reset(), "R9: 30 ns EN-low pulse resets at once");
    #29 en = 1'b1;
    whole_sequence_again(81, "R9: restart after EN low");
    @(negedge clk) en = 1'b0;
    repeat (2) @(posedge clk);

    // PORB falling in the middle of the search, then rising again
    offset_lsb = 44.2;
    @(negedge clk) en = 1'b1;
    repeat (60) @(posedge clk);
    #20 porb = 1'b0;
    #1 check(in_reset(), "PORB falling mid-search resets at once");
    repeat (5) @(posedge clk);
    #1 check(in_reset(), "PORB low with EN high: held in reset with the clock running");
    @(negedge clk) porb = 1'b1;
    whole_sequence_again(44, "PORB rising after PORB low");

    // PORB falling during the check, a 30 ns glitch
    @(negedge clk) en = 1'b0;
    repeat (2) @(posedge clk);
    @(negedge clk) en = 1'b1;
    repeat (100) @(posedge clk);
    #20 porb = 1'b0;
    #1 check(in_reset(), "PORB glitch during the check resets at once");
    #30 porb = 1'b1;
    to_release(cycles);
    check(cycles == CYCLES_CHECKED && rdy && trim == 7'd44,
          $sformatf("after the PORB glitch, released after %0d clocks at code %0d", cycles, trim));
    @(negedge clk) en = 1'b0;
    repeat (2) @(posedge clk);

    // R9: EN low for one clock at every third cycle through the whole sequence
    offset_lsb = 23.2;
    for (phase_cycle = 1; phase_cycle <= CYCLES_CHECKED + 1; phase_cycle += 3) begin
      @(negedge clk) en = 1'b1;
      repeat (phase_cycle) @(posedge clk);
      #10 en = 1'b0;
      #1 if (!in_reset()) check(0, $sformatf("R9: EN low at cycle %0d resets", phase_cycle));
      else n_pass++;
      @(negedge clk);
    end
    calibrate(23.2, "R9: after EN toggling at every phase, a clean search");

    // R9: EN low with the clock stopped after a calibration
    @(negedge clk) en = 1'b1;
    repeat (CYCLES_CHECKED + 2) @(posedge clk);
    clk_run = 1'b0;
    #300 en = 1'b0;
    #1 check(in_reset(), "R9: EN low with CLK stopped resets with no clock");
    clk_run = 1'b1;
    repeat (3) @(posedge clk);

    // ---- noisy comparator: figures, but the check strobes and RDY are judged
    repeats   = 0;
    rdy_low   = 0;
    noisy_off = 0;
    code_error_max = 0;
    noise_lsb = NOISE_LSB;
    for (int i = 0; i < NOISY_CASES; i++) begin
      seed = NOISY_SEED + i;
      offset_lsb = 50.0 + (real'(i) + 0.5) / real'(NOISY_CASES);
      wake(cycles);
      if (cycles >= CYCLES_MAX) check(0, $sformatf("noisy case %0d: no release", i));
      if (!protocol_kept()) noisy_off++;
      searches = rdy ? dut.searches + 1 : 3;
      repeats += searches - 1;
      if (!rdy) rdy_low++;
      else begin
        code_error = int'(trim) - 50;
        if (code_error < 0) code_error = -code_error;
        if (code_error > code_error_max) code_error_max = code_error;
      end
      @(negedge clk) en = 1'b0;
      repeat (2) @(posedge clk);
    end
    noise_lsb = 0.0;
    check(noisy_off == 0, $sformatf("noisy cases: %0d of %0d with a check off c - 1, c + 2 or RDY off a checked code",
                                    noisy_off, NOISY_CASES));
    $display("noisy_cases = %0d", NOISY_CASES);
    $display("noise_lsb_rms = %.2f", NOISE_LSB);
    $display("searches_repeated = %0d", repeats);
    $display("rdy_low = %0d", rdy_low);
    $display("checked_code_error_max = %0d", code_error_max);

    // the whole run, resets and restarts included
    check(check_strobes_off == 0 && ready_violations == 0,
          $sformatf("whole run: %0d check strobes off c - 1 or c + 2, %0d clocks of RDY out of line",
                    check_strobes_off, ready_violations));
    $display("check_strobes = %0d", check_strobes);
    $display("check_strobes_off = %0d", check_strobes_off);
    $display("ready_violations = %0d", ready_violations);

    // count line read by scripts/logic_bench.tcl
    $display("%0d passed, %0d failed", n_pass, n_fail);
    if (n_fail == 0) $display("BENCH PASS");
    else $display("BENCH FAIL");
    $finish;
  end

  // ---------------------------------------------------------------- watchdog
  // by count of clock edges, never by time alone
  int edges = 0;
  always @(posedge clk) begin
    edges++;
    if (edges > 500000) begin
      $display("FAIL watchdog: bench did not finish in 500000 clocks");
      $display("%0d passed, %0d failed", n_pass, n_fail + 1);
      $display("BENCH FAIL");
      $finish;
    end
  end

endmodule
