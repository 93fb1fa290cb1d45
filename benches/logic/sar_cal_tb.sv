`timescale 1ns / 1ps
module sar_cal_tb;
  localparam real STEP = 5.0;          // mV per code at the differential output
  localparam real TAU  = 10.0;         // ns, settling of Vdiff after a code change
  localparam real WAKE = 50000.0;      // ns, the channel's wake time after en rises
  localparam int  WAKE_CYCLES = 1024;

  logic clk = 1'b0, rst_n = 1'b0, cmp = 1'b0, en = 1'b0;
  logic [4:0] code;
  logic half, cmp_en, done;
  sar_cal dut (.clk, .rst_n, .en, .cmp, .code, .half, .cmp_en, .done);

  // 20 MHz, rising edges at 25 ns + k * 50 ns
  always #25 clk = ~clk;

  // behavioural channel, settling with TAU; parked at 0 V while en is low and until it has
  // woken, so that a search in that time ends at code 31
  real v16 = 0.0, vdiff = 0.0, target;
  realtime en_rose = 0.0;
  always @(posedge en) en_rose = $realtime;
  always #1 begin
    target = v16 + (real'(code) - 16.0) * STEP - (half ? STEP / 2.0 : 0.0);
    if (!en || $realtime - en_rose < WAKE) target = 0.0;
    vdiff = vdiff + (target - vdiff) * (1.0 - $exp(-1.0 / TAU));
  end

  // comparator on the falling edge
  int fires_without_half = 0;
  always @(negedge clk) if (cmp_en) begin
    cmp <= (vdiff > 0.0);
    if (!half) fires_without_half++;
  end

  int failures = 0;
  task automatic fail(input string what);
    failures++;
    $display("FAIL %s", what);
  endtask

  // rising edge count
  int edges = 0;
  always @(posedge clk) edges++;

  // expected final code
  function automatic int expected_code(input real v);
    int best = 0;
    for (int c = 0; c < 32; c++)
      if (v + (c - 16) * STEP < STEP / 2.0) best = c;
    return best;
  endfunction

  task automatic check_reset_state(input string when);
    if (code !== 5'd16 || half !== 1'b0 || cmp_en !== 1'b0 || done !== 1'b0)
      fail($sformatf("%s: reset state code=%0d half=%b cmp_en=%b done=%b", when, code, half, cmp_en, done));
  endtask

  // one calibration from a release
  task automatic run_search(input real v, input string tag);
    int e0, at_done, exp_code, c_final;
    real residual;
    v16 = v;
    fires_without_half = 0;
    @(negedge clk); #5;                  // release away from a rising edge
    rst_n = 1'b1;
    e0 = edges;
    fork
      begin wait (done === 1'b1); end
      begin repeat (64) @(posedge clk); end
    join_any
    disable fork;
    // on the routed netlist done can rise a few steps ahead of the code's buffers
    #1;
    if (done !== 1'b1) begin
      fail($sformatf("%s: done not raised within 64 cycles", tag));
      return;
    end
    at_done = edges - e0;
    if (at_done != 18) fail($sformatf("%s: done after %0d rising edges, expected 18", tag, at_done));
    if (cmp_en !== 1'b0) fail($sformatf("%s: cmp_en high after done", tag));
    if (half !== 1'b0) fail($sformatf("%s: half high after done", tag));
    if (fires_without_half != 0) fail($sformatf("%s: comparator fired %0d times without the half step", tag, fires_without_half));
    exp_code = expected_code(v);
    c_final = code;
    if (c_final != exp_code) fail($sformatf("%s: v16=%0.2f mV final code %0d, expected %0d", tag, v, c_final, exp_code));
    residual = v + (c_final - 16) * STEP;
    if (exp_code > 0 && exp_code < 31 && (residual > STEP / 2.0 || residual < -STEP / 2.0))
      fail($sformatf("%s: residual %0.2f mV beyond 1/2 LSB", tag, residual));
    repeat (20) @(posedge clk);
    if (code != c_final || done !== 1'b1 || cmp_en !== 1'b0) fail($sformatf("%s: code or flags moved after done", tag));
  endtask

  // rising edges from en rising to done: two through the synchroniser, the wake count, then a
  // search of 15 edges after its first
  localparam int WAKE_DONE = 2 + WAKE_CYCLES + 15;

  // done, the code and the comparator held while asleep
  task automatic check_asleep(input int cycles, input logic [4:0] held, input string tag);
    repeat (cycles) begin
      @(posedge clk); #1;
      if (done !== 1'b0 || cmp_en !== 1'b0 || half !== 1'b0 || code !== held)
        fail($sformatf("%s: asleep code=%0d half=%b cmp_en=%b done=%b, expected code %0d", tag, code, half,
                       cmp_en, done, held));
    end
  endtask

  // en rises; done must stay low through the wake count and rise on the edge given
  task automatic wake_then_done(input real v, input int expected_edge, input string tag);
    int e0, at_done, exp_code;
    @(negedge clk); #5 en = 1'b1;
    e0 = edges;
    fork
      begin wait (done === 1'b1); end
      begin repeat (expected_edge + 64) @(posedge clk); end
    join_any
    disable fork;
    #1;
    if (done !== 1'b1) begin
      fail($sformatf("%s: done not raised within %0d cycles of en rising", tag, expected_edge + 64));
      return;
    end
    at_done = edges - e0;
    if (at_done != expected_edge) fail($sformatf("%s: done %0d rising edges after en, expected %0d", tag, at_done, expected_edge));
    exp_code = expected_code(v);
    if (code != exp_code) fail($sformatf("%s: v16=%0.2f mV final code %0d, expected %0d", tag, v, code, exp_code));
  endtask

  // no edge of the gated clock while asleep: only the synchroniser runs
  int gated_edges = 0;
  logic counting = 1'b0;
`ifndef GATES
  always @(posedge dut.gclk) if (counting) gated_edges++;
`endif

  real offsets[$] = '{0.0, -2.0, 2.0, -2.4, 2.4, 2.6, -2.6, 7.4, -7.6, 12.0, -12.0, 30.0, -30.0,
                      41.3, -47.9, 77.0, -77.0, 79.9, -80.1, 120.0, -120.0};
  int n_checked = 0;

  initial begin
    // power-up: en low, reset held while cmp toggles
    repeat (10) begin
      @(posedge clk); cmp = ~cmp; #1 check_reset_state("reset held");
    end
    @(negedge clk); en = 1'b1;
    repeat (WAKE_CYCLES + 40) @(posedge clk);
    check_reset_state("reset held through the wake count");

    foreach (offsets[i]) begin
      rst_n = 1'b0; #3; check_reset_state("reset asserted");
      repeat (3) @(posedge clk);
      run_search(offsets[i], $sformatf("search %0d", i));
      n_checked++;
    end

    // reset at points of a search, then a clean search
    for (int k = 2; k <= 17; k += 3) begin
      rst_n = 1'b0; #3;
      repeat (2) @(posedge clk);
      v16 = 23.0;
      @(negedge clk); #5 rst_n = 1'b1;
      repeat (k) @(posedge clk);
      #7 rst_n = 1'b0;
      #1 check_reset_state($sformatf("reset after %0d edges of a search", k));
      repeat (4) @(posedge clk);
      check_reset_state($sformatf("reset held after %0d edges of a search", k));
      run_search(-18.0, $sformatf("search after reset at edge %0d", k));
      n_checked++;
    end

    // a reset while asleep: done stays low, the search follows the wake count
    v16 = 9.0;
    @(negedge clk); en = 1'b0;
    repeat (3) @(posedge clk);
    #1 counting = 1'b1;
    check_asleep(20, code, "asleep after a calibration");
    // the reset holds the gate open until the edge after its release
    counting = 1'b0;
    rst_n = 1'b0; #3; check_reset_state("reset while asleep");
    @(negedge clk); #5 rst_n = 1'b1;
    check_asleep(3, 5'd16, "released while asleep");
    #1 counting = 1'b1;
    check_asleep(100, 5'd16, "released while asleep");
    counting = 1'b0;
    v16 = 31.0;
    wake_then_done(31.0, WAKE_DONE, "reset while asleep, then wake");
    n_checked++;

    // en falls in the middle of a search, which starts over after the wake count
    rst_n = 1'b0; #3;
    repeat (2) @(posedge clk);
    v16 = -13.0;
    @(negedge clk); #5 rst_n = 1'b1;
    repeat (9) @(posedge clk);
    #7 en = 1'b0;
    repeat (3) @(posedge clk);
    #1 counting = 1'b1;
    check_asleep(200, code, "en fallen mid-search");
    counting = 1'b0;
    wake_then_done(-13.0, WAKE_DONE, "en fallen mid-search, then wake");
    n_checked++;

    // reset released 1 us after en rises: the search still waits for the count
    v16 = 4.0;
    @(negedge clk); en = 1'b0;
    rst_n = 1'b0;
    repeat (50) @(posedge clk);
    fork
      wake_then_done(4.0, WAKE_DONE, "release 1 us after en rises");
      begin #1000 rst_n = 1'b1; end
    join
    n_checked++;

    // a calibrated channel asleep and awake again: done returns with the code, no search
    begin
      logic [4:0] kept;
      kept = code;
      @(negedge clk); en = 1'b0;
      repeat (3) @(posedge clk);
      #1 counting = 1'b1;
      check_asleep(50, kept, "asleep after the release case");
      counting = 1'b0;
      fires_without_half = 0;
      v16 = 40.0;
      wake_then_done(4.0, 2 + WAKE_CYCLES, "calibrated, asleep and awake again");
      if (code !== kept) fail($sformatf("code %0d after waking, kept %0d", code, kept));
    end

`ifndef GATES
    if (gated_edges != 0) fail($sformatf("%0d edges of the gated clock while asleep", gated_edges));
`endif

    $display("searches checked = %0d", n_checked);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #2000000;
    $display("FAIL time-out");
    $display("failures = %0d", failures + 1);
    $finish;
  end
endmodule
