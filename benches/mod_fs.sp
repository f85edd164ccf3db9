mod_fs: whole modulator on transistors converting -0.96 V differential DC (80% of full scale)
* Every block is its transistor subcircuit (cells lsup lsdn clkgen bias refgen ota1 ota2 cmfb
* trimdac comp from the configuration; the levels above them are included here).
* The circuit, sources and figures are in benches/mod_body.inc (shared with mod_dc).
* N = 64 here (150 cycles, as mod_dc): an ideal loop's sinc2 of 64 errs by up to 1.41 mV at
* -0.96 V, of 128 by up to 0.23 mV (python3 model/ideal_loop.py); 64 keeps the run near
* half an hour at about 11 s a cycle (docs/review.md, R6).
.include ip/int1.sp
.include ip/int2.sp
.include ip/modulator.sp
.param vin=-0.96 ncyc=150
* reltol 5e-5 (mod_dc keeps 1e-4): at 1e-4 ngspice stopped this deck at tt with 'timestep
* too small' at 108 us of 146 us; at 5e-5 it runs through (docs/notes/sim-speed.md, 7 and 8)
.options method=gear reltol=5e-5 vntol=1e-8 gmin=1e-14
.include benches/mod_body.inc
.end
