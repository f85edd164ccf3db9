* Body of the whole-modulator DC benches (mod_dc, mod_fs): each deck sets .param vin (V,
* differential) and includes ip/int1.sp, ip/int2.sp, ip/modulator.sp before this file.
* Supplies from the corner: AVDD = {vdd} (ramped in 1 us from 0, so that the bias starts
* itself), DVDD = {dvdd}. The 1.2 V reference and the inputs ramp with AVDD (a board's
* reference and front end run from the same supply; held at full value while AVDD is low
* they forward-bias the PMOS switch junctions, see docs/notes/vref-before-avdd.md). They and
* the logic pins come through real source resistances with 1 ns edges. RSTI holds both integrators for the first
* cycles up to trst, then the loop runs from reset with the input applied (architecture
* section 7).
* Trim code 32 (TRIM5 = 1): +0.39 mV of trim, within half an LSB of none.
* Each deck also sets .param ncyc, the cycles to run (the post script's --start, --n and
* --span must fit in it), imeas, the first cycle of the supply current's average, and trst,
* the instant RSTI falls (in P1: mod_dc and mod_fs 4.25 cycles).
* Integration: gear at reltol 1e-4, vntol 1e-8, KLU, the internal step held to 2 ns, with the
* breakpoint hints of benches/hints.inc (kit-notes, "Why ngspice stops" and "Speed";
* docs/notes/sim-speed.md).
* Figures: iavdd_ua (mean AVDD current from cycle imeas, a .param of each deck, to the end,
* from this transient), and
* from benches/mod_post.py: est_mv and err_mv (incremental read-out, design review R9),
* est_sinc2_mv beside it, v1_mean_mv (the feedforward's signature), v1's differential,
* common-mode and per-side peaks (R14), density and the record's cycles.
.param tck=976.5625n

VAVDD avdd 0 PWL(0 0 1u {vdd})
VDVDD dvdd 0 {dvdd}
* bench reference: 1.2 V through 1 ohm, a buffered bench reference (through 10 ohm, with or
* without a 100 nF board capacitor, ngspice stops on 'timestep too small' within tens of
* cycles, docs/notes/sim-speed.md)
VREFS vrefs 0 PWL(0 0 1u 1.2)
RREF vrefs vref 1

* input: CM 0.6 V, +-vin/2, each through 100 ohm
VINP inps 0 PWL(0 0 1u {0.6+vin/2})
VINN inns 0 PWL(0 0 1u {0.6-vin/2})
RINP inps inp 100
RINN inns inn 100
* clock: DVDD level, 1 ns edges, 100 ohm; high = P2. First rising edge at 0.5 tck.
VCLK clks 0 PULSE(0 {dvdd} {0.5*tck} 1n 1n {0.5*tck-1n} {tck})
RCLK clks clk 100
* logic pins through 1 kohm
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
.meas tran iavdd_a avg i(VAVDD) from={imeas*tck} to={ncyc*tck}
.meas tran iavdd_ua param='-iavdd_a*1e6'
.save v(clk) v(bs) v(rdy) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) i(VAVDD)
.control
set num_threads=1
run
wrdata mod.txt v(clk) v(bs) v(xdut.v1p) v(xdut.v1n)
quit
.endc
