trim: trim DAC steps over all 64 codes, slope of v1 with the loop open (design review R1)
* The first integrator (int1: int1_sc with the trim array, OTA1, CMFB) with the bias block
* (IB1 into OTA1's IB pin, design review R12) and the reference levels (refgen); as its
* load, the second integrator (Cs2, whose bottom plate tracks v1 in P2D, and Cff, with OTA2
* and its CMFB), held in reset so that it does not integrate the open loop's v1 into
* saturation.
* The clock phases and the DAC switch drivers come from bench sources through 100 ohm, as in
* int1_ac: P1/P1D/P2/P2D and their complements with 4 ns edges, 13 ns from one phase's fall
* to the other's rise and 7 ns delay (clkgen's figures at tt), A in the even cycles' P2D and
* B in the odd ones (Y = 1, 0, 1, 0 ..., the comparator's idle pattern), each a nanosecond
* inside P2D. The transistor clock generator, up-shifter and comparator are left out: they
* were 166 of the old deck's 340 MOS, and the charge that a trim code moves per cycle does
* not depend on the edges' shape once every plate has settled (clkgen and comp have their
* own benches; the whole-modulator benches run them with int1). 2.2 s a cycle at tt against
* 7.8 s with them (both with int2_sc alone as the load and the extracted int1_sc, 12 cycles).
* The whole deck (150 cycles, the real int2 as load) ran in 8.0-8.8 min a corner in CI's run
* of 2971794, beside the other benches (the old deck: about 18 min a corner).
* The inputs are shorted to VCM (as CAL does). Never a one-phase step: a trim array whose
* charge came back each cycle (R1) would show here as zero slope at every code.
* Each code for two cycles, read in the second. Cycles 0-1 reset int1; cycles 2-21 let its
* output common mode settle (code 0, the DAC alternating); then code k (k = 0..63, in order)
* holds for cycles 22 + 2k (Y = 1: the DAC subtracts VREF) and 23 + 2k (Y = 0: it adds VREF).
* Per cycle v1 moves by a1 (u(code) + off - y VREF). Every second cycle has Y = 0, so the
* moves of those cycles differ by a1 times the codes' offsets alone, free of the DAC: all 64
* codes against one another, and so every step. The first cycle of code 0 (Y = 1, no code
* change, code 0 from the start) against its second gives 2 a1 VREF.
* Why the read in the second cycle: a code change couples into the taps and int1 through
* the layout's wires (in the extracted int1_sc of 23:47: T0 to TH 7.7 fF, T5B to TL 6.9 fF,
* P2D to T0 12 fF). With one code a cycle (each read in the cycle it was set in, 83 cycles)
* the steps at tt moved by +-0.012 mV with bit 0's edges and 31 -> 32 by -0.028 mV against
* the capacitances that trim_weights measures (docs/notes/trim-bench-code-edges.md). In the
* modulator a code changes once in 4098 cycles.
* Why the 20 settling cycles: after the reset the CMFB brings the output common mode to its
* level over some 20 cycles (from 2.5 V here, 0.95 V with the transistor clock generator and
* a supply ramp), and the DAC's step and int1's offset move with it by tens of uV; with 8 the
* first steps read 0.08 mV high (tt, extracted int1_sc), the error shrinking to 0.45 every 2
* cycles; with 16 and these supplies, 7 uV (v1) a code at cycle 19 (scratch run, tt).
* Code lines change 0.05 of a cycle (49 ns) into a code's first cycle, in P1 where int1
* holds, after the last P2D has opened; no source edge falls on a CLK edge. Bit k is a
* square wave of period 2^(k+1) codes (the old deck's code lines, 20 cycles later).
* v1 is not reset between codes: it carries the sum of the earlier codes' moves (at most
* about 0.4 V differential at code 31, plus the offset's share), well inside the outputs'
* swing. v1 is sampled just before each CLK fall (end of P2).
* Code lines come from bench sources at AVDD level with 1 ns edges (the up-shifters that
* drive them in the modulator are exercised by the whole-modulator benches). CLK is a bench
* source into 1 kohm only: the time base of the phases and of the post script's samples.
* Figures (benches/trim_post.py): step_min_mv, step_max_mv, monotonic, lsb_mv, u0_mv, u63_mv,
* a1 and polarity (+1: a higher code adds a more positive input offset).
.include ip/int1.sp
.include ip/int2.sp
.param tck=976.5625n tc={2*tck} tz={22.05*tck}

* AVDD and VREF at their levels from the start (as in int1_ac): the bench phases do not
* follow a supply ramp, and with AVDD ramped under them the output common mode rose to 3.3 V
* after the reset and took over 20 cycles to come back (tt, extracted int1_sc); the bias
* block starts by itself (its start-up circuit)
VAVDD avdd 0 {vdd}
VDVDD dvdd 0 {dvdd}
VREFS vrefs 0 1.2
* bench reference: 1.2 V through 1 ohm
RREF vrefs vref 1

* time base: CLK (low = P1, high = P2), into 1 kohm only
VCLK clk 0 PULSE(0 {dvdd} {0.5*tck} 1n 1n {0.5*tck-1n} {tck})
RCLK clk 0 1k
* phases (AVDD level, 4 ns edges, through 100 ohm); cycle j starts at j tck with P1:
*   P2 falls at +1 ns, P2D at +8 ns, P1 rises at +18 ns, P1D at +25 ns;
*   half a cycle later the same with P1 and P2 swapped
VP1   p1s   0 PULSE(0 {vdd} 18n 4n 4n {tck/2-21n} {tck})
VP1B  p1bs  0 PULSE({vdd} 0 18n 4n 4n {tck/2-21n} {tck})
VP1D  p1ds  0 PULSE(0 {vdd} 25n 4n 4n {tck/2-21n} {tck})
VP1DB p1dbs 0 PULSE({vdd} 0 25n 4n 4n {tck/2-21n} {tck})
VP2   p2s   0 PULSE(0 {vdd} {tck/2+18n} 4n 4n {tck/2-21n} {tck})
VP2B  p2bs  0 PULSE({vdd} 0 {tck/2+18n} 4n 4n {tck/2-21n} {tck})
VP2D  p2ds  0 PULSE(0 {vdd} {tck/2+25n} 4n 4n {tck/2-21n} {tck})
VP2DB p2dbs 0 PULSE({vdd} 0 {tck/2+25n} 4n 4n {tck/2-21n} {tck})
* DAC drivers: A (Y = 1) in the even cycles' P2D, B in the odd ones; each rises 1 ns after
* P2D starts and falls 1 ns before P2D does (after P2: bottom-plate order kept), 2 ns edges
VA    as    0 PULSE(0 {vdd} {tck/2+26n} 2n 2n {tck/2-21n} {2*tck})
VAB   abs   0 PULSE({vdd} 0 {tck/2+26n} 2n 2n {tck/2-21n} {2*tck})
VB    bs    0 PULSE(0 {vdd} {1.5*tck+26n} 2n 2n {tck/2-21n} {2*tck})
VBB   bbs   0 PULSE({vdd} 0 {1.5*tck+26n} 2n 2n {tck/2-21n} {2*tck})
RP1   p1s   p1   100
RP1B  p1bs  p1b  100
RP1D  p1ds  p1d  100
RP1DB p1dbs p1db 100
RP2   p2s   p2   100
RP2B  p2bs  p2b  100
RP2D  p2ds  p2d  100
RP2DB p2dbs p2db 100
RA    as    a    100
RAB   abs   ab   100
RB    bs    b    100
RBB   bbs   bb   100
XBIAS vref ib1 ib2 rdya avdd 0 bias
XREF vref vcm th tl 0 refgen
* PU: the CMFB's power-up tie (in the modulator not RDYA), high over the first microsecond and
* released at 1.1 us, in P1; the CM loop then runs through the reset (design review R8)
VPU pus 0 PWL(0 0 1u {vdd} 1.1u {vdd} 1.101u 0)
RPU pus pu 1k
* reset in cycle 0 and the P1 of cycle 1 (released in P1, where int1 holds)
VRST rst 0 PWL(0 {vdd} {1.25*tck} {vdd} {1.25*tck+1n} 0)
VRSTB rstb 0 PWL(0 0 {1.25*tck} 0 {1.25*tck+1n} {vdd})
* code k = floor((t - tz) / tc): bit j is a square wave of period 2^(j+1) tc from tz
VT0 t0 0 PULSE(0 {vdd} {tz+1*tc} 1n 1n {1*tc-1n} {2*tc})
VT1 t1 0 PULSE(0 {vdd} {tz+2*tc} 1n 1n {2*tc-1n} {4*tc})
VT2 t2 0 PULSE(0 {vdd} {tz+4*tc} 1n 1n {4*tc-1n} {8*tc})
VT3 t3 0 PULSE(0 {vdd} {tz+8*tc} 1n 1n {8*tc-1n} {16*tc})
VT4 t4 0 PULSE(0 {vdd} {tz+16*tc} 1n 1n {16*tc-1n} {32*tc})
VT5 t5 0 PULSE(0 {vdd} {tz+32*tc} 1n 1n {32*tc-1n} {64*tc})
VT0B t0b 0 PULSE({vdd} 0 {tz+1*tc} 1n 1n {1*tc-1n} {2*tc})
VT1B t1b 0 PULSE({vdd} 0 {tz+2*tc} 1n 1n {2*tc-1n} {4*tc})
VT2B t2b 0 PULSE({vdd} 0 {tz+4*tc} 1n 1n {4*tc-1n} {8*tc})
VT3B t3b 0 PULSE({vdd} 0 {tz+8*tc} 1n 1n {8*tc-1n} {16*tc})
VT4B t4b 0 PULSE({vdd} 0 {tz+16*tc} 1n 1n {16*tc-1n} {32*tc})
VT5B t5b 0 PULSE({vdd} 0 {tz+32*tc} 1n 1n {32*tc-1n} {64*tc})
* inputs shorted to VCM
XINT1 vcm vcm vref vcm th tl p1 p1b p1d p1db p2 p2b p2d p2db a ab b bb rst rstb pu
+ t0 t1 t2 t3 t4 t5 t0b t1b t2b t3b t4b t5b ib1 v1p v1n avdd 0 int1
* the load: the second integrator (int2_sc with OTA2 on IB2 and its CMFB), held in reset
* (RST high): OTA2 at unity gain holds its summing nodes as in the loop, Cs2 and Cff take
* their charge from v1 and VCM each cycle, and int2 does not integrate v1 into saturation
XINT2 v1p v1n vcm vcm vref vcm p1 p1b p1d p1db p2 p2b p2d p2db a ab b bb avdd 0 pu
+ ib2 v2p v2n avdd 0 int2

.options method=gear reltol=1e-4 vntol=1e-8 klu
* breakpoint hints (kit-notes: every transient gets them); the step is capped at 10 ns
* rather than the 2 ns that .tran's first field would set: at tt over 12 cycles v1 moved by
* under 0.5 uV against a 2 ns cap (a code step is 400 uV of v1), and the run took 18 % less
.param tedge={0.5*tck}
.include benches/hints.inc
.tran 2n {150.2*tck} 0 10n
.save v(clk) v(v1p) v(v1n)
.control
set num_threads=1
run
wrdata trim.txt v(clk) v(v1p) v(v1n)
quit
.endc
.end
