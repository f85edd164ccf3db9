// cal_fsm: the power-up offset trim of anchorzero-modulator and its overload guard
// (architecture sections 3 and 6; design review R3, R5, R15, R19, R20).
//
// With CAL = 1 (inputs shorted) the modulator converts only its own offset plus the trim
// DAC's (c - 31.5) LSB. A successive-approximation search from the MSB sets each bit of the
// trial code, resets the integrators (RSTI, 2 cycles), reads BS over a 4096-cycle window and
// clears the bit when the window's decision shows that offset plus trim has crossed its
// threshold (the bit overshoots). Two decision modes, chosen by the pin fine at START:
//   fine = 0  the specification's plain count: the sign of d = ones - zeros. A tie (d = 0)
//             counts as no overshoot: the bit is kept, which centres the residue in the
//             count's dead band (design review R3). The residue then lies in (-LSB, 0] plus
//             the count's error, v1's end state over a1 N: -0.49..+0.45 mV over 250 model
//             windows (design review R15).
//   fine = 1  a cascade-of-integrators estimate (design review R15): S2, the sum over the
//             window of the running sum of s = +1 for a one, -1 for a zero, compared with
//             +FINE_T. Its error is v2's end state over a1 a2 N(N+1)/2 instead of v1's over
//             a1 N (model: +-2.4 uV without noise, -15..+20 uV with kT/C and OTA1's noise,
//             600 and 300 windows, scratch runs), so the residue lies in
//             (FINE_T - LSB, FINE_T] in weight: centred, -LSB/2..+LSB/2, for LSB = 0.8 mV.
//
// FINE_T. A DC input x (differential, V) gives E[s] = x/VREF with VREF = 1.2 V the full scale,
// so S2 = sum_{k=1..N} sum_{j<=k} s_j has the weight N(N+1)/2 / VREF = 6,992,213 per volt
// (N = 4096). Half an LSB: the trim LSB is 0.75-0.8 mV by design (architecture section 3) and
// 0.797-0.820 mV extracted over the corners (0.803-0.812 mV at tt); its nominal 0.8 mV, the
// middle of the 0.7-0.9 mV row, gives LSB/2 = 0.4 mV -> 0.4e-3 x 6,992,213 = 2,796.9; FINE_T
// = 2,796 (0.39987 mV), even so that the comparison below stays in whole counts. Checked on
// the model: tests/fsm (fine-mode sweeps) and benches/cal.py (cal.offset_after_fine_mv).
// In hardware S2 is not kept signed: with O_k the ones among the first k samples, s_j summed
// gives 2 O_k - k, so S2 = 2 Q - N(N+1)/2 with Q = sum_{k=1..N} O_k (0..8,390,656: 24 bits,
// unsigned). S2 > +FINE_T  <=>  Q > N(N+1)/4 + FINE_T/2 = 4,195,328 + 1,398 = Q_HIGH;
// S2 < -FINE_T  <=>  Q < Q_LOW = 4,193,930. A tie (S2 = +-FINE_T) is no overshoot.
//
// FAIL (design review R20). DONE = 1 with FAIL = 1 when
//   - the search ends at code 0 or 63 and the offset lies beyond the trim's range: one more
//     window (RSTI and 4096 samples) at that code, whatever the mode, and FAIL = 1 when its
//     fine estimate puts offset plus trim beyond half an LSB outward (beyond +FINE_T at the
//     code whose trim is most negative, beyond -FINE_T at the one whose trim is most
//     positive): the code that would centre the residue lies outside 0..63, i.e. the offset
//     is beyond +-(31.5 LSB + FINE_T), +-25.6 mV at 0.8 mV. A good trim ends with FAIL = 0;
//   - the |d| > 256 guard trips in GUARD_TRIPS = 4 windows in a row (it restarted the search
//     3 times; a window that passes the guard, START or a reset clears the count): offset
//     plus trim beyond about 75 mV. The code is then the end whose trim opposes the last
//     window's sign (0 or 63), the least residue that the trim can leave.
// FAIL is valid while DONE = 1, and 0 otherwise.
//
// Sequence after a rising edge of start (cycles of CLK):
//   SETTLE  wait for RDY (two-flop synchronised), then 64 cycles of RDY high and BS
//           toggling: the bias runs and the start-up row (<= 50 us, 51.2 cycles) is over
//           before any count (design review R5). Trial code 100000 is on the pins from here.
//   RESET   RSTI = 1 for 2 cycles: Ci1 and Ci2 shorted, so each window starts from reset.
//   COUNT   4096 samples of BS; then the decision, and RESET again for the next bit.
//   (verification) after the sixth decision, only when the code is 0 or 63: RESET and COUNT
//           once more at that code; FAIL from its fine estimate.
//   IDLE    CAL = 0, DONE = 1, the code held until the next start: the modulator converts.
// From RDY seen high to DONE: 64 + 6 x (2 + 4096) = 24,652 cycles, 24.07 ms at 1.024 MHz;
// 28,750 cycles (28.08 ms) when the search ends at code 0 or 63. A search ended by the guard
// in its first window: DONE 4 x (64 + 2 + 4096) = 16,648 cycles after RDY is seen (16.26 ms).
// The search restarts from SETTLE (trial code 100000, 64 cycles of RDY again) when
//   - RDY falls (after synchronisation) while a search runs: the analog is not up;
//   - RDY falls after the search has ended (DONE = 1): DONE (the code's validity) and FAIL
//     fall at once, CAL rises, and a new search begins when RDY returns (a brown-out
//     leaves the trim and the bitstream meaningless, design review R20);
//   - a window reads |ones - zeros| > 256 (fewer than GUARD_TRIPS in a row): offset plus
//     trim can reach about +-160 counts (+-45 mV of 1.2 V x 4096), so a larger count is a
//     stuck or dead bitstream, and DONE never rises on one as a good trim;
//   - BS holds one value for 16 samples in a row (in SETTLE this restarts the 64 cycles):
//     a modulator dead for part of a window while RDY is high moves the count by about
//     the dead cycles (88 of the first window for 150 us of BS stuck after start) and turns
//     decisions without reaching the 256 guard: without this guard the search ended at
//     code 32 for +12.3 mV, 12.7 mV off (docs/notes/cal-fsm-stuck-bs.md). With it
//     the 64 cycles before the first window count only while BS toggles; a BS stuck for
//     good keeps the search waiting, DONE = 0;
//   - start rises again (also while a search runs).
//
// Overload guard (design review R19). While the modulator converts (IDLE with the
// synchronised RDY high), N_OVL = 64 equal BS samples in a row raise RSTI for 2 cycles (both
// integrators reset) and raise ovl. ovl falls after OVL_HOLD = 1024 cycles (1 ms) with no new
// trip: longer than the memory of a sinc3 decimator at OSR 256 (3 x 256 cycles), so that a
// decimator that blanks its output while ovl = 1 never uses a sample that saw the overload
// or the reset. The model (model/modulator.py, nominal parameters, v1_clip = v2_clip = 1.4 V)
// at +-1.1 V DC, the largest input stated to convert stably, held BS for at most 40 samples
// (6 seeds x 2^17 cycles, also with v_clip 1.3 V, OTA2 at 300, comparator offset +-30 mV);
// 1.1 V sines of 20 Hz - 2 kHz for 36; it reached 70 at 1.15 V. 64 is 1.6 times the 40.
// After the pulse the run counts afresh (the pulse's last sample may be its first). N_OVL may
// be 17..64 (run saturates at 63). During a search (CAL = 1) the 16-sample guard above acts
// instead.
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
// start and fine are synchronous to CLK (from logic on CLK; sampled on the falling edge);
// fine is taken at start's rising edge and holds for that search and its restarts. rdy comes
// from the analog bias through a down-shifter and is asynchronous: two flops synchronise it.
// Every output is a flop, so the up-shifters never see a glitch.

module cal_fsm #(
    // POLARITY = +1: a higher code adds a more positive input offset (the trim bench measures
    // polarity = 1: about -25.3 mV at code 0, +25.3 mV at code 63, tt). Then a positive count
    // (more ones) means offset plus trim is positive: the trial bit overshoots and is cleared.
    // POLARITY = -1 clears the bit on a negative count. Either way a tie keeps the bit.
    parameter integer POLARITY = 1,
    // equal BS samples in a row that make an overload while converting (see above)
    parameter integer N_OVL = 64
) (
    input  logic       clk,    // the modulator's CLK, 1.024 MHz
    input  logic       rst_n,  // active-low asynchronous reset
    input  logic       start,  // a rising edge begins a calibration (also while one runs)
    input  logic       fine,   // decision mode at start: 0 the plain count, 1 the fine estimate
    input  logic       bs,     // the modulator's bitstream: 1 = +VREF fed back
    input  logic       rdy,    // the bias block's RDY (down-shifted); asynchronous
    output logic [5:0] trim,   // trim code T<5:0>, (c - 31.5) LSB input-referred
    output logic       cal,    // 1: inputs shorted, search running
    output logic       rsti,   // 1: integrators reset
    output logic       done,   // 1: the search ended; trim holds its result
    output logic       fail,   // with done: the offset is beyond the trim's range
    output logic       ovl     // 1: an overload reset the integrators within OVL_HOLD cycles
);

  localparam logic [1:0] IDLE = 2'd0, SETTLE = 2'd1, RESET = 2'd2, COUNT = 2'd3;

  // cnt counts the longest interval, the 4096-sample window (0..4095): 12 bits. The 64-cycle
  // settle (0..63), the 2-cycle reset (0..1) and, in IDLE, the cycles since the last overload
  // (0..1023) reuse it.
  localparam logic [11:0] SETTLE_LAST = 12'd63;    // 64 cycles after RDY
  localparam logic [11:0] RESET_LAST  = 12'd1;     // RSTI held 2 cycles
  localparam logic [11:0] WINDOW_LAST = 12'd4095;  // 4096 samples a window
  localparam logic [11:0] OVL_HOLD_LAST = 12'd1023;  // ovl held 1024 cycles after a trip

  // ones counts the window's ones, 0..4096: 13 bits. With d = ones - zeros = 2 ones - 4096,
  // the decision and the guard compare ones with fixed values instead of keeping d:
  localparam logic [12:0] ONES_TIE  = 13'd2048;  // d = 0
  localparam logic [12:0] ONES_LOW  = 13'd1920;  // d = -256
  localparam logic [12:0] ONES_HIGH = 13'd2176;  // d = +256

  // q sums the running count of ones, Q = sum_k O_k (header: S2 = 2 Q - N(N+1)/2)
  localparam logic [23:0] Q_HIGH = 24'd4196726;  // S2 = +FINE_T = +2,796 (+0.39987 mV)
  localparam logic [23:0] Q_LOW  = 24'd4193930;  // S2 = -FINE_T

  localparam logic [5:0] MSB = 6'b100000;        // first trial code, and the code after reset

  localparam logic [1:0] GUARD_LAST = 2'd3;      // the 4th guard trip in a row ends the search

  // run counts the samples of BS equal to the one before, saturating at RUN_LAST = 63: 6
  // bits. A sample equal to the one before while run >= 14 makes 16 equal samples in a
  // row, a stuck bitstream during a search; while run >= N_OVL - 2, N_OVL in a row, an
  // overload while converting. The ideal loop (model/ideal_loop.py) under CAL's inputs,
  // |offset + trim| <= 0.08 VREF (the 256 guard admits only 0.0625) in 321 steps of 4096
  // cycles, held BS for at most 3 samples; at 0.5 VREF for 6. 16 leaves room for the real
  // comparator's offset and hysteresis and still catches a dead modulator within 16 cycles.
  localparam logic [5:0] RUN_LAST   = 6'd63;
  localparam logic [5:0] STUCK_RUN  = 6'd14;                  // 16 equal samples
  localparam logic [5:0] OVL_RUN    = 6'(N_OVL - 2);          // N_OVL equal samples

  logic        rdy_meta, rdy_sync;  // RDY's two-flop synchroniser
  logic        start_d;             // start one sample earlier, for its rising edge
  logic        fine_q;              // the decision mode of this search
  logic [1:0]  state;
  logic        verify;              // the window under way is the verification at 0 or 63
  logic [1:0]  trips;               // guard trips in a row
  logic [11:0] cnt;
  logic [12:0] ones;
  logic [23:0] q;
  logic [5:0]  probe;               // one-hot: the bit under trial (100000 .. 000001)
  logic        bs_d;                // the sample before
  logic [5:0]  run;                 // samples equal to the one before, saturating

  wire        start_edge = start & ~start_d;
  wire        same = (bs == bs_d);
  // this sample makes 16 equal samples in a row: the bitstream is stuck
  wire        stuck = same && (run >= STUCK_RUN);
  // while converting, this sample makes N_OVL equal samples in a row: an overload
  wire        converting = (state == IDLE) && rdy_sync;
  wire        overload = converting && !rsti && same && (run >= OVL_RUN);
  // the window's counts including this sample
  wire [12:0] ones_next = ones + {12'd0, bs};
  wire [23:0] q_next = q + {11'd0, ones_next};
  wire        window_end = (state == COUNT) && (cnt == WINDOW_LAST);
  // Overshoot by the plain count's sign: a tie (ones_next = ONES_TIE) is never one.
  wire        over_plain = (POLARITY > 0) ? (ones_next > ONES_TIE) : (ones_next < ONES_TIE);
  // Overshoot by the fine estimate: S2 beyond +FINE_T (POLARITY -1: below -FINE_T); and
  // its mirror, offset plus trim beyond half an LSB the other way
  wire        over_fine = (POLARITY > 0) ? (q_next > Q_HIGH) : (q_next < Q_LOW);
  wire        under_fine = (POLARITY > 0) ? (q_next < Q_LOW) : (q_next > Q_HIGH);
  wire        overshoot = fine_q ? over_fine : over_plain;
  wire        out_of_range = (ones_next > ONES_HIGH) || (ones_next < ONES_LOW);
  wire        guard_trip = window_end && out_of_range;
  wire        searching = (state == RESET) || (state == COUNT);
  wire        restart = start_edge
                     || (searching && (!rdy_sync || stuck || (guard_trip && trips != GUARD_LAST)))
                     || ((state == IDLE) && done && !rdy_sync);
  // the code with the decided bit cleared or kept
  wire [5:0]  kept = overshoot ? (trim & ~probe) : trim;
  wire        at_end = (kept == 6'd0) || (kept == 6'd63);

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rdy_meta <= 1'b0;
      rdy_sync <= 1'b0;
      start_d  <= 1'b0;
      fine_q   <= 1'b0;
      bs_d     <= 1'b0;
      run      <= 6'd0;
      state    <= IDLE;
      verify   <= 1'b0;
      trips    <= 2'd0;
      cnt      <= 12'd0;
      ones     <= 13'd0;
      q        <= 24'd0;
      probe    <= MSB;
      trim     <= MSB;  // code 32 (+0.5 LSB) until a search has run
      cal      <= 1'b0;
      rsti     <= 1'b0;
      done     <= 1'b0;
      fail     <= 1'b0;
      ovl      <= 1'b0;
    end else begin
      rdy_meta <= rdy;
      rdy_sync <= rdy_meta;
      start_d  <= start;
      bs_d     <= bs;
      // (the overload's reset pulse starts the run afresh: N_OVL samples after it)
      run      <= (!same || (rsti && state == IDLE)) ? 6'd0
                : (run == RUN_LAST) ? RUN_LAST : run + 6'd1;
      if (start_edge) begin
        fine_q <= fine;
        trips  <= 2'd0;
      end else if (guard_trip) begin
        trips  <= trips + 2'd1;                   // (the 4th ends the search below)
      end else if (window_end) begin
        trips  <= 2'd0;                           // a window within the guard
      end
      if (restart) begin
        // begin the search: trial code 100000, wait for RDY and 64 cycles
        state  <= SETTLE;
        verify <= 1'b0;
        cnt    <= 12'd0;
        probe  <= MSB;
        trim   <= MSB;
        cal    <= 1'b1;
        rsti   <= 1'b0;
        done   <= 1'b0;
        fail   <= 1'b0;
        ovl    <= 1'b0;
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
              q     <= 24'd0;
              rsti  <= 1'b0;
            end else begin
              cnt <= cnt + 12'd1;
            end
          COUNT:
            if (!window_end) begin
              cnt  <= cnt + 12'd1;
              ones <= ones_next;
              q    <= q_next;
            end else if (out_of_range) begin
              // the guard's 4th trip in a row (the others restart above): FAIL, and the
              // end of the range that opposes the count's sign
              state <= IDLE;
              trim  <= over_plain ? 6'd0 : 6'd63;
              cal   <= 1'b0;
              done  <= 1'b1;
              fail  <= 1'b1;
            end else if (verify) begin
              // the verification window at code 0 or 63: beyond half an LSB outward?
              state  <= IDLE;
              verify <= 1'b0;
              cal    <= 1'b0;
              done   <= 1'b1;
              fail   <= (trim == 6'd0) ? over_fine : under_fine;
            end else if (probe[0] && at_end) begin
              // the sixth decision left code 0 or 63: verify it over one more window
              state  <= RESET;
              verify <= 1'b1;
              cnt    <= 12'd0;
              trim   <= kept;
              rsti   <= 1'b1;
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
          default:
            // IDLE: hold the code, DONE and FAIL; the overload guard while converting
            if (overload) begin
              rsti <= 1'b1;                 // 2 cycles: cnt is 0 in the first
              ovl  <= 1'b1;
              cnt  <= 12'd0;
            end else begin
              if (rsti && cnt != 12'd0) rsti <= 1'b0;
              if (ovl && cnt == OVL_HOLD_LAST) ovl <= 1'b0;
              if (ovl) cnt <= cnt + 12'd1;
            end
        endcase
      end
    end
  end

endmodule
