int2_coef: the second integrator's coefficients and their signs, from a transient (design review R2)
* int2 with its real clock generator (through an up-shifter), bias, reference levels and
* comparator drivers. The comparator's inputs get a bench square wave so that Y alternates
* 1, 0, 1, ... and the DAC cancels over each pair of cycles. Two windows of 10 cycles, each
* starting with 2 cycles of reset:
*   window A (cycles 0-9):   v1 = +0.1 V differential (V1P/V1N 1.25/1.15 V), u = 0
*   window B (cycles 10-19): v1 = 0, u = +0.1 V differential (UP/UN 0.65/0.55 V)
* Per window, v2 is sampled at each fall of CLK (int2 holds in P2); the slope over pairs
* of cycles gives a2 (window A) and b2 (window B) with their signs, and the alternating
* steps give c2, the DAC's coefficient (Y = 1 subtracts: c2 > 0).
* Right: a2 = +0.2, b2 = +0.1, c2 = +0.1. Cff's input left uncrossed gives b2 = -0.1.
* Figures (benches/coef_post.py --window 10): a2, b2, c2.
* Why the transistor clock generator and a supply ramp, not bench phases with the supplies at
* their levels from the start (a version that took 60% of the time): with those, the planted
* fault cff_dac_uncrossed's copy stopped at ff_cold in its operating point ('Transient op
* failed, timestep too small', CI's run of 8fc3b3a); from a ramp the operating point is the
* circuit at 0 V, and the hints carry the run through the ramp.
.include ip/int2.sp
.param tck=976.5625n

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
* PU: the CMFBs' power-up tie (in the modulator not RDYA), high with AVDD's ramp and released
* 0.1 us after it, in P1; the CM loops then run through the reset (design review R8)
VPU pus 0 PWL(0 0 1u {vdd} 1.1u {vdd} 1.101u 0)
RPU pus pu 1k
* reset from a quarter cycle before each window to the P2 of its cycle 1 (int2 holds in P2):
* no source edge falls on a CLK edge (coincident breakpoints stop ngspice)
VRST rst 0 PULSE(0 {vdd} {0.25*tck} 1n 1n {1.5*tck-1n} {10*tck})
VRSTB rstb 0 PULSE({vdd} 0 {0.25*tck} 1n 1n {1.5*tck-1n} {10*tck})
* v1 source (window A) and u source (window B), ramped with AVDD, changing in reset, 1 kohm
VV1P v1ps 0 PWL(0 0 1u 1.25 {10.3*tck} 1.25 {10.3*tck+1n} 1.2)
VV1N v1ns 0 PWL(0 0 1u 1.15 {10.3*tck} 1.15 {10.3*tck+1n} 1.2)
RV1P v1ps v1p 1k
RV1N v1ns v1n 1k
VUP ups 0 PWL(0 0 1u 0.6 {10.3*tck} 0.6 {10.3*tck+1n} 0.65)
VUN uns 0 PWL(0 0 1u 0.6 {10.3*tck} 0.6 {10.3*tck+1n} 0.55)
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
* breakpoint hints (the transistor clock generator's edges)
.param tedge={0.5*tck}
.include benches/hints.inc
* and, in this deck, a corner every 10 ns through the rest of its 1 us supply ramp (485 ns to
* 1.095 us, 5 ns off VHINTC's and VHINTA's corners): the planted fault's copy stopped at
* ff_cold at 516 ns, 28 ns after CLK's first edge with the ramp still rising (CI's run of
* ba6a020)
VHINTD hintd 0 PWL(485n 0 495n 1 505n 0 515n 1 525n 0 535n 1 545n 0 555n 1 565n 0 575n 1 585n 0 595n 1 605n 0 615n 1 625n 0 635n 1 645n 0 655n 1 665n 0 675n 1 685n 0 695n 1 705n 0 715n 1 725n 0 735n 1 745n 0 755n 1 765n 0 775n 1 785n 0 795n 1 805n 0 815n 1 825n 0 835n 1 845n 0 855n 1 865n 0 875n 1 885n 0 895n 1 905n 0 915n 1 925n 0 935n 1 945n 0 955n 1 965n 0 975n 1 985n 0 995n 1 1005n 0 1015n 1 1025n 0 1035n 1 1045n 0 1055n 1 1065n 0 1075n 1 1085n 0 1095n 1)
RHINTD hintd 0 1k
.tran 2n {20*tck+0.2*tck}
.save v(clk) v(v2p) v(v2n)
.control
set num_threads=1
run
wrdata coef.txt v(clk) v(v2p) v(v2n)
quit
.endc
.end
