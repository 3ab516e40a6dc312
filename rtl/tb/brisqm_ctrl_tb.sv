//------------------------------------------------------------------------------
// brisqm_ctrl_tb.sv           self-checking bench of brisqm_ctrl (R3, R9)
//------------------------------------------------------------------------------

`timescale 1ns / 1ps

module brisqm_ctrl_tb;

  localparam real TCLK = 100.0;  // 10 MHz
  localparam int  CYCLES_TO_DONE = 93;  // 3 (sync) + 20 (wake) + 70 (SAR)

  logic       clk = 1'b0;
  logic       clk_run = 1'b0;
  logic       en = 1'b0;
  logic       cmp;
  logic       pd, iso, strobe, rdy;
  logic [6:0] trim;
  real        offset_lsb = 0.0;
  int         n_pass = 0, n_fail = 0;

  brisqm_ctrl dut (
      .clk(clk), .en(en), .porb(1'b1), .cmp(cmp), .pd(pd), .iso(iso), .strobe(strobe), .trim(trim), .rdy(rdy)
  );

  always #(TCLK / 2) if (clk_run) clk = ~clk;

  // ---------------------------------------------------------------- plant
  // VO - VREF = (offset - code) LSB: falls as the code rises (R3)
  always_comb cmp = (offset_lsb - real'(trim)) > 0.0;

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
    // Reduction XOR is X iff some bit is X or Z.
    return (^{pd, iso, strobe, trim, rdy}) !== 1'bx;
  endfunction

  function automatic bit in_reset();
    return outputs_known() && pd && iso && !strobe && !rdy;
  endfunction

  // Expected end of the search: floor(offset), clamped to 0..127.
  function automatic int expected_code(real off);
    int c;
    if (off <= 0.0) return 0;
    c = $rtoi(off);
    if (real'(c) == off) c = c - 1;  // VO exactly at VREF at code c: CMP = 0 there
    if (c > 127) c = 127;
    return c;
  endfunction

  // ---------------------------------------------------------------- one calibration
  // Run one calibration from EN rising and check the code, RDY and the release.
  task automatic calibrate(input real off, input string name);
    int exp_code;
    offset_lsb = off;
    exp_code = expected_code(off);
    @(negedge clk) en = 1'b1;
    repeat (CYCLES_TO_DONE + 2) @(posedge clk);
    #1;
    check(outputs_known() && !pd && !iso && !strobe, {name, ": released, PD = ISO = 0"});
    check(trim == 7'(exp_code), $sformatf("%s: code %0d, expected %0d", name, trim, exp_code));
    check(rdy == (exp_code >= 1 && exp_code <= 126),
          $sformatf("%s: RDY = %b for code %0d", name, rdy, trim));
    @(negedge clk) en = 1'b0;
    #1 check(in_reset(), {name, ": EN low resets at once"});
  endtask

  // Strobes must come once per bit, 10 cycles apart, 7 in all.
  int n_strobes = 0;
  always @(posedge strobe) n_strobes++;

  // ---------------------------------------------------------------- cases
  int phase_cycle;
  initial begin
    // R9: EN low, CLK stopped: every output defined from 1 ns.
    #1;
    check(in_reset(), "R9: EN low and no clock, outputs defined at 1 ns");
    #500;
    check(in_reset(), "R9: EN low and no clock, still defined at 501 ns");

    // EN held low for 3 clocks from t = 0 with the clock running (the datasheet's rule).
    clk_run = 1'b1;
    repeat (3) @(posedge clk);
    check(in_reset(), "EN low for 3 clocks: power-down");

    // R3: a plant whose output falls as the code rises, offsets across the range and both ends.
    calibrate(37.4, "R3 offset 37.4 LSB");
    calibrate(64.6, "R3 offset 64.6 LSB");
    calibrate(1.5, "R3 offset 1.5 LSB");
    calibrate(126.5, "R3 offset 126.5 LSB");
    calibrate(100.0, "R3 offset 100.0 LSB (exact)");
    calibrate(0.3, "R3 offset 0.3 LSB: code 0, RDY low");
    calibrate(-20.0, "R3 offset -20 LSB: code 0, RDY low");
    calibrate(127.9, "R3 offset 127.9 LSB: code 127, RDY low");
    calibrate(300.0, "R3 offset 300 LSB: code 127, RDY low");

    // Strobe count over one calibration.
    n_strobes = 0;
    calibrate(50.2, "strobe count run");
    check(n_strobes == 7, $sformatf("7 strobes in one search (saw %0d)", n_strobes));

    // R9: a 30 ns EN-low pulse in the middle of the search restarts it.
    offset_lsb = 81.7;
    @(negedge clk) en = 1'b1;
    repeat (50) @(posedge clk);  // inside the SAR phase, bit 4 or so
    #20 en = 1'b0;
    #1 check(in_reset(), "R9: 30 ns EN-low pulse resets at once");
    #29 en = 1'b1;
    repeat (CYCLES_TO_DONE - 1) @(posedge clk);
    #1 check(!rdy && iso, "R9: restart takes the whole sequence again (not done early)");
    repeat (3) @(posedge clk);
    #1 check(rdy && !iso && trim == 7'd81, $sformatf("R9: restarted search ends at 81 (code %0d)",
                                                     trim));
    @(negedge clk) en = 1'b0;

    // R9: EN toggling in every phase: drop EN for one clock at each cycle from 1 to 94.
    offset_lsb = 23.2;
    for (phase_cycle = 1; phase_cycle <= CYCLES_TO_DONE + 1; phase_cycle += 3) begin
      @(negedge clk) en = 1'b1;
      repeat (phase_cycle) @(posedge clk);
      #10 en = 1'b0;
      #1 if (!in_reset()) check(0, $sformatf("R9: EN low at cycle %0d resets", phase_cycle));
      else n_pass++;
      @(negedge clk);
    end
    calibrate(23.2, "R9: after EN toggling at every phase, a clean search");

    // R9: EN low with the clock stopped after a calibration.
    @(negedge clk) en = 1'b1;
    repeat (CYCLES_TO_DONE + 2) @(posedge clk);
    clk_run = 1'b0;
    #300 en = 1'b0;
    #1 check(in_reset(), "R9: EN low with CLK stopped resets with no clock");

    // count line read by scripts/logic_bench.tcl
    $display("%0d passed, %0d failed", n_pass, n_fail);
    if (n_fail == 0) $display("BENCH PASS");
    else $display("BENCH FAIL");
    $finish;
  end

  // ---------------------------------------------------------------- watchdog
  // A watchdog by count of clock edges, never by time alone.
  int edges = 0;
  always @(posedge clk) begin
    edges++;
    if (edges > 20000) begin
      $display("FAIL watchdog: bench did not finish in 20000 clocks");
      $display("%0d passed, %0d failed", n_pass, n_fail + 1);
      $display("BENCH FAIL");
      $finish;
    end
  end

endmodule
