trim_weights: trim array bit weights, LSB and half-unit base under mismatch (design review R11)
* A run is one mismatch draw of every unit (cap_cmim, rppd and MOS), kept across the alter
* commands below. It measures, by AC and operating point, the capacitance that each code puts
* on each tap (TH, TL, from refgen) as each of int1's summing nodes sees it, and Cs1's;
* benches/trim_weights_post.py turns them into every code's input-referred offset by int1's
* charge rule (trimdac.sp) and prints the steps over all 64 codes, the bit weights, the LSB
* and the half-unit base.
* Why not a transient: a clocked int1 (OTA1, CMFB, bias) costs 2-3 s a cycle, and the rows
* need 15 draws at every corner; the transient of every code at every corner, with the
* array switching and the taps loaded by it, is the trim bench (benches/trim.sp), whose
* steps at tt matched this bench's nominal ones within 0.007 mV once its first codes had
* settled. Not here: the taps' loading by the switched array (code-independent) and settling.
*
* Circuit: int1_sc (switches, Cs1, Ci1 and the trim array, as int1 builds them; its extracted
* netlist once drawn) held in its P2 phase: P2 and P2D on, P1 and P1D off, so every trim
* unit's bottom plate sits on TH or TL by its code bit and every top plate on a summing node.
* The summing nodes SUMP/SUMN are held at 0.6 V and the outputs at 1.2 V by bench sources,
* standing for OTA1's virtual ground and outputs (as int1_ac holds int2's). refgen from the
* bench VREF (1.2 V through 1 ohm). The inputs on VCM (as CAL). Static logic levels through
* 100 ohm. Between refgen's TH and TL and int1_sc's TH and TL pins, and between VREF and
* int1_sc's VREF pin, a 0 V source carries the AC excitation (1 V, 1 MHz; one at a time).
* What a run gives: the current into a summing node's source over j 2 pi f is the sum of C x v
* over everything that couples to that side's top plate and summing node. The taps are not
* AC grounds (the excited tap moves the other a few per cent through the string), so each
* code's pair of runs (TL excited, TH excited) is solved together, per side, for the
* capacitance on TL and on TH in that code. That includes the layout's cross couplings (a
* P bottom plate to the N top plate: about 1 fF at bits 4 and 5 in the extracted int1_sc of
* 23:47), which move charge in the integrator as the units do, and the static couplings of
* the TH, TL and VREF wires to the summing nodes (about 8.5 fF), which do not: a set of runs
* with every bottom plate on VCM (P1D on, P2D off) measures these and is taken off. The sums
* are linear in the code bits, so codes 0 and 2^k give all 64 codes.
* Runs: 'a' A on (Cs1 P on VREF), 'b' B on (Cs1 N on VREF), VREF excited, code 0; 'sl',
* 'sh', 'sr' static (P1D on, P2D off, A and B off), TL, TH resp. VREF excited; 'lz', 'hz' code
* 0 and 'l<k>', 'h<k>' code 2^k (P2D on, P1D off, B on), TL resp. TH excited.
* Written to trimw.txt as 'name = value' lines (print): th, tl, vcm (V, operating point);
* per run R: R_snr R_sni R_spr R_spi (A: the currents into SUMN's and SUMP's sources, real and
* imaginary), R_hr R_hi R_lr R_li R_rr R_ri (V: TH, TL and VREF at int1_sc's pins).
.include ip/int1.sp
.param f=1e6

VAVDD avdd 0 {vdd}
VREFS vrefs 0 1.2
RREF vrefs vref 1
XREF vref vcm th tl 0 refgen
* AC excitation in series with the reference nets (0 V at DC)
VXR vref vrefx DC 0 AC 0
VXH th thx DC 0 AC 0
VXL tl tlx DC 0 AC 0

* static P2 phase (P2, P2D on; P1, P1D off), DAC: A on; reset open. P1D and P2D have their
* own sources (the static runs swap them)
VP1D p1ds 0 0
VP1DB p1dbs 0 {vdd}
VP2D p2ds 0 {vdd}
VP2DB p2dbs 0 0
RP1D p1ds p1d 100
RP1DB p1dbs p1db 100
RP2D p2ds p2d 100
RP2DB p2dbs p2db 100
VLO los 0 0
VHI his 0 {vdd}
RLO los lo 100
RHI his hi 100
VA as 0 {vdd}
VAB abs 0 0
VB bs 0 0
VBB bbs 0 {vdd}
RA as a 100
RAB abs ab 100
RB bs b 100
RBB bbs bb 100
* code bits, set by alter below
VT0 t0s 0 0
VT1 t1s 0 0
VT2 t2s 0 0
VT3 t3s 0 0
VT4 t4s 0 0
VT5 t5s 0 0
VT0B t0bs 0 {vdd}
VT1B t1bs 0 {vdd}
VT2B t2bs 0 {vdd}
VT3B t3bs 0 {vdd}
VT4B t4bs 0 {vdd}
VT5B t5bs 0 {vdd}
RT0 t0s t0 100
RT1 t1s t1 100
RT2 t2s t2 100
RT3 t3s t3 100
RT4 t4s t4 100
RT5 t5s t5 100
RT0B t0bs t0b 100
RT1B t1bs t1b 100
RT2B t2bs t2b 100
RT3B t3bs t3b 100
RT4B t4bs t4b 100
RT5B t5bs t5b 100
* inputs on VCM
RUP vcm up 100
RUN vcm un 100
* OTA1's side, standing for its virtual ground and outputs
VSP sump 0 0.6
VSN sumn 0 0.6
VOP outp 0 1.2
VON outn 0 1.2

* int1_sc UP UN VREF VCM TH TL P1 P1B P1D P1DB P2 P2B P2D P2DB A AB B BB RST RSTB T0-5 T0B-5B
*         SUMP SUMN OUTP OUTN AVDD AVSS
XSC up un vrefx vcm thx tlx lo hi p1d p1db hi lo p2d p2db a ab b bb lo hi
+ t0 t1 t2 t3 t4 t5 t0b t1b t2b t3b t4b t5b sump sumn outp outn avdd 0 int1_sc

.control
set num_threads=1
shell rm -f trimw.txt
let vddv = @vavdd[dc]
op
let th = v(th)
let tl = v(tl)
let vcm = v(vcm)
print th tl vcm >> trimw.txt
* Cs1, P side: A on (as set), VREF excited
alter @vxr[acmag] = 1
ac lin 1 1e6 1e6
let a_snr = real(i(vsn))
let a_sni = imag(i(vsn))
let a_spr = real(i(vsp))
let a_spi = imag(i(vsp))
let a_hr = real(v(thx))
let a_hi = imag(v(thx))
let a_lr = real(v(tlx))
let a_li = imag(v(tlx))
let a_rr = real(v(vrefx))
let a_ri = imag(v(vrefx))
print a_snr a_sni a_spr a_spi a_hr a_hi a_lr a_li a_rr a_ri >> trimw.txt
* Cs1, N side: B on, A off
alter @va[dc] = 0
alter @vab[dc] = $&vddv
alter @vb[dc] = $&vddv
alter @vbb[dc] = 0
ac lin 1 1e6 1e6
let b_snr = real(i(vsn))
let b_sni = imag(i(vsn))
let b_spr = real(i(vsp))
let b_spi = imag(i(vsp))
let b_hr = real(v(thx))
let b_hi = imag(v(thx))
let b_lr = real(v(tlx))
let b_li = imag(v(tlx))
let b_rr = real(v(vrefx))
let b_ri = imag(v(vrefx))
print b_snr b_sni b_spr b_spi b_hr b_hi b_lr b_li b_rr b_ri >> trimw.txt
alter @vxr[acmag] = 0
* static couplings: every bottom plate on VCM (P1D on, P2D off, A and B off)
alter @vb[dc] = 0
alter @vbb[dc] = $&vddv
alter @vp1d[dc] = $&vddv
alter @vp1db[dc] = 0
alter @vp2d[dc] = 0
alter @vp2db[dc] = $&vddv
alter @vxl[acmag] = 1
ac lin 1 1e6 1e6
let sl_snr = real(i(vsn))
let sl_sni = imag(i(vsn))
let sl_spr = real(i(vsp))
let sl_spi = imag(i(vsp))
let sl_hr = real(v(thx))
let sl_hi = imag(v(thx))
let sl_lr = real(v(tlx))
let sl_li = imag(v(tlx))
let sl_rr = real(v(vrefx))
let sl_ri = imag(v(vrefx))
print sl_snr sl_sni sl_spr sl_spi sl_hr sl_hi sl_lr sl_li sl_rr sl_ri >> trimw.txt
alter @vxl[acmag] = 0
alter @vxh[acmag] = 1
ac lin 1 1e6 1e6
let sh_snr = real(i(vsn))
let sh_sni = imag(i(vsn))
let sh_spr = real(i(vsp))
let sh_spi = imag(i(vsp))
let sh_hr = real(v(thx))
let sh_hi = imag(v(thx))
let sh_lr = real(v(tlx))
let sh_li = imag(v(tlx))
let sh_rr = real(v(vrefx))
let sh_ri = imag(v(vrefx))
print sh_snr sh_sni sh_spr sh_spi sh_hr sh_hi sh_lr sh_li sh_rr sh_ri >> trimw.txt
alter @vxh[acmag] = 0
alter @vxr[acmag] = 1
ac lin 1 1e6 1e6
let sr_snr = real(i(vsn))
let sr_sni = imag(i(vsn))
let sr_spr = real(i(vsp))
let sr_spi = imag(i(vsp))
let sr_hr = real(v(thx))
let sr_hi = imag(v(thx))
let sr_lr = real(v(tlx))
let sr_li = imag(v(tlx))
let sr_rr = real(v(vrefx))
let sr_ri = imag(v(vrefx))
print sr_snr sr_sni sr_spr sr_spi sr_hr sr_hi sr_lr sr_li sr_rr sr_ri >> trimw.txt
alter @vxr[acmag] = 0
alter @vp1d[dc] = 0
alter @vp1db[dc] = $&vddv
alter @vp2d[dc] = $&vddv
alter @vp2db[dc] = 0
alter @vb[dc] = $&vddv
alter @vbb[dc] = 0
* code 0, then each bit alone (code 2^k): TL excited, then TH
alter @vxl[acmag] = 1
ac lin 1 1e6 1e6
let lz_snr = real(i(vsn))
let lz_sni = imag(i(vsn))
let lz_spr = real(i(vsp))
let lz_spi = imag(i(vsp))
let lz_hr = real(v(thx))
let lz_hi = imag(v(thx))
let lz_lr = real(v(tlx))
let lz_li = imag(v(tlx))
let lz_rr = real(v(vrefx))
let lz_ri = imag(v(vrefx))
print lz_snr lz_sni lz_spr lz_spi lz_hr lz_hi lz_lr lz_li lz_rr lz_ri >> trimw.txt
alter @vxl[acmag] = 0
alter @vxh[acmag] = 1
ac lin 1 1e6 1e6
let hz_snr = real(i(vsn))
let hz_sni = imag(i(vsn))
let hz_spr = real(i(vsp))
let hz_spi = imag(i(vsp))
let hz_hr = real(v(thx))
let hz_hi = imag(v(thx))
let hz_lr = real(v(tlx))
let hz_li = imag(v(tlx))
let hz_rr = real(v(vrefx))
let hz_ri = imag(v(vrefx))
print hz_snr hz_sni hz_spr hz_spi hz_hr hz_hi hz_lr hz_li hz_rr hz_ri >> trimw.txt
alter @vxh[acmag] = 0
alter @vt0[dc] = $&vddv
alter @vt0b[dc] = 0
alter @vxl[acmag] = 1
ac lin 1 1e6 1e6
let l0_snr = real(i(vsn))
let l0_sni = imag(i(vsn))
let l0_spr = real(i(vsp))
let l0_spi = imag(i(vsp))
let l0_hr = real(v(thx))
let l0_hi = imag(v(thx))
let l0_lr = real(v(tlx))
let l0_li = imag(v(tlx))
let l0_rr = real(v(vrefx))
let l0_ri = imag(v(vrefx))
print l0_snr l0_sni l0_spr l0_spi l0_hr l0_hi l0_lr l0_li l0_rr l0_ri >> trimw.txt
alter @vxl[acmag] = 0
alter @vxh[acmag] = 1
ac lin 1 1e6 1e6
let h0_snr = real(i(vsn))
let h0_sni = imag(i(vsn))
let h0_spr = real(i(vsp))
let h0_spi = imag(i(vsp))
let h0_hr = real(v(thx))
let h0_hi = imag(v(thx))
let h0_lr = real(v(tlx))
let h0_li = imag(v(tlx))
let h0_rr = real(v(vrefx))
let h0_ri = imag(v(vrefx))
print h0_snr h0_sni h0_spr h0_spi h0_hr h0_hi h0_lr h0_li h0_rr h0_ri >> trimw.txt
alter @vxh[acmag] = 0
alter @vt0[dc] = 0
alter @vt0b[dc] = $&vddv
alter @vt1[dc] = $&vddv
alter @vt1b[dc] = 0
alter @vxl[acmag] = 1
ac lin 1 1e6 1e6
let l1_snr = real(i(vsn))
let l1_sni = imag(i(vsn))
let l1_spr = real(i(vsp))
let l1_spi = imag(i(vsp))
let l1_hr = real(v(thx))
let l1_hi = imag(v(thx))
let l1_lr = real(v(tlx))
let l1_li = imag(v(tlx))
let l1_rr = real(v(vrefx))
let l1_ri = imag(v(vrefx))
print l1_snr l1_sni l1_spr l1_spi l1_hr l1_hi l1_lr l1_li l1_rr l1_ri >> trimw.txt
alter @vxl[acmag] = 0
alter @vxh[acmag] = 1
ac lin 1 1e6 1e6
let h1_snr = real(i(vsn))
let h1_sni = imag(i(vsn))
let h1_spr = real(i(vsp))
let h1_spi = imag(i(vsp))
let h1_hr = real(v(thx))
let h1_hi = imag(v(thx))
let h1_lr = real(v(tlx))
let h1_li = imag(v(tlx))
let h1_rr = real(v(vrefx))
let h1_ri = imag(v(vrefx))
print h1_snr h1_sni h1_spr h1_spi h1_hr h1_hi h1_lr h1_li h1_rr h1_ri >> trimw.txt
alter @vxh[acmag] = 0
alter @vt1[dc] = 0
alter @vt1b[dc] = $&vddv
alter @vt2[dc] = $&vddv
alter @vt2b[dc] = 0
alter @vxl[acmag] = 1
ac lin 1 1e6 1e6
let l2_snr = real(i(vsn))
let l2_sni = imag(i(vsn))
let l2_spr = real(i(vsp))
let l2_spi = imag(i(vsp))
let l2_hr = real(v(thx))
let l2_hi = imag(v(thx))
let l2_lr = real(v(tlx))
let l2_li = imag(v(tlx))
let l2_rr = real(v(vrefx))
let l2_ri = imag(v(vrefx))
print l2_snr l2_sni l2_spr l2_spi l2_hr l2_hi l2_lr l2_li l2_rr l2_ri >> trimw.txt
alter @vxl[acmag] = 0
alter @vxh[acmag] = 1
ac lin 1 1e6 1e6
let h2_snr = real(i(vsn))
let h2_sni = imag(i(vsn))
let h2_spr = real(i(vsp))
let h2_spi = imag(i(vsp))
let h2_hr = real(v(thx))
let h2_hi = imag(v(thx))
let h2_lr = real(v(tlx))
let h2_li = imag(v(tlx))
let h2_rr = real(v(vrefx))
let h2_ri = imag(v(vrefx))
print h2_snr h2_sni h2_spr h2_spi h2_hr h2_hi h2_lr h2_li h2_rr h2_ri >> trimw.txt
alter @vxh[acmag] = 0
alter @vt2[dc] = 0
alter @vt2b[dc] = $&vddv
alter @vt3[dc] = $&vddv
alter @vt3b[dc] = 0
alter @vxl[acmag] = 1
ac lin 1 1e6 1e6
let l3_snr = real(i(vsn))
let l3_sni = imag(i(vsn))
let l3_spr = real(i(vsp))
let l3_spi = imag(i(vsp))
let l3_hr = real(v(thx))
let l3_hi = imag(v(thx))
let l3_lr = real(v(tlx))
let l3_li = imag(v(tlx))
let l3_rr = real(v(vrefx))
let l3_ri = imag(v(vrefx))
print l3_snr l3_sni l3_spr l3_spi l3_hr l3_hi l3_lr l3_li l3_rr l3_ri >> trimw.txt
alter @vxl[acmag] = 0
alter @vxh[acmag] = 1
ac lin 1 1e6 1e6
let h3_snr = real(i(vsn))
let h3_sni = imag(i(vsn))
let h3_spr = real(i(vsp))
let h3_spi = imag(i(vsp))
let h3_hr = real(v(thx))
let h3_hi = imag(v(thx))
let h3_lr = real(v(tlx))
let h3_li = imag(v(tlx))
let h3_rr = real(v(vrefx))
let h3_ri = imag(v(vrefx))
print h3_snr h3_sni h3_spr h3_spi h3_hr h3_hi h3_lr h3_li h3_rr h3_ri >> trimw.txt
alter @vxh[acmag] = 0
alter @vt3[dc] = 0
alter @vt3b[dc] = $&vddv
alter @vt4[dc] = $&vddv
alter @vt4b[dc] = 0
alter @vxl[acmag] = 1
ac lin 1 1e6 1e6
let l4_snr = real(i(vsn))
let l4_sni = imag(i(vsn))
let l4_spr = real(i(vsp))
let l4_spi = imag(i(vsp))
let l4_hr = real(v(thx))
let l4_hi = imag(v(thx))
let l4_lr = real(v(tlx))
let l4_li = imag(v(tlx))
let l4_rr = real(v(vrefx))
let l4_ri = imag(v(vrefx))
print l4_snr l4_sni l4_spr l4_spi l4_hr l4_hi l4_lr l4_li l4_rr l4_ri >> trimw.txt
alter @vxl[acmag] = 0
alter @vxh[acmag] = 1
ac lin 1 1e6 1e6
let h4_snr = real(i(vsn))
let h4_sni = imag(i(vsn))
let h4_spr = real(i(vsp))
let h4_spi = imag(i(vsp))
let h4_hr = real(v(thx))
let h4_hi = imag(v(thx))
let h4_lr = real(v(tlx))
let h4_li = imag(v(tlx))
let h4_rr = real(v(vrefx))
let h4_ri = imag(v(vrefx))
print h4_snr h4_sni h4_spr h4_spi h4_hr h4_hi h4_lr h4_li h4_rr h4_ri >> trimw.txt
alter @vxh[acmag] = 0
alter @vt4[dc] = 0
alter @vt4b[dc] = $&vddv
alter @vt5[dc] = $&vddv
alter @vt5b[dc] = 0
alter @vxl[acmag] = 1
ac lin 1 1e6 1e6
let l5_snr = real(i(vsn))
let l5_sni = imag(i(vsn))
let l5_spr = real(i(vsp))
let l5_spi = imag(i(vsp))
let l5_hr = real(v(thx))
let l5_hi = imag(v(thx))
let l5_lr = real(v(tlx))
let l5_li = imag(v(tlx))
let l5_rr = real(v(vrefx))
let l5_ri = imag(v(vrefx))
print l5_snr l5_sni l5_spr l5_spi l5_hr l5_hi l5_lr l5_li l5_rr l5_ri >> trimw.txt
alter @vxl[acmag] = 0
alter @vxh[acmag] = 1
ac lin 1 1e6 1e6
let h5_snr = real(i(vsn))
let h5_sni = imag(i(vsn))
let h5_spr = real(i(vsp))
let h5_spi = imag(i(vsp))
let h5_hr = real(v(thx))
let h5_hi = imag(v(thx))
let h5_lr = real(v(tlx))
let h5_li = imag(v(tlx))
let h5_rr = real(v(vrefx))
let h5_ri = imag(v(vrefx))
print h5_snr h5_sni h5_spr h5_spi h5_hr h5_hi h5_lr h5_li h5_rr h5_ri >> trimw.txt
alter @vxh[acmag] = 0
alter @vt5[dc] = 0
alter @vt5b[dc] = $&vddv
.endc
.end
