* Body of the overload bench (benches/overload.sp) and of the stable-range runs
* (benches/stable_range.sp): the whole modulator with supplies, reference, clock, logic pins,
* loads and integration settings as benches/mod_body.inc (mod_dc, mod_fs), and an input that
* steps. Each deck includes ip/int1.sp, ip/int2.sp, ip/modulator.sp and sets .param vovl (V,
* differential, the input until tstep), vin (after it), novl, ncyc, tck, trst and tstep.
* Writes ovl.txt and jn.txt (benches/overload.sp lists what each holds).
VAVDD avdd 0 PWL(0 0 1u {vdd})
VDVDD dvdd 0 {dvdd}
* bench reference: 1.2 V through 1 ohm, ramped with AVDD (as mod_body.inc)
VREFS vrefs 0 PWL(0 0 1u 1.2)
RREF vrefs vref 1

* input: CM 0.6 V, +vovl/2 each side until tstep, then +vin/2, each through 100 ohm
VINP inps 0 PWL(0 0 1u {0.6+vovl/2} {tstep} {0.6+vovl/2} {tstep+1n} {0.6+vin/2})
VINN inns 0 PWL(0 0 1u {0.6-vovl/2} {tstep} {0.6-vovl/2} {tstep+1n} {0.6-vin/2})
RINP inps inp 100
RINN inns inn 100
* clock: DVDD level, 1 ns edges, 100 ohm; high = P2. First rising edge at 0.5 tck.
VCLK clks 0 PULSE(0 {dvdd} {0.5*tck} 1n 1n {0.5*tck-1n} {tck})
RCLK clks clk 100
* logic pins through 1 kohm: RSTI holds both integrators until trst; trim code 32
VRST rsts 0 PWL(0 {dvdd} {trst} {dvdd} {trst+1n} 0)
RRST rsts rsti 1k
VCAL cal 0 0
VT5 t5s 0 {dvdd}
RT5 t5s trim5 1k
VT0 trim0 0 0
VT1 trim1 0 0
VT2 trim2 0 0
VT3 trim3 0 0
VT4 trim4 0 0
* BS and RDY each load a logic input
CBS bs 0 5f
CRDY rdy 0 5f

XDUT avdd 0 dvdd 0 vref inp inn clk rsti cal trim0 trim1 trim2 trim3 trim4 trim5 bs rdy modulator

.options method=gear reltol=1e-4 vntol=1e-8 klu
* breakpoint hints (the transistor clock generator's edges)
.param tedge={0.5*tck}
.include benches/hints.inc
.tran 2n {ncyc*tck}
.save v(avdd) v(clk) v(bs) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(xdut.up) v(xdut.un)
+ v(xdut.xint1.sump) v(xdut.xint1.sumn) v(xdut.xint1.cmc) v(xdut.xint2.sum2p) v(xdut.xint2.sum2n)
+ v(xdut.xint2.xsc.t2p) v(xdut.xint2.xsc.t2n) v(xdut.xint2.xsc.bs2p) v(xdut.xint2.xsc.bs2n)
+ v(xdut.xint2.xsc.bfp) v(xdut.xint2.xsc.bfn) v(xdut.xint2.cmc)
.control
set num_threads=1
run
wrdata ovl.txt v(clk) v(bs) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)
set wr_singlescale
set wr_vecnames
wrdata jn.txt v(avdd) v(xdut.up) v(xdut.un) v(xdut.xint1.sump) v(xdut.xint1.sumn) v(xdut.v1p) v(xdut.v1n) v(xdut.xint1.cmc) v(xdut.xint2.sum2p) v(xdut.xint2.sum2n) v(xdut.xint2.xsc.t2p) v(xdut.xint2.xsc.t2n) v(xdut.xint2.xsc.bs2p) v(xdut.xint2.xsc.bs2n) v(xdut.xint2.xsc.bfp) v(xdut.xint2.xsc.bfn) v(xdut.v2p) v(xdut.v2n) v(xdut.xint2.cmc)
quit
.endc
