* clkgen bench: CLK (DVDD level, 1 ns edges, 100 ohm source) -> lsup -> clkgen -> phases
* loaded with their estimated switch loads; one lsdn driven from P2 (as BS/RDY are) into a
* stdcell input. fs = 1.024 MHz, 5 cycles; timing taken in cycle 4, currents over cycles 2-5.
* Models, .temp and .param vdd / dvdd come from the sign-off header.
.param per_ck=976.5625n half_ck=488.28125n t0_ck=10n
VAVDD AVDD 0 {vdd}
VDVDD DVDD 0 {dvdd}
VCLK clks 0 PULSE(0 {dvdd} {t0_ck} 1n 1n {half_ck-1n} {per_ck})
RCLK clks CLKI 100
XLS CLKI CK CKB AVDD 0 DVDD 0 lsup
* lsup OUTB: in the modulator unused on CLK; ~20 fF of wire (estimate)
CCKB CKB 0 20f
XCG CK P1 P1B P1D P1DB P2 P2B P2D P2DB AVDD 0 clkgen
* estimated switch-gate and wire loads of the phases across int1, int2, cmfb, comp, trimdac
CP1 P1 0 1p
CP1D P1D 0 1p
CP2 P2 0 1p
CP2D P2D 0 1p
CP1B P1B 0 0.5p
CP1DB P1DB 0 0.5p
CP2B P2B 0 0.5p
CP2DB P2DB 0 0.5p
XLD P2 BSO 0 DVDD 0 lsdn
* one sg13g2 stdcell input (estimate)
CBS BSO 0 20f
* rshunt: without it the operating point failed here (gmin and source stepping both); the
* stacked nodes of the NOR gates sit between off devices
.options method=gear reltol=1e-4 vntol=1e-8 rshunt=1e12 klu
* no breakpoint hints: the step is held to 0.1 ns throughout, finer than any hint would make it
.tran 0.1n {t0_ck+5*per_ck+20n}
* ---- cycle 4: CLK (at lsup IN) rises at t_rise4, falls at t_fall4; P2 then P1 ----
.param t_rise4={t0_ck+3*per_ck} t_fall4={t0_ck+3*per_ck+half_ck} t_rise5={t0_ck+4*per_ck}
.meas tran t_ckr when v(CLKI)={dvdd/2} rise=1 td={t_rise4-5n}
.meas tran t_ckf when v(CLKI)={dvdd/2} fall=1 td={t_fall4-5n}
.meas tran t_ckn when v(CLKI)={dvdd/2} rise=1 td={t_rise5-5n}
.meas tran t_lsr when v(CK) ={vdd/2} rise=1 td={t_rise4-5n}
.meas tran t_lsf when v(CK) ={vdd/2} fall=1 td={t_fall4-5n}
* P1 family ends after CLK rises
.meas tran a1  when v(P1)  ={vdd/2} fall=1 td={t_rise4-5n}
.meas tran a1b when v(P1B) ={vdd/2} rise=1 td={t_rise4-5n}
.meas tran a1d when v(P1D) ={vdd/2} fall=1 td={t_rise4-5n}
.meas tran a1db when v(P1DB)={vdd/2} rise=1 td={t_rise4-5n}
* P2 family starts
.meas tran b2  when v(P2)  ={vdd/2} rise=1 td={t_rise4-5n}
.meas tran b2b when v(P2B) ={vdd/2} fall=1 td={t_rise4-5n}
.meas tran b2d when v(P2D) ={vdd/2} rise=1 td={t_rise4-5n}
.meas tran b2db when v(P2DB)={vdd/2} fall=1 td={t_rise4-5n}
* P2 family ends after CLK falls
.meas tran a2  when v(P2)  ={vdd/2} fall=1 td={t_fall4-5n}
.meas tran a2b when v(P2B) ={vdd/2} rise=1 td={t_fall4-5n}
.meas tran a2d when v(P2D) ={vdd/2} fall=1 td={t_fall4-5n}
.meas tran a2db when v(P2DB)={vdd/2} rise=1 td={t_fall4-5n}
* P1 family starts
.meas tran b1  when v(P1)  ={vdd/2} rise=1 td={t_fall4-5n}
.meas tran b1b when v(P1B) ={vdd/2} fall=1 td={t_fall4-5n}
.meas tran b1d when v(P1D) ={vdd/2} rise=1 td={t_fall4-5n}
.meas tran b1db when v(P1DB)={vdd/2} fall=1 td={t_fall4-5n}
* P1 ends again after the next CLK rise (width of P1)
.meas tran c1  when v(P1)  ={vdd/2} fall=1 td={t_rise5-5n}
* down-shifter from P2
.meas tran t_bsr when v(BSO)={dvdd/2} rise=1 td={t_rise4-5n}
.meas tran t_bsf when v(BSO)={dvdd/2} fall=1 td={t_fall4-5n}
* non-overlap: latest switch-off of one family to earliest switch-on of the other, both ways
.meas tran nonoverlap_ns param='1e9*min(min(min(b2,b2b),min(b2d,b2db)) - max(max(a1,a1b),max(a1d,a1db)), min(min(b1,b1b),min(b1d,b1db)) - max(max(a2,a2b),max(a2d,a2db)))'
* delayed phase after its phase, both edges, both phases
.meas tran delay_ns param='1e9*min(min(b2d-b2, a2d-a2), min(b1d-b1, a1d-a1))'
* time lost per phase from its half period of CLK: (CLK edge to the phase's rise) minus
* (the opposite CLK edge to the phase's fall), i.e. half period - phase width
.meas tran lost_ns param='1e9*max((b2-t_ckr) - (a2-t_ckf), (b1-t_ckf) - (c1-t_ckn))'
* settling window of the bottom plates: delayed phase's rise to its phase's fall (information)
.meas tran window_ns param='1e9*min(a2-b2d, c1-b1d)'
.meas tran lsup_delay_ns param='1e9*max(t_lsr-t_ckr, t_lsf-t_ckf)'
.meas tran lsdn_delay_ns param='1e9*max(t_bsr-b2, t_bsf-a2)'
* supply currents over four whole cycles (CLK period boundaries)
.meas tran iavdd avg i(VAVDD) from={t0_ck+per_ck} to={t0_ck+5*per_ck}
.meas tran idvdd avg i(VDVDD) from={t0_ck+per_ck} to={t0_ck+5*per_ck}
.meas tran iavdd_ua param='-1e6*iavdd'
.meas tran idvdd_ua param='-1e6*idvdd'
.control
set num_threads=1
save v(CLKI) v(CK) v(P1) v(P1B) v(P1D) v(P1DB) v(P2) v(P2B) v(P2D) v(P2DB) v(BSO) i(VAVDD) i(VDVDD)
.endc
.end
