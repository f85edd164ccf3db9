int2_coef: the second integrator's coefficients and their signs, from a transient (design review R2)
* int2 with bench phases (the clock generator's edges from bench sources, as in int1_coef,
* int1_ac and trim), bias, reference levels and comparator drivers. The comparator's inputs
* get a bench square wave so that Y alternates 1, 0, 1, ... and the DAC cancels over each
* pair of cycles. Two windows of 8 cycles (nwin), each starting with 2 cycles of reset:
*   window A (cycles 0-7):   v1 = +0.1 V differential (V1P/V1N 1.25/1.15 V), u = 0
*   window B (cycles 8-15):  v1 = 0, u = +0.1 V differential (UP/UN 0.65/0.55 V)
* (benches/coef_post.py's --window must equal nwin.) With the transistor clock generator
* (through an up-shifter) and a 1 us supply ramp, windows of 10 cycles gave a2 0.1999-0.2000
* and b2 0.0999 at the four corners (CI's run of 2971794), windows of 8 the same at tt and
* ff_cold; these bench phases give a2 0.2012 and b2 and c2 0.1007 at tt and ss_cold (signoff
* sim, 2026-12-24) in 60% of that deck's time. The 0.6% between the two comes with the bench
* (the same int2 in both: the phases' edges, the supplies at level from the start); both lie
* inside the rows, whose point is the coefficients' signs (design review R2).
* Per window, v2 is sampled at each fall of CLK (int2 holds in P2); the slope over pairs
* of cycles gives a2 (window A) and b2 (window B) with their signs, and the alternating
* steps give c2, the DAC's coefficient (Y = 1 subtracts: c2 > 0).
* Right: a2 = +0.2, b2 = +0.1, c2 = +0.1. Cff's input left uncrossed gives b2 = -0.1.
* Figures (benches/coef_post.py): a2, b2, c2.
.include ip/int2.sp
.param tck=976.5625n
* nwin: the cycles of each window (A, then B)
.param nwin=8

VAVDD avdd 0 {vdd}
VREFS vrefs 0 1.2
* bench reference: 1.2 V through 1 ohm, buffered; AVDD and VREF at their levels from the start
* (the bench phases follow no supply ramp, as in int1_coef)
RREF vrefs vref 1

* CLK (DVDD level): only the time base of the post script's samples (v2 at each fall)
VCLK clks 0 PULSE(0 {dvdd} {0.5*tck} 1n 1n {0.5*tck-1n} {tck})
RCLK clks clk 1k
* bench phases (AVDD level, 1 ns edges, 100 ohm): P2 rises 1 ns after CLK rises, P2D 3 ns
* later; P2 falls 10 ns before CLK falls, P2D 3 ns later; P1 rises 13 ns after P2D falls
* and falls 11 ns before P2 rises, P1D 3 ns after P1 (clkgen's figures at tt: 10 ns of
* non-overlap, 7 ns of delay)
.param tp2={0.5*tck+1n}
VP2   p2s   0 pulse(0 {vdd} {tp2} 1n 1n {0.5*tck-12n} {tck})
VP2B  p2bs  0 pulse({vdd} 0 {tp2} 1n 1n {0.5*tck-12n} {tck})
VP2D  p2ds  0 pulse(0 {vdd} {tp2+3n} 1n 1n {0.5*tck-12n} {tck})
VP2DB p2dbs 0 pulse({vdd} 0 {tp2+3n} 1n 1n {0.5*tck-12n} {tck})
VP1   p1s   0 pulse({vdd} 0 {tp2-11n} 1n 1n {0.5*tck+20n} {tck})
VP1B  p1bs  0 pulse(0 {vdd} {tp2-11n} 1n 1n {0.5*tck+20n} {tck})
VP1D  p1ds  0 pulse({vdd} 0 {tp2-8n} 1n 1n {0.5*tck+20n} {tck})
VP1DB p1dbs 0 pulse(0 {vdd} {tp2-8n} 1n 1n {0.5*tck+20n} {tck})
RP1   p1s   p1   100
RP1B  p1bs  p1b  100
RP1D  p1ds  p1d  100
RP1DB p1dbs p1db 100
RP2   p2s   p2   100
RP2B  p2bs  p2b  100
RP2D  p2ds  p2d  100
RP2DB p2dbs p2db 100
XBIAS vref ib1 ib2 rdya avdd 0 bias
XREF vref vcm th tl 0 refgen
* PU: the CMFBs' power-up tie (in the modulator not RDYA), high with AVDD's ramp and released
* 0.1 us after it, in P1; the CM loops then run through the reset (design review R8)
VPU pus 0 PWL(0 {vdd} {0.25*tck} {vdd} {0.25*tck+1n} 0)
RPU pus pu 1k
* reset from a quarter cycle before each window to the P2 of its cycle 1 (int2 holds in P2):
* no source edge falls on a CLK edge (coincident breakpoints stop ngspice)
VRST rst 0 PULSE(0 {vdd} {0.25*tck} 1n 1n {1.5*tck-1n} {nwin*tck})
VRSTB rstb 0 PULSE({vdd} 0 {0.25*tck} 1n 1n {1.5*tck-1n} {nwin*tck})
* v1 source (window A) and u source (window B), ramped with AVDD, changing in reset, 1 kohm
VV1P v1ps 0 PWL(0 1.25 {(nwin+0.3)*tck} 1.25 {(nwin+0.3)*tck+1n} 1.2)
VV1N v1ns 0 PWL(0 1.15 {(nwin+0.3)*tck} 1.15 {(nwin+0.3)*tck+1n} 1.2)
RV1P v1ps v1p 1k
RV1N v1ns v1n 1k
VUP ups 0 PWL(0 0.6 {(nwin+0.3)*tck} 0.6 {(nwin+0.3)*tck+1n} 0.65)
VUN uns 0 PWL(0 0.6 {(nwin+0.3)*tck} 0.6 {(nwin+0.3)*tck+1n} 0.55)
RUP ups up 100
RUN uns un 100
* comparator inputs: +0.05 V in even cycles (Y = 1), -0.05 V in odd ones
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
XINT2 v1p v1n up un vref vcm p1 p1b p1d p1db p2 p2b p2d p2db a ab b bb rst rstb pu
+ ib2 v2p v2n avdd 0 int2
* its load: the comparator input
XCL v2p v2n p2 p2d yl ylb al alb bl blb avdd 0 comp

.options method=gear reltol=1e-4 vntol=1e-8 klu
* breakpoint hints (kit-notes: every transient gets them; tedge is CLK's first edge)
.param tedge={0.5*tck}
.include benches/hints.inc
.tran 2n {2*nwin*tck+0.2*tck}
.save v(clk) v(v2p) v(v2n)
.control
set num_threads=1
run
wrdata coef.txt v(clk) v(v2p) v(v2n)
quit
.endc
.end
