// harness_check: the window of tests/fsm/fsm_harness.sv and the FSM's two decisions against
// known answers (run by tests/fsm/test_fsm_measure.py). Four FSMs start together; when their
// RSTI rises, the first window is written as cocotb writes it (just after the next rising
// edge of CLK):
//   A (plain): 2049 ones, with win[0] = win[4095] = 1  -> d = +2: the MSB overshoots, cleared
//   B (plain): 2048 ones                               -> d = 0, a tie: the MSB is kept
//   C (fine):  fine_pattern(375): S2 = FINE_T + 2      -> beyond +FINE_T: cleared
//   D (fine):  fine_pattern(374): S2 = FINE_T = 2,796  -> a tie: kept
// fine_pattern(m): ones at the even places 0..4094 (2048 ones, d = 0; Q = sum over the ones
// of 4096 - place = 4,196,352, S2 = 2 Q - 4096 x 4097/2 = +2,048), then the ones at 2, 4, ..,
// 2m each moved one place earlier (Q + m). C and D read d = 0, a tie of the plain count:
// only the fine decision clears C's MSB.
// After the first decision the codes are A 010000 (16), B 110000 (48), C 16, D 48. A window
// counted one sample early (the sample during RSTI, 0, instead of win[4095]) reads a tie for A
// too; a running sum taken one sample late, or its weights reversed, moves C and D.

`timescale 1ns / 1ps

module harness_check;
  logic [3:0] start = 4'b0000, fine = 4'b1100, rdy = 4'b1111, stuck0 = 4'b0000;
  logic [3:0] stuck1 = 4'b0000, rewind = 4'b0000;
  logic       rst_cmd = 1'b0;
  wire        clk, rst_n, req, done_req;
  wire [31:0] cyc;
  wire [3:0]  rose, done_rose, cal, rsti, done, fail, ovl;
  wire [23:0] trim;

  fsm_harness #(.N(4)) h (.*);

  // ones at 0 and 4095 and at even places from 2 on, n in all
  function automatic logic [4095:0] pattern(input integer n);
    logic [4095:0] w;
    w = '0;
    w[0] = 1'b1;
    w[4095] = 1'b1;
    for (int k = 0; k < n - 2; k++) w[2 + 2 * k] = 1'b1;
    return w;
  endfunction

  function automatic logic [4095:0] fine_pattern(input integer m);
    logic [4095:0] w;
    w = '0;
    for (int k = 0; k < 2048; k++) w[2 * k] = 1'b1;
    for (int k = 1; k <= m; k++) begin
      w[2 * k] = 1'b0;
      w[2 * k - 1] = 1'b1;
    end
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
    h.g[2].win = {2048{2'b01}};
    h.g[3].win = {2048{2'b01}};
    @(posedge rst_n);
    repeat (2) @(posedge clk);
    #1 start = 4'b1111;
    @(posedge rsti[0]);
    @(posedge clk);
    #1;
    h.g[0].win = pattern(2049);
    h.g[1].win = pattern(2048);
    h.g[2].win = fine_pattern(375);
    h.g[3].win = fine_pattern(374);
    $display("ones_A = %0d", $countones(h.g[0].win));
    $display("ones_B = %0d", $countones(h.g[1].win));
    $display("ones_C = %0d", $countones(h.g[2].win));
    $display("ones_D = %0d", $countones(h.g[3].win));
    @(negedge rsti[0]);
    @(posedge rsti[0]);                      // the first decision is taken
    #1;
    $display("first_decision_A = %0d", trim[5:0]);
    $display("first_decision_B = %0d", trim[11:6]);
    $display("first_decision_C = %0d", trim[17:12]);
    $display("first_decision_D = %0d", trim[23:18]);
    $finish;
  end
endmodule
