int1_coef: the drawn first integrator's DAC coefficient a1 = Cs1/Ci1 (signoff/int1.toml)
* The first integrator as one cell, int1, simulated from its extracted netlist (a cell of
* signoff/int1.toml with its layout), clocked by bench phase sources for 4 cycles, biased by
* the bias block, and loaded by the next stage, the second integrator (ip/int2.sp with
* OTA2; its CMFB is the drawn cmfb cell).
* a1 is read from the DAC alone: cycle 2 integrates with B (adds VREF), cycle 3 with A
* (subtracts VREF), at the same input u and trim code, so
*   a1 = (dv1(cycle 2) - dv1(cycle 3)) / (2 VREF)
* where dv1 is the change of v1 = OUTP - OUTN over one P2, read in the P1 phases around it.
* u and the trim array's charge cancel in the difference; the drawn Cs1 and Ci1 (with the
* wiring that each plate carries) set a1, to within OTA1's finite gain (about 0.03%).
* Figures: a1, v1_c1 .. v1_c3 (v1 after cycles 1-3, V), vref (the level read, V), and jump:
* the output's wrong-way jump when cycle 2's bottom plates switch (P2D), v1's extreme against
* the cycle's step over the 40 ns after P2 rises, over that step (the behavioural model's
* int1_jump, design review R17; the capacitive divide of Cs1's step by Ci1 and the output's
* load, with the OTA's first few nanoseconds in it).
* Phases (AVDD level, 1 ns edges, 100 ohm), 976.5625 ns cycle as benches/int1_ac.sp: P1 high
* until 238 ns and from 738.6 ns, P1D until 241 ns and from 741.6 ns, P2 250..726 ns, P2D
* 253..729 ns; B = P2D of even cycles, A = P2D of odd cycles. Reset (RST) until 0.8 cycle, in
* P1; PU (the CMFB's power-up tie) until 0.5 cycle.
* IB: from the bias block (ip/bias.sp), at each corner's current.
* VREF 1.2 V through 10 ohm with 100 nF; VCM 0.6 V and the trim taps TH/TL at VCM +/- 34.3 mV
* (refgen's VREF x 2/35 step; a1 does not depend on it) through 100 ohm; u = 0.3 V
* differential (UP 0.75 V, UN 0.45 V) through 100 ohm; trim code 32.
.include ip/bias.sp
.include ip/ota2.sp
.include ip/int2.sp
.param tck=976.5625n
.param tedge=249n

VDD avdd 0 {vdd}
VREFS vrefs 0 1.2
RREF vrefs vref 10
CREF vref 0 100n
VCMS vcms 0 0.6
RCM vcms vcm 100
VTHS ths 0 0.6343
RTH ths th 100
VTLS tls 0 0.5657
RTL tls tl 100
VUP ups 0 0.75
RUP ups up 100
VUN uns 0 0.45
RUN uns un 100

VP1   p1s   0 pulse({vdd} 0 238n 1n 1n 498.5625n {tck})
VP1B  p1bs  0 pulse(0 {vdd} 238n 1n 1n 498.5625n {tck})
VP1D  p1ds  0 pulse({vdd} 0 241n 1n 1n 498.5625n {tck})
VP1DB p1dbs 0 pulse(0 {vdd} 241n 1n 1n 498.5625n {tck})
VP2   p2s   0 pulse(0 {vdd} 249n 1n 1n 476n {tck})
VP2B  p2bs  0 pulse({vdd} 0 249n 1n 1n 476n {tck})
VP2D  p2ds  0 pulse(0 {vdd} 252n 1n 1n 476n {tck})
VP2DB p2dbs 0 pulse({vdd} 0 252n 1n 1n 476n {tck})
VA    as    0 pulse(0 {vdd} {tck+252n} 1n 1n 476n {2*tck})
VAB   abs   0 pulse({vdd} 0 {tck+252n} 1n 1n 476n {2*tck})
VB    bs    0 pulse(0 {vdd} 252n 1n 1n 476n {2*tck})
VBB   bbs   0 pulse({vdd} 0 252n 1n 1n 476n {2*tck})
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
VRST  rsts  0 pwl(0 {vdd} {0.8*tck} {vdd} {0.8*tck+1n} 0)
VRSTB rstbs 0 pwl(0 0 {0.8*tck} 0 {0.8*tck+1n} {vdd})
VPU   pus   0 pwl(0 {vdd} {0.5*tck} {vdd} {0.5*tck+1n} 0)
RRST  rsts  rst  100
RRSTB rstbs rstb 100
RPU   pus   pu   100
* static logic levels: trim code 32 (T5 = 1, T0-T4 = 0); int2's reset off
VLO los 0 0
VHI his 0 {vdd}
RLO los lo 100
RHI his hi 100

XBIAS vref ib ib2 rdya avdd 0 bias
XINT1 up un vref vcm th tl p1 p1b p1d p1db p2 p2b p2d p2db a ab b bb rst rstb pu
+ lo lo lo lo lo hi hi hi hi hi hi lo ib v1p v1n avdd 0 int1
* the next stage as load: the second integrator, reset off (int2's outputs are not read)
XINT2 v1p v1n up un vref vcm p1 p1b p1d p1db p2 p2b p2d p2db a ab b bb lo hi pu
+ ib2 v2p v2n avdd 0 int2

.options method=gear reltol=1e-4 vntol=1e-8 klu
.include benches/hints.inc
.tran 0.5n {3.97*tck}
.save v(v1p) v(v1n) v(vref)
.control
set num_threads=1
* the operating point: ngspice's transient op alone, its step held to 10 ns (its default 100 ns).
* Newton, gmin stepping and source stepping failed at all four corners (their run logs); with
* the default step the transient op itself stopped at ff_cold ('timestep too small'), as a
* transient does where the kit's PSP devices take long steps (kit-notes, "Why ngspice stops")
optran 0 0 0 10n 10u 0
run
* v1 in the P1 phase after cycles 1, 2 and 3 (the OTA only holds there): 0.80-0.95 of the
* cycle (tck = 976.5625 ns)
meas tran v1p_c1 avg v(v1p) from=1757.8125n to=1904.296875n
meas tran v1n_c1 avg v(v1n) from=1757.8125n to=1904.296875n
meas tran v1p_c2 avg v(v1p) from=2734.375n to=2880.859375n
meas tran v1n_c2 avg v(v1n) from=2734.375n to=2880.859375n
meas tran v1p_c3 avg v(v1p) from=3710.9375n to=3857.421875n
meas tran v1n_c3 avg v(v1n) from=3710.9375n to=3857.421875n
meas tran vref avg v(vref) from=1953.125n to=2929.6875n
let v1_c1 = v1p_c1 - v1n_c1
let v1_c2 = v1p_c2 - v1n_c2
let v1_c3 = v1p_c3 - v1n_c3
let a1 = ((v1_c2 - v1_c1) - (v1_c3 - v1_c2)) / (2*vref)
* the jump: v1 just before cycle 2's P2 (2198 ns) and its extremes from P2's rise (2203 ns)
* over 40 ns; the step of cycle 2 is v1_c2 - v1_c1, the jump the extreme against its sign
let v1d = v(v1p) - v(v1n)
meas tran v1_pre find v1d at=2198n
meas tran v1_max max v1d from=2203n to=2243n
meas tran v1_min min v1d from=2203n to=2243n
let step2 = v1_c2 - v1_c1
let jump = (v1_pre - v1_min) / step2
if step2 < 0
  let jump = (v1_max - v1_pre) / (-step2)
end
echo "a1 = $&a1"
echo "jump = $&jump"
echo "v1_c1 = $&v1_c1"
echo "v1_c2 = $&v1_c2"
echo "v1_c3 = $&v1_c3"
echo "vref = $&vref"
* quit: ngspice -b would otherwise run the netlist's .tran again (docs/notes/batch-run-twice.md)
quit
.endc
.end
