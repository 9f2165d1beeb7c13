`timescale 1ns / 1ps

module reset_harness #(
    parameter bit START_HIGH = 1'b0,
    parameter int SEED = 1
) (
    input  logic clk,
    output int   checks,
    output int   unknowns,
    output logic finished
);

  localparam int SEARCH_CLOCKS = 144;
  localparam int RESETS_IN_SEARCH = 6;
  localparam int RESETS_AFTER_DONE = 2;

  logic       rst_n = START_HIGH;
  logic       cmp = 1'bx;  // latch state unknown until its first decision
  logic [4:0] code;
  logic       strobe;
  logic       ramp_rst;
  logic       plate_rst;
  logic       hold;
  logic       tune_en;
  logic       done;
  logic       armed = 1'b0;
  int         seed = SEED;
  string      start = START_HIGH ? "high" : "low";

  tune_sar dut (.*);

  initial begin
    checks = 0;
    unknowns = 0;
    finished = 1'b0;
  end

  // COMPARATOR
  always @(posedge strobe) cmp <= #3 1'($random(seed));

  // CHECKS
  task automatic check(input string where);
    checks += 1;
    if ($isunknown(code)) report(where, "code");
    if ($isunknown(strobe)) report(where, "strobe");
    if ($isunknown(ramp_rst)) report(where, "ramp_rst");
    if ($isunknown(plate_rst)) report(where, "plate_rst");
    if ($isunknown(hold)) report(where, "hold");
    if ($isunknown(tune_en)) report(where, "tune_en");
    if ($isunknown(done)) report(where, "done");
  endtask

  task automatic report(input string where, input string name);
    unknowns += 1;
    if (unknowns <= 20) $display("unknown %s %s at %t, rst_n starting %s", name, where, $realtime, start);
  endtask

  always @(negedge clk) if (armed) check("in a clock");

  // RESET SEQUENCES
  // Power-up: checked from the first rising clock with rst_n low (Icarus misses a negedge at time 0) or 1 ns after rst_n falls.
  task automatic assert_reset();
    #(1 + $unsigned($random(seed)) % 30 + ($random(seed) & 1) * 31.25);
    rst_n = 1'b0;
    #1 check("after rst_n fell");
    repeat (1 + $unsigned($random(seed)) % 4) @(negedge clk);
    rst_n = 1'b1;
    #1 check("after rst_n rose");
  endtask

  initial begin
    if (START_HIGH) begin
      repeat (2 + $unsigned($random(seed)) % 3) @(posedge clk);
      assert_reset();
    end else begin
      @(posedge clk);
      #1 check("on the first clock");
      @(negedge clk) rst_n = 1'b1;
    end
    armed = 1'b1;

    repeat (RESETS_IN_SEARCH) begin
      repeat ($unsigned($random(seed)) % SEARCH_CLOCKS) @(posedge clk);
      assert_reset();
    end

    repeat (RESETS_AFTER_DONE) begin
      wait (done === 1'b1);
      repeat ($unsigned($random(seed)) % 40) @(posedge clk);
      assert_reset();
    end

    wait (done === 1'b1);
    repeat (8) @(posedge clk);
    finished = 1'b1;
  end

endmodule


module reset_tb;

  localparam real CLOCK_NS = 62.5;
  localparam int WATCHDOG_CLOCKS = 4000;

  logic clk = 1'b0;
  int   checks_low, checks_high;
  int   unknowns_low, unknowns_high;
  logic finished_low, finished_high;

  always #(CLOCK_NS / 2) clk = !clk;

  reset_harness #(.START_HIGH(1'b0), .SEED(17)) low_at_start (
      .clk(clk), .checks(checks_low), .unknowns(unknowns_low), .finished(finished_low));
  reset_harness #(.START_HIGH(1'b1), .SEED(29)) high_at_start (
      .clk(clk), .checks(checks_high), .unknowns(unknowns_high), .finished(finished_high));

  initial begin
    $timeformat(-9, 2, " ns", 0);
    fork
      wait (finished_low === 1'b1 && finished_high === 1'b1);
      begin
        repeat (WATCHDOG_CLOCKS) @(posedge clk);
        $fatal(1, "reset sequences did not finish in %0d clocks", WATCHDOG_CLOCKS);
      end
    join_any
    $display("reset checks = %0d", checks_low + checks_high);
    $display("unknown outputs = %0d", unknowns_low + unknowns_high);
    if (unknowns_low + unknowns_high != 0) $fatal(1, "unknown outputs after reset");
    $finish;
  end

endmodule
