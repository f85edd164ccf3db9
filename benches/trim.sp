trim: trim DAC steps over all 64 codes, slope of v1 with the loop open (design review R1)
* The first integrator with its real neighbours (clock generator through an up-shifter,
* bias, reference levels, comparator drivers) and the second integrator as its load.
* The inputs are shorted to VCM (as CAL does). The loop is open: the comparator's inputs
* get a bench square wave so that Y alternates 1, 0, 1, 0 ... and over each pair of cycles
* the DAC cancels; v1 then moves by 2 a1 u_eq per pair, u_eq being the input-referred
* offset of the trim code (plus the circuit's own). Never a one-phase step: a trim array
* whose charge came back each cycle (R1) would show here as zero slope at every code.
* Cycles 0-1 reset int1 and int2; then each code gets one pair of cycles (codes 0..63 in
* order, code c in cycles 2 + 2c and 3 + 2c, T0 toggling every pair), 130 cycles in all.
* Code lines change a quarter cycle into a pair (in P1, before the P2D that uses them), so
* that no source edge falls on a CLK edge (coincident breakpoints stop ngspice).
* v1 is not reset between codes: it carries the sum of the earlier pairs' moves (at most
* about 0.4 V differential, at code 31), well inside the outputs' swing. v1 is sampled at each
* fall of CLK (end of P2).
* Code lines come from bench sources at AVDD level with 1 ns edges (the up-shifters that
* drive them in the modulator are exercised by the whole-modulator benches).
* Figures (benches/trim_post.py): step_min_mv, step_max_mv, monotonic, lsb_mv, u0_mv, u63_mv,
* a1 and polarity (+1: a higher code adds a more positive input offset).
.include ip/int1.sp
.include ip/int2.sp
.param tck=976.5625n tc={2*tck} tz={2.25*tck}

VAVDD avdd 0 PWL(0 0 1u {vdd})
VDVDD dvdd 0 {dvdd}
VREFS vrefs 0 PWL(0 0 1u 1.2)
* bench reference: 1.2 V through 1 ohm, buffered, ramped with AVDD (10 ohm, or VREF up
* before AVDD, stops ngspice, docs/notes/sim-speed.md)
RREF vrefs vref 1

VCLK clks 0 PULSE(0 {dvdd} {0.5*tck} 1n 1n {0.5*tck-1n} {tck})
RCLK clks clk 100
XLSCK clk ck ckb avdd 0 dvdd 0 lsup
XCLK ck p1 p1b p1d p1db p2 p2b p2d p2db avdd 0 clkgen
XBIAS vref ib1 ib2 rdya avdd 0 bias
XREF vref vcm th tl 0 refgen
* reset in cycle 0 and the P1 of cycle 1 (released in P1, where int1 holds)
VRST rst 0 PWL(0 {vdd} {1.25*tck} {vdd} {1.25*tck+1n} 0)
VRSTB rstb 0 PWL(0 0 {1.25*tck} 0 {1.25*tck+1n} {vdd})
* code = floor((t - tz) / tc): bit k is a square wave of period 2^(k+1) tc from tz = 2.25 tck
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
* comparator inputs: +0.05 V in even cycles (Y = 1, DAC subtracts VREF), -0.05 V in odd ones;
* changes at CLK's falls, far from the decision at CLK's rise
VCI cis 0 PULSE(1.225 1.175 {tck} 1n 1n {tck-1n} {2*tck})
VCN cns 0 PULSE(1.175 1.225 {tck} 1n 1n {tck-1n} {2*tck})
* both through 1 kohm with 1 pF, as the second integrator's outputs with Ci2 on them: equal
* impedances, so the comparator's kickback stays common mode (a stiff source on one side
* and 10 kohm on the other let the kickback decide: Y stuck at 0)
RCI cis cinp 1k
RCN cns cinn 1k
CCI cinp 0 1p
CCN cinn 0 1p
XCMP cinp cinn p2 p2d y yb a ab b bb avdd 0 comp
* inputs shorted to VCM
XINT1 vcm vcm vref vcm th tl p1 p1b p1d p1db p2 p2b p2d p2db a ab b bb rst rstb
+ t0 t1 t2 t3 t4 t5 t0b t1b t2b t3b t4b t5b ib1 v1p v1n avdd 0 int1
XINT2 v1p v1n vcm vcm vref vcm p1 p1b p1d p1db p2 p2b p2d p2db a ab b bb rst rstb
+ ib2 v2p v2n avdd 0 int2

.options method=gear reltol=1e-4 vntol=1e-8 klu
* breakpoint hints (the transistor clock generator's edges)
.param tedge={0.5*tck}
.include benches/hints.inc
.tran 2n {130.2*tck}
.save v(clk) v(v1p) v(v1n)
.control
set num_threads=1
run
wrdata trim.txt v(clk) v(v1p) v(v1n)
quit
.endc
.end
