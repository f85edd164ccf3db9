mod_dc: whole modulator on transistors converting a +0.3 V differential DC input
* Every block is its transistor subcircuit (cells lsup lsdn clkgen bias refgen ota1 ota2 cmfb
* trimdac comp from the configuration; the levels above them are included here).
* The circuit, sources and figures are in benches/mod_body.inc (shared with mod_fs).
* 26 cycles: 4 of reset, 4 for the loop to leave it, a record of 12 to 16 cycles read out
* incrementally (benches/mod_post.py; exact for the ideal loop, so what it shows is the
* circuit's own error, whatever the record's length), and 1.75 cycles to read v1 after the
* record's last cycle.
.include ip/int1.sp
.include ip/int2.sp
.include ip/modulator.sp
.param vin=0.3 ncyc=26 imeas=16 tck=976.5625n trst={4.25*tck}
.include benches/mod_body.inc
.end
