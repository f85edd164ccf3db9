// tb_reset: the reset test of rtl/cal_fsm.sv (Icarus, plain SystemVerilog; run by
// benches/fsm_bench.py). It fails on any unknown (x or z) output.
//
// rst_n is unknown at time zero, falls at 1 ns (the FSM's flops hold x until then), rises
// 2.6 cycles later between clock edges. From the first clock edge after rst_n falls, every
// edge of CLK checks trim, cal, rsti, done, fail and ovl for x and z: during reset, then
// through a whole calibration (plain mode, RDY late, a first-order loop standing in for the
// modulator), an overload while converting (BS held at 1: ovl must rise), then through an
// asynchronous reset in the middle of a window of a second start (fine mode) and a third
// start (fine mode). It prints one line per check, "check NAME: ok" or "check NAME: FAIL
// (...)", and "reset_test_end" last.

`timescale 1ns / 1ps

module tb_reset;
  localparam real PERIOD = 976.562;            // CLK, 1.024 MHz

  logic       clk = 1'b1;
  logic       rst_n;                           // unknown until 1 ns
  logic       start = 1'b0, fine = 1'b0, rdy = 1'b0, bs = 1'b0, hold = 1'b0;
  wire  [5:0] trim;
  wire        cal, rsti, done, fail, ovl;

  cal_fsm dut (.clk(clk), .rst_n(rst_n), .start(start), .fine(fine), .bs(bs), .rdy(rdy),
               .trim(trim), .cal(cal), .rsti(rsti), .done(done), .fail(fail), .ovl(ovl));

  always #(PERIOD / 2) clk = ~clk;

  // Stand-in modulator: a first-order loop on offset plus trim (4 mV offset, 0.8 mV LSB,
  // in units of VREF = 1.2 V), reset by RSTI, deciding on CLK's rising edge; hold = 1
  // holds BS at 1 (an overload).
  real acc = 0.0;
  real x;
  always @(posedge clk) begin
    x = (0.004 + (trim - 31.5) * 0.0008) / 1.2;
    if (rsti === 1'b1) acc = 0.0;
    else acc = acc + x - (bs ? 1.0 : -1.0);
    bs <= hold | (acc >= 0.0);
  end

  // Checks: unknown outputs counted on every edge of CLK in each phase
  integer phase = 0;                           // 0 none, 1 in reset, 2 after, 3 mid-run reset
  integer unknown[1:3];
  integer edges[1:3];
  initial for (int p = 1; p <= 3; p++) begin unknown[p] = 0; edges[p] = 0; end
  always @(clk) begin
    if (phase > 0) begin
      edges[phase] = edges[phase] + 1;
      // the reduction XOR is x when any bit is x or z (Icarus 13's $isunknown of a
      // concatenation of nets returns 1 with every bit known, so it is not used)
      if ((^{trim, cal, rsti, done, fail, ovl}) === 1'bx) begin
        unknown[phase] = unknown[phase] + 1;
        if (unknown[phase] <= 3)
          $display("unknown output at %0t ns (phase %0d): trim=%b cal=%b rsti=%b done=%b fail=%b ovl=%b",
                   $time, phase, trim, cal, rsti, done, fail, ovl);
      end
    end
  end

  task automatic report(input string name, input integer bad, input string why);
    if (bad == 0) $display("check %s: ok", name);
    else $display("check %s: FAIL (%0d %s)", name, bad, why);
  endtask

  integer done_rises = 0;
  logic   ovl_seen;
  integer wrong_values = 0;
  always @(posedge done) done_rises = done_rises + 1;

  initial begin
    #1 rst_n = 1'b0;
    @(posedge clk) phase = 1;
    #(2 * PERIOD + 100) rst_n = 1'b1;
    phase = 2;
    if (trim !== 6'b100000 || cal !== 1'b0 || rsti !== 1'b0 || done !== 1'b0
        || fail !== 1'b0 || ovl !== 1'b0)
      wrong_values = wrong_values + 1;
    #(3 * PERIOD) start = 1'b1;
    #(2 * PERIOD) start = 1'b0;
    #(100 * PERIOD) rdy = 1'b1;                // RDY late: the search waits for it
    #(24700 * PERIOD);
    hold = 1'b1;                               // an overload while converting
    #(100 * PERIOD);
    ovl_seen = ovl;
    hold = 1'b0;
    report("search_ends", (done_rises == 1 && done === 1'b1 && cal === 1'b0
                           && fail === 1'b0 && ovl_seen === 1'b1) ? 0 : 1,
           "search did not end with DONE once, FAIL 0, and ovl on an overload");
    fine = 1'b1;
    start = 1'b1;
    #(2 * PERIOD) start = 1'b0;
    #(5000.3 * PERIOD) rst_n = 1'b0;           // asynchronous, inside the second window
    #1 phase = 3;
    if (trim !== 6'b100000 || cal !== 1'b0 || rsti !== 1'b0 || done !== 1'b0
        || fail !== 1'b0 || ovl !== 1'b0)
      wrong_values = wrong_values + 1;
    #(2 * PERIOD) rst_n = 1'b1;
    #(3 * PERIOD) start = 1'b1;
    #(2 * PERIOD) start = 1'b0;
    #(9000 * PERIOD);
    report("during_reset", unknown[1], "edges with an unknown output");
    report("after_reset", unknown[2], "edges with an unknown output");
    report("mid_run_reset", unknown[3], "edges with an unknown output");
    report("reset_values", wrong_values,
           "resets leaving other than trim 100000, cal rsti done fail ovl 0");
    report("edges_seen", (edges[1] > 2 && edges[2] > 49200 && edges[3] > 17000) ? 0 : 1,
           "phase with too few clock edges checked");
    $display("reset_test_end");
    $finish;
  end
endmodule
