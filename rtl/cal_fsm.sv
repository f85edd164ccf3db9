// cal_fsm: the power-up offset trim of anchorzero-modulator (architecture sections 3 and 6).
//
// With CAL = 1 (inputs shorted) the modulator converts only its own offset plus the trim
// DAC's (c - 31.5) LSB. A successive-approximation search from the MSB sets each bit of the
// trial code, resets the integrators (RSTI, 2 cycles), counts ones minus zeros of BS over a
// 4096-cycle window and clears the bit when the count's sign shows that offset plus trim
// has crossed zero (the bit overshoots). A tie (ones = zeros) counts as no overshoot: the
// bit is kept, which centres the residue in the count's dead band (design review R3).
//
// Sequence after a rising edge of start (cycles of CLK):
//   SETTLE  wait for RDY (two-flop synchronised), then 64 cycles of RDY high and BS
//           toggling: the bias runs and the start-up row (<= 50 us, 51.2 cycles) is over
//           before any count (design review R5). Trial code 100000 is on the pins from here.
//   RESET   RSTI = 1 for 2 cycles: Ci1 and Ci2 shorted, so each window starts from reset.
//   COUNT   4096 samples of BS; then the decision, and RESET again for the next bit.
//   IDLE    after the sixth decision: CAL = 0, DONE = 1, the code held until the next start.
// From RDY seen high to DONE: 64 + 6 x (2 + 4096) = 24,652 cycles, 24.07 ms at 1.024 MHz.
// The search restarts from SETTLE (trial code 100000, 64 cycles of RDY again) when
//   - RDY falls (after synchronisation) while a search runs: the analog is not up;
//   - a window reads |ones - zeros| > 256: offset plus trim can reach about +-160 counts
//     (+-45 mV of 1.2 V x 4096), so a larger count is a stuck or dead bitstream, and DONE
//     never rises on one;
//   - BS holds one value for 16 samples in a row (in SETTLE this restarts the 64 cycles):
//     a modulator dead for part of a window while RDY is high moves the count by about
//     the dead cycles (88 of the first window for 150 us of BS stuck after start) and turns
//     decisions without reaching the 256 guard: without this guard the search ended at
//     code 32 for +12.3 mV, 12.7 mV off (special batch on the ideal loop, scratch run). With it
//     the 64 cycles before the first window count only while BS toggles;
//   - start rises again (also while a search runs).
//
// Clocking: every flop is on CLK's falling edge. CLK rising starts P2, where the comparator
// decides; BS is valid 50 ns after that edge and holds until the next rising edge, so the
// falling edge samples it in the middle of its valid half-period (about 440 ns after it
// settles, 490 ns before it changes). The outputs then change at the start of P1, a whole
// half-period before P2D, where the trim units' bottom plates take their code taps and where
// RSTI's release matters: the up-shifters have that half-period to settle. One edge for all
// flops keeps the logic a single clock domain. Synthesis maps the falling edge onto the
// kit's rising-edge flops with CLK inverted.
//
// start is synchronous to CLK (from logic on CLK; sampled on the falling edge). rdy comes
// from the analog bias through a down-shifter and is asynchronous: two flops synchronise it.
// Every output is a flop, so the up-shifters never see a glitch.

module cal_fsm #(
    // POLARITY = +1: a higher code adds a more positive input offset (the trim bench measures
    // polarity = 1: about -25.3 mV at code 0, +25.3 mV at code 63, tt). Then a positive count
    // (more ones) means offset plus trim is positive: the trial bit overshoots and is cleared.
    // POLARITY = -1 clears the bit on a negative count. Either way a tie keeps the bit.
    parameter integer POLARITY = 1
) (
    input  logic       clk,    // the modulator's CLK, 1.024 MHz
    input  logic       rst_n,  // active-low asynchronous reset
    input  logic       start,  // a rising edge begins a calibration (also while one runs)
    input  logic       bs,     // the modulator's bitstream: 1 = +VREF fed back
    input  logic       rdy,    // the bias block's RDY (down-shifted); asynchronous
    output logic [5:0] trim,   // trim code T<5:0>, (c - 31.5) LSB input-referred
    output logic       cal,    // 1: inputs shorted, search running
    output logic       rsti,   // 1: integrators reset
    output logic       done    // 1: the search ended; trim holds its result
);

  localparam logic [1:0] IDLE = 2'd0, SETTLE = 2'd1, RESET = 2'd2, COUNT = 2'd3;

  // cnt counts the longest interval, the 4096-sample window (0..4095): 12 bits. The 64-cycle
  // settle (0..63) and the 2-cycle reset (0..1) reuse it.
  localparam logic [11:0] SETTLE_LAST = 12'd63;    // 64 cycles after RDY
  localparam logic [11:0] RESET_LAST  = 12'd1;     // RSTI held 2 cycles
  localparam logic [11:0] WINDOW_LAST = 12'd4095;  // 4096 samples a window

  // ones counts the window's ones, 0..4096: 13 bits. With d = ones - zeros = 2 ones - 4096,
  // the decision and the guard compare ones with fixed values instead of keeping d:
  localparam logic [12:0] ONES_TIE  = 13'd2048;  // d = 0
  localparam logic [12:0] ONES_LOW  = 13'd1920;  // d = -256
  localparam logic [12:0] ONES_HIGH = 13'd2176;  // d = +256

  localparam logic [5:0] MSB = 6'b100000;        // first trial code, and the code after reset

  // run counts the samples of BS equal to the one before, saturating at RUN_LAST = 15: 4
  // bits. A sample equal to the one before while run >= 14 makes 16 equal samples in a
  // row, a stuck bitstream. The ideal loop (model/ideal_loop.py) under CAL's inputs, |offset +
  // trim| <= 0.08 VREF (the 256 guard admits only 0.0625) in 321 steps of 4096 cycles, held
  // BS for at most 3 samples; at 0.5 VREF for 6. 16 leaves room for the real comparator's
  // offset and hysteresis and still catches a dead modulator within 16 cycles.
  localparam logic [3:0] RUN_LAST = 4'd15;

  logic        rdy_meta, rdy_sync;  // RDY's two-flop synchroniser
  logic        start_d;             // start one sample earlier, for its rising edge
  logic [1:0]  state;
  logic [11:0] cnt;
  logic [12:0] ones;
  logic [5:0]  probe;               // one-hot: the bit under trial (100000 .. 000001)
  logic        bs_d;                // the sample before
  logic [3:0]  run;                 // samples equal to the one before, saturating

  wire        start_edge = start & ~start_d;
  wire        same = (bs == bs_d);
  // this sample makes 16 equal samples in a row: the bitstream is stuck
  wire        stuck = same && (run >= RUN_LAST - 4'd1);
  // the window's count including this sample
  wire [12:0] ones_next = ones + {12'd0, bs};
  wire        window_end = (state == COUNT) && (cnt == WINDOW_LAST);
  // Overshoot: the count's sign says that offset plus trim has crossed zero. A tie
  // (ones_next = ONES_TIE) is never an overshoot.
  wire        overshoot = (POLARITY > 0) ? (ones_next > ONES_TIE) : (ones_next < ONES_TIE);
  wire        out_of_range = (ones_next > ONES_HIGH) || (ones_next < ONES_LOW);
  wire        restart = ((state == RESET) || (state == COUNT)) &&
                        (!rdy_sync || stuck || (window_end && out_of_range));
  // the code with the decided bit cleared or kept
  wire [5:0]  kept = overshoot ? (trim & ~probe) : trim;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rdy_meta <= 1'b0;
      rdy_sync <= 1'b0;
      start_d  <= 1'b0;
      bs_d     <= 1'b0;
      run      <= 4'd0;
      state    <= IDLE;
      cnt      <= 12'd0;
      ones     <= 13'd0;
      probe    <= MSB;
      trim     <= MSB;  // code 32 (+0.5 LSB) until a search has run
      cal      <= 1'b0;
      rsti     <= 1'b0;
      done     <= 1'b0;
    end else begin
      rdy_meta <= rdy;
      rdy_sync <= rdy_meta;
      start_d  <= start;
      bs_d     <= bs;
      run      <= !same ? 4'd0 : (run == RUN_LAST) ? RUN_LAST : run + 4'd1;
      if (start_edge || restart) begin
        // begin the search: trial code 100000, wait for RDY and 64 cycles
        state <= SETTLE;
        cnt   <= 12'd0;
        probe <= MSB;
        trim  <= MSB;
        cal   <= 1'b1;
        rsti  <= 1'b0;
        done  <= 1'b0;
      end else begin
        case (state)
          SETTLE:
            if (!rdy_sync || stuck) begin
              cnt <= 12'd0;                 // 64 cycles of RDY high and BS toggling
            end else if (cnt == SETTLE_LAST) begin
              state <= RESET;
              cnt   <= 12'd0;
              rsti  <= 1'b1;
            end else begin
              cnt <= cnt + 12'd1;
            end
          RESET:
            if (cnt == RESET_LAST) begin
              state <= COUNT;
              cnt   <= 12'd0;
              ones  <= 13'd0;
              rsti  <= 1'b0;
            end else begin
              cnt <= cnt + 12'd1;
            end
          COUNT:
            if (!window_end) begin
              cnt  <= cnt + 12'd1;
              ones <= ones_next;
            end else if (probe[0]) begin
              // the sixth decision: the search is over
              state <= IDLE;
              trim  <= kept;
              cal   <= 1'b0;
              done  <= 1'b1;
            end else begin
              // next bit: set it on the decided code and reset the integrators
              state <= RESET;
              cnt   <= 12'd0;
              probe <= probe >> 1;
              trim  <= kept | (probe >> 1);
              rsti  <= 1'b1;
            end
          default: ;                        // IDLE: hold the code and DONE
        endcase
      end
    end
  end

endmodule
