* comp bench: StrongARM comparator, SR latch and switch drivers (sign-off deck)
* signoff supplies models, .temp, .param vdd/dvdd and the comp cell.
* Clocks: P2 and P2D (P2 delayed 7 ns) from bench sources with 1 ns edges through 100 ohm,
* 1.024 MHz, P2 high 470 ns. Inputs: sources at CM 1.2 V through 10 kohm; the differential
* input changes in P1 (450 ns before each P2 rise) and steps through
*   +1 mV, -1 mV, +100 uV, -100 uV, +0.6 V, -0.6 V, +100 uV, -100 uV
* (the last two follow a large opposite decision: memory/hysteresis).
* Loads: 0.2 pF of switch gates on each of A AB B BB.
* Prints: errors (wrong decisions of the 8), t_decide_ns (worst P2 rise to Y or YB at 90 %
* for the 1 mV cases), ab_overlap_ns (time with A and B both above vdd/2), iavdd_ua
* (AVDD average over 6 cycles), iavdd_p1_na (AVDD current late in a P2-low phase),
* yy_overlap_ns (Y and YB both high; 0 expected), t_drv_ns (P2D to A at 90 %),
* kick_cm_mv and kick_diff_mv (largest kickback at the input pins behind 10 kohm).

VAVDD avdd 0 {vdd}
VAVSS avss 0 0

VP2  p2s  0 PULSE(0 {vdd} 200n 1n 1n 470n 976.5625n)
VP2D p2ds 0 PULSE(0 {vdd} 207n 1n 1n 470n 976.5625n)
RP2  p2s  p2  100
RP2D p2ds p2d 100

VINP sp 0 PWL(0 1.2 20.0000n 1.200000 25.0000n 1.200500 726.5625n 1.200500 731.5625n 1.199500
+ 1703.1250n 1.199500 1708.1250n 1.200050 2679.6875n 1.200050 2684.6875n 1.199950
+ 3656.2500n 1.199950 3661.2500n 1.500000 4632.8125n 1.500000 4637.8125n 0.900000
+ 5609.3750n 0.900000 5614.3750n 1.200050 6585.9375n 1.200050 6590.9375n 1.199950)
VINN sn 0 PWL(0 1.2 20.0000n 1.200000 25.0000n 1.199500 726.5625n 1.199500 731.5625n 1.200500
+ 1703.1250n 1.200500 1708.1250n 1.199950 2679.6875n 1.199950 2684.6875n 1.200050
+ 3656.2500n 1.200050 3661.2500n 0.900000 4632.8125n 0.900000 4637.8125n 1.500000
+ 5609.3750n 1.500000 5614.3750n 1.199950 6585.9375n 1.199950 6590.9375n 1.200050)
RINP sp inp 10k
RINN sn inn 10k

XDUT inp inn p2 p2d y yb a ab b bb avdd avss comp

CLA  a  0 0.2p
CLAB ab 0 0.2p
CLB  b  0 0.2p
CLBB bb 0 0.2p

* A and B both above vdd/2, and Y and YB both above vdd/2 (bench-side indicators,
* integrated below; the NOR latch passes through Y = YB = 0, never 1, when it flips)
BOV ov 0 V = u(v(a)-0.5*vdd)*u(v(b)-0.5*vdd)
BOY oy 0 V = u(v(y)-0.5*vdd)*u(v(yb)-0.5*vdd)

* defined latch start: Y = 0 so that the first (+1 mV) decision flips it
.ic v(y)=0 v(yb)={vdd}

* KLU as in every transient (kit-notes, "Speed"); no breakpoint hints: P2 and P2D are bench
* sources, so every phase edge is a breakpoint itself
.options method=gear reltol=1e-4 vntol=1e-8 klu
.tran 0.5n 7700n
.save v(sp) v(sn) v(inp) v(inn) v(p2) v(p2d) v(y) v(yb) v(a) v(ab) v(b) v(bb) v(ov) v(oy) i(VAVDD)

* decisions, read 400 ns after each P2 rise (expected Y: 1 0 1 0 1 0 1 0)
.meas tran y0 FIND v(y) AT=600n
.meas tran y1 FIND v(y) AT=1576.5625n
.meas tran y2 FIND v(y) AT=2553.125n
.meas tran y3 FIND v(y) AT=3529.6875n
.meas tran y4 FIND v(y) AT=4506.25n
.meas tran y5 FIND v(y) AT=5482.8125n
.meas tran y6 FIND v(y) AT=6459.375n
.meas tran y7 FIND v(y) AT=7435.9375n
.meas tran errors param='(y0<0.5*vdd)+(y1>0.5*vdd)+(y2<0.5*vdd)+(y3>0.5*vdd)+(y4<0.5*vdd)+(y5>0.5*vdd)+(y6<0.5*vdd)+(y7>0.5*vdd)'

* 1 mV cases: P2 (at the pin) crossing vdd/2 to the rising output at 90 %
.meas tran td0 TRIG v(p2) VAL={0.5*vdd} RISE=1 TARG v(y)  VAL={0.9*vdd} RISE=1
.meas tran td1 TRIG v(p2) VAL={0.5*vdd} RISE=2 TARG v(yb) VAL={0.9*vdd} RISE=1 TD=1100n
.meas tran t_decide_ns param='1e9*max(td0,td1)'

.meas tran tov INTEG v(ov) FROM=0 TO=7700n
.meas tran ab_overlap_ns param='1e9*tov'
.meas tran toy INTEG v(oy) FROM=0 TO=7700n
.meas tran yy_overlap_ns param='1e9*toy'

* driver: P2D (pin) at vdd/2 to A at 90 % in the first cycle (0.2 pF load)
.meas tran tdrv TRIG v(p2d) VAL={0.5*vdd} RISE=1 TARG v(a) VAL={0.9*vdd} RISE=1
.meas tran t_drv_ns param='1e9*tdrv'

* kickback seen at the pins through the 10 kohm sources (common mode and differential)
.meas tran kcm MIN par('0.5*(v(inp)+v(inn))-1.2') FROM=100n TO=7700n
.meas tran kdmax MAX par('v(inp)-v(inn)-v(sp)+v(sn)') FROM=100n TO=7700n
.meas tran kdmin MIN par('v(inp)-v(inn)-v(sp)+v(sn)') FROM=100n TO=7700n
.meas tran kick_cm_mv param='-1e3*kcm'
.meas tran kick_diff_mv param='1e3*max(kdmax,-kdmin)'

.meas tran iavg AVG i(VAVDD) FROM=200n TO=6059.375n
.meas tran iavdd_ua param='-1e6*iavg'
.meas tran ip1 AVG i(VAVDD) FROM=1000n TO=1150n
.meas tran iavdd_p1_na param='-1e9*ip1'

.control
set num_threads=1
.endc
.end
