// Wake sequencer testbench

`timescale 1ns / 1ps

module tb_wake_seq;

  localparam int HalfPeriod = 250;

  logic clk = 1'b0;
  logic clk_run = 1'b0;
  logic rst_n;
  logic en = 1'b0;
  logic pg_raw = 1'b0;
  logic [3:0] trim = 4'b0110;
  logic en_bias, en_loop, pgood;
  logic [3:0] trim_q;

  int failures = 0;
  int reset_unknowns = 0;
  bit reset_seen = 1'b0;
  int clk_edges = 0;

  wake_seq dut (.*);

  localparam int Bias = 0, Loop = 1, Good = 2;
  wire [2:0] outs = {pgood, en_loop, en_bias};
  string names[3] = '{"en_bias", "en_loop", "pgood"};
  int glitch_widths[2] = '{20, 31};

  // Run a clock that can be held
  initial forever begin
    #HalfPeriod;
    if (clk_run) clk = ~clk;
  end

  always @(posedge clk) clk_edges++;

  // Flag x or z on the outputs once reset has been applied
  initial forever begin
    #10;
    // Test each vector alone, because Icarus 13 can report a concatenation
    // of known bits as unknown.
    if (reset_seen && ($isunknown(outs) || $isunknown(trim_q))) begin
      reset_unknowns++;
      $display("  %t: unknown outputs %b, trim_q %b", $realtime, outs, trim_q);
    end
  end

  function automatic void check(input bit ok, input string what);
    if (ok) begin
      $display("  ok    %s", what);
    end else begin
      failures++;
      $display("  FAIL  %s (at %t)", what, $realtime);
    end
  endfunction

  // Count edges until an output reaches a level
  task automatic expect_edges(input int idx, input logic level, input int want, input string why);
    int n = 0;
    while (outs[idx] !== level && n <= want + 4) begin
      @(posedge clk);
      #1;
      n++;
    end
    check(n == want, $sformatf("%s %s after %0d edges, want %0d (%s)",
                               names[idx], level ? "rises" : "falls", n, want, why));
  endtask

  // Require an output to stay low for some edges
  task automatic expect_low(input int idx, input int edges, input string why);
    bit seen = 1'b0;
    repeat (edges) begin
      @(posedge clk);
      #1;
      if (outs[idx] !== 1'b0) seen = 1'b1;
    end
    check(!seen, $sformatf("%s stays low for %0d edges (%s)", names[idx], edges, why));
  endtask

  // Move to just after a rising edge, then to mid-cycle
  task automatic mid_cycle();
    @(posedge clk);
    #(HalfPeriod / 2);
  endtask

  // Require every output low
  task automatic all_low(input string why);
    check(outs === 3'b000, $sformatf("all outputs 0, got %b (%s)", outs, why));
  endtask

  // Require trim_q to hold a code for some edges
  task automatic expect_trim(input logic [3:0] code, input int edges, input string why);
    bit moved = 1'b0;
    repeat (edges) begin
      @(posedge clk);
      #1;
      if (trim_q !== code) moved = 1'b1;
    end
    check(!moved && trim_q === code,
          $sformatf("trim_q holds %b for %0d edges, ends at %b (%s)", code, edges, trim_q, why));
  endtask

  // Follow en_bias and trim_q over the two synchroniser edges after EN rises
  task automatic expect_sample(input logic [3:0] held, input logic [3:0] code, input string why);
    @(posedge clk);
    #1;
    check(en_bias === 1'b0 && trim_q === held,
          $sformatf("first edge: en_bias %b, trim_q %b, want 0 and %b (%s)", en_bias, trim_q, held, why));
    @(posedge clk);
    #1;
    check(en_bias === 1'b1 && trim_q === code,
          $sformatf("second edge: en_bias %b, trim_q %b, want 1 and %b (%s)", en_bias, trim_q, code, why));
  endtask

  // Wake with pg_raw rising after en_loop
  // TRIM moves to the next code just after the en_bias edge, so a register
  // that loads one edge late takes the wrong code.
  task automatic wake(input logic [3:0] held, input logic [3:0] code, input logic [3:0] next,
                      input string why);
    mid_cycle();
    en = 1'b1;
    expect_sample(held, code, why);
    trim = next;
    check(en_loop === 1'b0 && pgood === 1'b0, "en_loop and pgood still low");
    expect_edges(Loop, 1'b1, 32, why);
    #(HalfPeriod);
    pg_raw = 1'b1;
    expect_edges(Good, 1'b1, 34, why);
    check(trim_q === code, $sformatf("trim_q still %b with TRIM at %b, got %b", code, next, trim_q));
  endtask

  initial begin
    $timeformat(-6, 3, " us", 0);
    $display("wake_seq testbench");

    // Reset with EN and pg_raw high and the clock running
    $display("reset");
    en = 1'b1;
    pg_raw = 1'b1;
    clk_run = 1'b1;
    #1;
    rst_n = 1'b0;
    reset_seen = 1'b1;
    #1;
    all_low("right after RST_N falls");
    check(trim_q === 4'b1000, $sformatf("trim_q 1000 right after RST_N falls, got %b", trim_q));
    repeat (4) @(posedge clk);
    #1;
    all_low("RST_N held low, clock running");
    check(trim_q === 4'b1000, $sformatf("trim_q 1000 with RST_N held low and EN high, got %b", trim_q));
    en = 1'b0;
    pg_raw = 1'b0;
    mid_cycle();
    rst_n = 1'b1;
    expect_low(Bias, 4, "reset released with EN low");
    check(trim_q === 4'b1000, $sformatf("trim_q 1000 after release with EN low, got %b", trim_q));

    // Wake normally, taking the code set before EN
    $display("wake");
    mid_cycle();
    trim = 4'b0010;
    expect_trim(4'b1000, 3, "TRIM changed with EN low");
    wake(4'b1000, 4'b0010, 4'b1011, "first wake");

    // Drop pg_raw and restart the count
    $display("pg_raw drop");
    mid_cycle();
    pg_raw = 1'b0;
    expect_edges(Good, 1'b0, 3, "two-flop synchroniser, then register");
    check(en_bias === 1'b1 && en_loop === 1'b1, "enables held through pg_raw drop");
    repeat (5) @(posedge clk);
    #(HalfPeriod / 2);
    pg_raw = 1'b1;
    expect_edges(Good, 1'b1, 34, "count restarted from zero");

    // Glitch pg_raw for less than the hold
    $display("pg_raw glitches");
    mid_cycle();
    pg_raw = 1'b0;
    expect_edges(Good, 1'b0, 3, "drop before glitches");
    foreach (glitch_widths[i]) begin
      int width;
      width = glitch_widths[i];
      repeat (4) @(posedge clk);
      #(HalfPeriod / 2);
      pg_raw = 1'b1;
      repeat (width) @(posedge clk);
      #(HalfPeriod / 2);
      pg_raw = 1'b0;
      expect_low(Good, 40, $sformatf("pg_raw high for %0d cycles", width));
    end
    mid_cycle();
    pg_raw = 1'b1;
    repeat (32) @(posedge clk);
    #(HalfPeriod / 2);
    pg_raw = 1'b0;
    expect_edges(Good, 1'b1, 2, "pg_raw high for exactly 32 cycles");
    expect_edges(Good, 1'b0, 1, "and falls after it");
    mid_cycle();
    pg_raw = 1'b1;
    expect_edges(Good, 1'b1, 34, "good again");
    check(trim_q === 4'b0010, $sformatf("trim_q still 0010 through the pg_raw cases, got %b", trim_q));

    // Re-wake after 30 us low, pg_raw held high throughout
    $display("re-wake after 30 us");
    mid_cycle();
    en = 1'b0;
    #1;
    all_low("EN falls, no clock edge needed");
    check(trim_q === 4'b0010, $sformatf("trim_q still 0010 as EN falls, got %b", trim_q));
    #30000;
    all_low("EN low for 30 us");
    check(trim_q === 4'b0010, $sformatf("trim_q still 0010 after 30 us of EN low, got %b", trim_q));
    #(HalfPeriod / 2);
    en = 1'b1;
    expect_sample(4'b0010, 4'b1011, "re-wake takes the code changed while enabled");
    trim = 4'b0101;
    expect_edges(Loop, 1'b1, 32, "re-wake");
    expect_edges(Good, 1'b1, 32, "re-wake, hold counts from en_loop");

    // Drop EN with the clock stopped
    $display("EN low with CLK stopped");
    mid_cycle();
    clk_run = 1'b0;
    #(4 * HalfPeriod);
    begin
      int edges_before;
      edges_before = clk_edges;
      en = 1'b0;
      #5;
      all_low("EN falls with CLK stopped");
      #20000;
      en = 1'b1;
      #20000;
      all_low("EN high again, CLK still stopped");
      check(trim_q === 4'b1011, $sformatf("trim_q still 1011 with CLK stopped, got %b", trim_q));
      check(clk_edges == edges_before, "no clock edge while stopped");
    end
    #(HalfPeriod / 2);
    clk_run = 1'b1;
    expect_sample(4'b1011, 4'b0101, "clock restarted");
    expect_edges(Loop, 1'b1, 32, "clock restarted");
    expect_edges(Good, 1'b1, 32, "clock restarted");

    // Toggle EN
    $display("EN toggles");
    mid_cycle();
    en = 1'b0;
    trim = 4'b1110;
    mid_cycle();
    en = 1'b1;
    #(2 * HalfPeriod);
    en = 1'b0;
    expect_low(Bias, 6, "EN high for one edge");
    check(trim_q === 4'b0101, $sformatf("trim_q still 0101 after EN high for one edge, got %b", trim_q));
    mid_cycle();
    en = 1'b1;
    expect_sample(4'b0101, 4'b1110, "toggle before en_loop");
    repeat (10) @(posedge clk);
    #(HalfPeriod / 2);
    en = 1'b0;
    #(HalfPeriod / 4);
    all_low("short EN low before en_loop");
    en = 1'b1;
    expect_edges(Bias, 1'b1, 2, "after short EN low");
    expect_edges(Loop, 1'b1, 32, "after short EN low, wait restarted");
    repeat (20) @(posedge clk);
    #(HalfPeriod / 2);
    en = 1'b0;
    #(HalfPeriod / 4);
    all_low("short EN low during the hold");
    en = 1'b1;
    expect_edges(Bias, 1'b1, 2, "after EN low during the hold");
    expect_edges(Loop, 1'b1, 32, "after EN low during the hold");
    expect_edges(Good, 1'b1, 32, "after EN low during the hold, hold restarted");

    // Reset while good, clock stopped
    $display("reset while good");
    mid_cycle();
    clk_run = 1'b0;
    #(HalfPeriod);
    rst_n = 1'b0;
    #1;
    all_low("RST_N falls with CLK stopped");
    check(trim_q === 4'b1000, $sformatf("trim_q 1000 as RST_N falls with CLK stopped, got %b", trim_q));
    trim = 4'b0011;
    #(HalfPeriod);
    clk_run = 1'b1;
    repeat (3) @(posedge clk);
    #1;
    all_low("RST_N held low");
    check(trim_q === 4'b1000, $sformatf("trim_q 1000 with RST_N held low, got %b", trim_q));
    #(HalfPeriod / 2);
    rst_n = 1'b1;
    expect_sample(4'b1000, 4'b0011, "RST_N released with EN high");
    expect_edges(Loop, 1'b1, 32, "RST_N released with EN high");
    expect_edges(Good, 1'b1, 32, "RST_N released with EN high");

    // Report
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish(0);
  end

endmodule
