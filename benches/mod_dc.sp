mod_dc: whole modulator on transistors converting a +0.3 V differential DC input
* Every block is its transistor subcircuit (cells lsup lsdn clkgen bias refgen ota1 ota2 cmfb
* trimdac comp from the configuration; the levels above them are included here).
* The circuit, sources and figures are in benches/mod_body.inc (shared with mod_fs).
* N = 64 here (150 cycles): this run is made at every corner, and at +0.3 V = VREF/4 an
* ideal loop's sinc2 of 64 errs by 0 mV, and by at most 1.03 mV for inputs within 10 mV of it
* (python3 model/ideal_loop.py), leaving the circuit's own error in view against 3 mV.
.include ip/int1.sp
.include ip/int2.sp
.include ip/modulator.sp
.param vin=0.3 ncyc=150
.options method=gear reltol=1e-4 vntol=1e-8 gmin=1e-14
.include benches/mod_body.inc
.end
