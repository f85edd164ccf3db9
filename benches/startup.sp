startup: self-biased start-up of the whole modulator from an AVDD ramp
* AVDD ramps from 0 to {vdd} in 10 us with DVDD and CLK already present and VREF and the
* inputs ramping with it (VREF held up before AVDD stops ngspice, docs/notes/sim-speed.md); CAL and RSTI are held high, as the calibration logic holds them until RDY.
* Figures (benches/startup_post.py), all from the instant AVDD reaches 90% of {vdd}:
*   t_rdy_us    RDY (DVDD level) rises
*   t_bias_us   the OTA1 bias line (IB1 pin) stays within 5 mV of its final sample
*   t_int1_us, t_int2_us   each integrator's output common mode stays within 10 mV of its
*               final sample
*   t_ready_us  the latest of the four (the start-up row)
* IB1 and the common modes are sampled once a cycle, 10 ns before CLK rises (their ripple
* within a cycle is the switching, not the start-up); the final samples are the run's last,
* and each figure must hold for 6 cycles before the run's end or the post script fails.
* The run ends at 24 us, 15 us after AVDD's 90%: it shows figures up to 9.1 us (6 cycles of
* hold after them), and a slower start fails the post script rather than passing (so does a
* waveform that ends before 24 us). Runs of this deck to 40 us (schematic, 2026-12-24):
* 7.08-7.49 us at the four corners; CI's run of 108568d (32 us): 7.27 us at ff_cold, the
* latest. 24 us rather than 32 (design review R22): the start-up figure is read early.
.include ip/int1.sp
.include ip/int2.sp
.include ip/modulator.sp
.param tck=976.5625n

VAVDD avdd 0 PWL(0 0 10u {vdd})
VDVDD dvdd 0 {dvdd}
VREFS vrefs 0 PWL(0 0 10u 1.2)
* bench reference: 1.2 V through 1 ohm, buffered, ramped with AVDD (10 ohm, or VREF up
* before AVDD, stops ngspice, docs/notes/sim-speed.md)
RREF vrefs vref 1

VINP inps 0 PWL(0 0 10u 0.6)
VINN inns 0 PWL(0 0 10u 0.6)
RINP inps inp 100
RINN inns inn 100
VCLK clks 0 PULSE(0 {dvdd} {0.5*tck} 1n 1n {0.5*tck-1n} {tck})
RCLK clks clk 100
VRST rsts 0 {dvdd}
RRST rsts rsti 1k
VCAL cals 0 {dvdd}
RCAL cals cal 1k
VT5 t5s 0 {dvdd}
RT5 t5s trim5 1k
VT0 trim0 0 0
VT1 trim1 0 0
VT2 trim2 0 0
VT3 trim3 0 0
VT4 trim4 0 0
CBS bs 0 5f
CRDY rdy 0 5f

XDUT avdd 0 dvdd 0 vref inp inn clk rsti cal trim0 trim1 trim2 trim3 trim4 trim5 bs rdy modulator

.options method=gear reltol=1e-4 vntol=1e-8 klu
* breakpoint hints (the transistor clock generator's edges)
.param tedge={0.5*tck}
.include benches/hints.inc
.tran 2n 24u
.save v(avdd) v(rdy) v(xdut.ib1) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(clk)
.control
set num_threads=1
run
wrdata startup.txt v(avdd) v(rdy) v(xdut.ib1) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(clk)
quit
.endc
.end
