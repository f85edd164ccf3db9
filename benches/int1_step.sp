int1_step: first integrator settling after the worst full-scale step (design review R4)
* The first integrator with its real neighbours: clock generator (through an up-shifter),
* bias, reference levels, comparator drivers for the DAC switches, and the second
* integrator as its load (Cs2 tracks v1 in P2). u = +FS (UP = 1.2 V, UN = 0 V, each through
* 100 ohm); the comparator's inputs are held at -0.1 V so Y = 0 and the DAC adds VREF:
* one P2 moves v1 by a1 (1.2 + 1.2) V = 1.2 V differential (0.6 V per side), starting from
* reset, the largest step of the loop (architecture section 5).
* Figures (benches/step_post.py): settle_ns, from P2's rise in the step cycle to the last time
* |v1 - v1_final| > 0.1% of the step, v1_final taken 1 ns before P2 falls (so the figure is
* the settling within the phase, measured from P2's rise, which is earlier than P2D's);
* step_v, the step itself; cm_step_v, the outputs' common mode at P2's rise in the step cycle
* (VCMO is 1.2 V). iavdd_ua: mean AVDD current of the whole bench before the step.
.include ip/int1.sp
.include ip/int2.sp
.param tck=976.5625n

VAVDD avdd 0 PWL(0 0 1u {vdd})
VDVDD dvdd 0 {dvdd}
VREFS vrefs 0 PWL(0 0 1u 1.2)
* bench reference: 1.2 V through 1 ohm, buffered, ramped with AVDD (10 ohm, or VREF up
* before AVDD, stops ngspice, docs/notes/sim-speed.md)
RREF vrefs vref 1

* u = +FS: each pin through 100 ohm
VUP ups 0 PWL(0 0 1u 1.2)
RUP ups up 100
VUN uns 0 0
RUN uns un 100
* clock at DVDD level, high = P2, into an up-shifter and the clock generator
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
* reset both integrators for 6 cycles, released a quarter cycle into cycle 6 (in P1, away
* from CLK's edges; AVDD-level logic through 1 kohm, 1 ns edges). PU falls 0.1 us after the
* supply ramp, so the CM loops run about five cycles in reset before the step, as they do
* through each RSTI of the calibration, which comes long after RDY (design review R8)
VRST rsts 0 PWL(0 {vdd} {6.25*tck} {vdd} {6.25*tck+1n} 0)
RRST rsts rst 1k
VRSTB rstbs 0 PWL(0 0 {6.25*tck} 0 {6.25*tck+1n} {vdd})
RRSTB rstbs rstb 1k
* trim code 32
VT5 t5 0 {vdd}
VT5B t5b 0 0
VT0 t0 0 0
VT1 t1 0 0
VT2 t2 0 0
VT3 t3 0 0
VT4 t4 0 0
VT0B t0b 0 {vdd}
VT1B t1b 0 {vdd}
VT2B t2b 0 {vdd}
VT3B t3b 0 {vdd}
VT4B t4b 0 {vdd}
* comparator held at a -0.1 V decision: Y = 0, B drives the DAC (adds VREF)
VCI cinp 0 1.15
VCN cinn 0 1.25
XCMP cinp cinn p2 p2d y yb a ab b bb avdd 0 comp
XINT1 up un vref vcm th tl p1 p1b p1d p1db p2 p2b p2d p2db a ab b bb rst rstb pu
+ t0 t1 t2 t3 t4 t5 t0b t1b t2b t3b t4b t5b ib1 v1p v1n avdd 0 int1
* the next stage as load
XINT2 v1p v1n up un vref vcm p1 p1b p1d p1db p2 p2b p2d p2db a ab b bb rst rstb pu
+ ib2 v2p v2n avdd 0 int2

.options method=gear reltol=1e-4 vntol=1e-8 klu
* breakpoint hints (the transistor clock generator's edges)
.param tedge={0.5*tck}
.include benches/hints.inc
.tran 0.5n {7.2*tck}
.meas tran iavdd_a avg i(VAVDD) from={4.5*tck} to={5.5*tck}
.meas tran iavdd_ua param='-iavdd_a*1e6'
.save v(p2) v(rst) v(v1p) v(v1n) i(VAVDD)
.control
set num_threads=1
run
wrdata step.txt v(p2) v(rst) v(v1p) v(v1n)
quit
.endc
.end
