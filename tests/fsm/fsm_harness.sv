// fsm_harness: N calibration FSMs side by side, each with a modulator stand-in that plays a
// window of bits from a memory (the bench of rtl/cal_fsm.sv; cocotb drives it, see
// tests/fsm/fsm_cocotb.py).
//
// The code is constant within a window and RSTI resets the integrators at its start, so the
// model computes a window's 4096 bits at once: when an FSM raises RSTI, the harness flags
// it (rose, and req toggles), cocotb reads that FSM's trim code, runs the model from reset
// and writes the bits into win; after RSTI falls the stand-in shifts win[0], win[1], ... out
// on BS, one per CLK. Like the modulator, BS changes on CLK's rising edge (P2, where the
// comparator decides) and the FSM samples it on the falling edge, so win[0] is the first
// sample that the FSM counts. During RSTI, BS is 0. Outside windows (the 64-cycle settle)
// the stand-in keeps playing win, wrapping, so BS toggles as a working modulator's would.
// stuck0 and stuck1 hold an FSM's BS at 0 or 1 (a dead modulator) while win plays on.
// rewind restarts the player from win[0] as RSTI does (the overload cases: cocotb writes a
// record of the modulator from reset, converting an input, and rewinds to it).
//
// DONE's rising edges toggle done_req (with done_rose saying whose), so cocotb notes the
// cycle (cyc) of each: no Python runs at each clock edge, and the harness does per-FSM work
// only in its bit player. Icarus takes about 3 us of CPU per FSM and cycle with 32 or 64
// FSMs side by side, and more beyond (3.9 us with 128, 6.1 us with 512: scratch runs of
// this harness, 20,000 cycles, on a loaded machine), so cocotb runs the sweep in rounds of
// 64 FSMs.

`timescale 1ns / 1ps

module fsm_harness #(
    parameter integer N = 64,            // FSMs side by side
    parameter integer NEG_FROM = N       // FSMs NEG_FROM..N-1 are built with POLARITY = -1
) (
    input  logic [N-1:0]   start,        // driven by cocotb
    input  logic [N-1:0]   fine,         // the FSMs' decision mode (taken at start)
    input  logic [N-1:0]   rdy,
    input  logic [N-1:0]   stuck0,
    input  logic [N-1:0]   stuck1,
    input  logic [N-1:0]   rewind,       // 1: the stand-in restarts win from win[0], as after RSTI
    input  logic           rst_cmd,      // 1: FSMs in reset (between cocotb's rounds of cases)
    output logic           clk,
    output logic           rst_n,
    output logic [31:0]    cyc,          // rising edges of CLK since the harness began
    output logic           req,          // toggles on a rising edge of CLK that saw RSTI rise
    output logic [N-1:0]   rose,         // which FSMs raised RSTI (valid after req toggles)
    output logic           done_req,     // toggles on a rising edge of CLK that saw DONE rise
    output logic [N-1:0]   done_rose,    // which FSMs raised DONE
    output logic [6*N-1:0] trim,
    output logic [N-1:0]   cal,
    output logic [N-1:0]   rsti,
    output logic [N-1:0]   done,
    output logic [N-1:0]   fail,
    output logic [N-1:0]   ovl
);

  // CLK: 1.024 MHz, 976.562 ns (to 1 ps); reset held over the first two cycles, and while
  // rst_cmd is 1
  logic por_n;
  assign rst_n = por_n & ~rst_cmd;
  initial begin
    clk       = 1'b1;
    por_n     = 1'b0;
    cyc       = 32'd0;
    req       = 1'b0;
    rose      = '0;
    done_req  = 1'b0;
    done_rose = '0;
    #(2 * 976.562) por_n = 1'b1;
  end
  always #488.281 clk = ~clk;

  logic [N-1:0] rsti_d, done_d;
  initial begin
    rsti_d = '0;
    done_d = '0;
  end
  wire  [N-1:0] rose_now = rsti & ~rsti_d;
  wire  [N-1:0] done_now = done & ~done_d;

  always @(posedge clk) begin
    cyc    <= cyc + 32'd1;
    rsti_d <= rsti;
    done_d <= done;
    rose   <= rose_now;
    if (|rose_now) req <= ~req;
    done_rose <= done_now;
    if (|done_now) done_req <= ~done_req;
  end

  genvar i;
  generate
    for (i = 0; i < N; i = i + 1) begin : g
      logic [4095:0] win = '0;           // the window's bits, written by cocotb
      logic [11:0]   ptr;                // the next bit of win to play
      logic          play;
      initial begin
        ptr  = 12'd0;
        play = 1'b0;
      end
      wire           bs = (play | stuck1[i]) & ~stuck0[i];

      cal_fsm #(.POLARITY(i >= NEG_FROM ? -1 : 1)) u (
          .clk(clk), .rst_n(rst_n), .start(start[i]), .fine(fine[i]), .bs(bs), .rdy(rdy[i]),
          .trim(trim[6*i+:6]), .cal(cal[i]), .rsti(rsti[i]), .done(done[i]), .fail(fail[i]),
          .ovl(ovl[i]));

      always @(posedge clk) begin
        if (rsti[i] | rewind[i]) begin
          ptr  <= 12'd0;                 // integrators in reset: the next window starts at 0
          play <= 1'b0;
        end else begin
          ptr  <= ptr + 12'd1;
          play <= win[ptr];
        end
      end
    end
  endgenerate

endmodule
