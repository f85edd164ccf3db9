// harness_check: the window of tests/fsm/fsm_harness.sv against a known answer (run by
// tests/fsm/test_fsm_measure.py). Two FSMs start together; when their RSTI rises, the first
// window is written as cocotb writes it (just after the next rising edge of CLK):
//   A: 2049 ones, with win[0] = win[4095] = 1  -> d = +2: the MSB overshoots and is cleared
//   B: 2048 ones                               -> d = 0, a tie: the MSB is kept
// After the first decision the codes are A 010000 (16) and B 110000 (48). A window counted
// one sample early (the sample during RSTI, 0, instead of win[4095]) reads a tie for A too.

`timescale 1ns / 1ps

module harness_check;
  logic [1:0] start = 2'b00, rdy = 2'b11, stuck0 = 2'b00, stuck1 = 2'b00;
  logic       rst_cmd = 1'b0;
  wire        clk, rst_n, req, done_req;
  wire [31:0] cyc;
  wire [1:0]  rose, done_rose, cal, rsti, done;
  wire [11:0] trim;

  fsm_harness #(.N(2)) h (.*);

  // ones at 0 and 4095 and at even places from 2 on, n in all
  function automatic logic [4095:0] pattern(input integer n);
    logic [4095:0] w;
    w = '0;
    w[0] = 1'b1;
    w[4095] = 1'b1;
    for (int k = 0; k < n - 2; k++) w[2 + 2 * k] = 1'b1;
    return w;
  endfunction

  initial #(20000 * 976.562) begin
    $display("harness_check: no decision within 20,000 cycles");
    $finish;
  end

  initial begin
    // BS toggles during the settle (the FSM waits for 64 cycles of a live bitstream)
    h.g[0].win = {2048{2'b01}};
    h.g[1].win = {2048{2'b01}};
    @(posedge rst_n);
    repeat (2) @(posedge clk);
    #1 start = 2'b11;
    @(posedge rsti[0]);
    @(posedge clk);
    #1;
    h.g[0].win = pattern(2049);
    h.g[1].win = pattern(2048);
    $display("ones_A = %0d", $countones(h.g[0].win));
    $display("ones_B = %0d", $countones(h.g[1].win));
    @(negedge rsti[0]);
    @(posedge rsti[0]);                      // the first decision is taken
    #1;
    $display("first_decision_A = %0d", trim[5:0]);
    $display("first_decision_B = %0d", trim[11:6]);
    $finish;
  end
endmodule
