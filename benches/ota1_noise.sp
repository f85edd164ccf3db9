ota1_noise: OTA1's input-referred noise (estimate from .noise), open loop, bias from the bias block
* Sign-off supplies models, .temp, .param vdd dvdd and the cells bias, ota1, refgen and
* trimdac.
* ngspice has no periodic noise analysis: every figure here is an ESTIMATE from .noise of the
* OTA at its operating point, and from kT/C of the sampled capacitors; none comes from a
* clocked run.
*
* Why open loop: in int1 the OTA's low-frequency noise (flicker, and thermal within 2 kHz)
* stands at its inputs like a slowly moving offset. Each cycle the sampled capacitors' top
* plates go from VCM (P1) to the summing node (P2) and back, so they carry
* (Cs1 + Ctrim) x v_n into Ci1 per cycle against Cs1 x u: v_n enters the modulator's input
* scaled by (Cs1 + Ctrim)/Cs1 (Ci1 and the summing node's fixed capacitance carry no charge
* per cycle). The OTA's own input-referred noise, from an open-loop .noise with the input
* taken as the differential source between INP and INN, times that ratio, is therefore the
* figure; the integrator's feedback configuration in .noise would need its switches held on,
* and the kit's fully-on switches can show negative thermal noise in .noise (kit-notes).
* The OTA's broadband thermal noise is also sampled at the end of each P2 (folded into the
* band); that part needs int1's P2 crossover and is worked out in docs/blocks.md ("Noise
* budget") from vth_nv here and int1_ac's ugf_p2_mhz, as an estimate too.
*
* Circuit: the bias block (its IB1 into OTA1's IB pin, its IB2 into a 6u/2u PMOS diode, OTA2's
* reference diode standing for OTA2), with VREF 1.2 V through 10 ohm. Open loop above about
* 1e-9 Hz: DC feedback from each output to the opposite input through 1 GH with a 0.6 V shift
* (VCMO - VCM) sets the inputs' common mode near 0.6 V and the output difference near 0; the
* inputs are driven through 1 F from ACP/ACN, and VIN (between ACP and ACN) is .noise's
* input source, so inoise is the noise at OTA1's differential input. CMC is driven by a bench
* servo, VBCM + 10 x (output CM - 1.2 V), noiseless (standing for the CMFB): CMC is common to
* both sides, so neither its noise nor its loop moves the differential output of this
* symmetric circuit. Load: 1.43 pF per side (the integrating phase's, as in ota1_ac); it does
* not move the noise below 2 kHz.
*
* Prints (OTA-input figures, "ota"; referred to the modulator input, "in"):
*   vn10_nv, vn1k_nv      spot input-referred noise density at 10 Hz and 1 kHz, nV/rtHz
*   vn100_nv              the same at 100 Hz
*   vth_nv                the white floor: the density at 10 MHz (flat from about 1 MHz up)
*   fl_alpha              the flicker's slope, S ~ 1/f^alpha, from 10 Hz and 1 kHz less the floor
*   vn_ota_uv             integrated over 10 Hz - 2 kHz (ngspice's own integral, 100 points a
*                         decade), uV rms
*   vwh_ota_uv, vfl_ota_uv  its white part (vth over 1990 Hz) and flicker part (the rest, in
*                         power)
*   gref                  (Cs1 + Ctrim)/Cs1 from the corner's capacitors (below)
*   vn_in_uv              vn_ota_uv x gref: OTA1's noise at the modulator's input, uV rms
*   cs1_ff, ctrim_ff      one side's Cs1 (4 units of 13.36u, as int1) and trim array (the
*                         trimdac cell held in P1, its top-plate port) at this corner, from a
*                         1 kHz AC current
*   temp_c                the circuit's temperature (B source on temper)
*   ktc_cs1_uv            kT/C of Cs1 alone, input-referred, in band: sqrt(4kT/(Cs1 OSR))
*   ktc_in_uv             kT/C of Cs1 with the trim array: sqrt(4kT (Cs1 + Ctrim)/(Cs1^2 OSR))
*                         (each side samples twice a cycle, P1 and P2, kT/C each time; two
*                         sides; white over fs/2, 1/OSR of it in band; OSR 256)
*   taps_rms_uv           refgen's TH - TL noise, total rms over 10 Hz - 100 MHz (its taps sit
*                         behind ~31 kohm and 2 pF: white to about 2.6 MHz, so each P2D
*                         samples an independent value)
*   taps_in_uv            its in-band share at the modulator's input at the worst trim code
*                         (0 or 63, every unit on one tap): taps_rms x (Ctrim/Cs1)/sqrt(OSR);
*                         at mid code one unit's worth (1/63 of it). VCM's noise reaches both
*                         sides alike and cancels.
*   r_noise_ratio, r_noise_ok: a lone rppd resistor (the bias block's RB, 0.5u x 135u) in
*                         .noise at 100 kHz over sqrt(4kTR) (R from 1 uA through it), and 1
*                         when within 10 % (kit-notes: check that poly resistors make noise)
* The integration's per-device listing goes to ota1_noise_contrib.txt; benches/
* ota1_noise_post.py prints from it share_sink_pct, share_pair_pct, share_src_pct,
* share_casc_pct, share_rest_pct (shares of the noise power over 10 Hz - 2 kHz) and
* dev_noise_ok (1 once every sink, input, source and cascode device made positive noise).
* No KLU (it breaks .noise). Run with signoff sim at tt, ss_hot, ss_cold and ff_cold.

VDD avdd 0 {vdd}
* the bench reference; its ac value makes it the input source of the taps' .noise below
VREFS vrefs 0 dc 1.2 ac 1
RREF vrefs vref 10
XBIAS vref ib1 ib2 rdya avdd 0 bias
* refgen on the same reference, for its trim taps' noise
XREF vref vcm th tl 0 refgen
XLD2 ib2 ib2 avdd avdd sg13_hv_pmos w=6u l=2u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XOTA inp inn outp outn cmc vbcm ib1 avdd 0 ota1

* CMC servo (noiseless controlled source, clamped for the DC iterations)
ECMC cmc 0 vol='max(0.3, min(1.5, v(vbcm) + 10*((v(outp)+v(outn))/2 - 1.2)))'

* DC feedback (open above ~1e-9 Hz) with the 0.6 V shift; AC drive through 1 F
LFP outp fbp 1G
VSP fbp inn 0.6
LFN outn fbn 1G
VSN fbn inp 0.6
CIP inp acp 1
CIN inn acn 1
VIN acp acn dc 0 ac 1
VACN acn 0 0

* integrating-phase load (bench estimate, plain C as in ota1_ac)
CLP outp 0 1.43p
CLN outn 0 1.43p

* ---- the sampled capacitors of one side, at this corner: Cs1 (4 units) and the trim array
* (the trimdac cell in P1), each driven by 1 V AC at 1 kHz ----
VCS cs 0 dc 0.6 ac 1
XCS1 cs 0 cap_cmim w=13.36u l=13.36u
XCS2 cs 0 cap_cmim w=13.36u l=13.36u
XCS3 cs 0 cap_cmim w=13.36u l=13.36u
XCS4 cs 0 cap_cmim w=13.36u l=13.36u
* the trim array as trimdac builds it, in P1 (P1D on: every bottom plate on VCM, an AC
* ground here), so that its TOPP port shows the capacitance that int1 samples beside Cs1
* (its switches are fully on, the kit's case of negative thermal noise in .noise: they sit
* on nodes of their own, with no path to OTA1's outputs, so they add nothing to its noise)
VCT ct 0 dc 0.6 ac 1
VTN ctn 0 0.6
VVCM tvcm 0 0.6
VTH tth 0 0.635
VTL ttl 0 0.565
VTON tton 0 {vdd}
VTOF ttof 0 0
XTRIM ct ctn tvcm tth ttl tton ttof ttof ttof ttof ttof ttof ttof tton tton tton tton tton tton 0 trimdac

* ---- noise check of a lone poly resistor (the bias block's RB: rppd 0.5u x 135u) ----
IRN 0 rn dc 1u ac 1
XRN rn 0 0 rppd w=0.5u l=135u sw_et=1

* the circuit's temperature
BT tk 0 v=temper
RT tk 0 1k

.nodeset v(outp)=1.2 v(outn)=1.2 v(inp)=0.6 v(inn)=0.6 v(cmc)=0.75
.options method=gear reltol=1e-4
.control
set num_threads=1
* ---- operating point: levels, temperature, the lone resistor's value (1 uA through it) ----
op
let temp_c = v(tk)
let vout_cm = (v(outp)+v(outn))/2
let vod_mv = (v(outp)-v(outn))*1e3
let vicm = (v(inp)+v(inn))/2
let rres = v(rn)/1u
set s_temp = $&temp_c
set s_rres = $&rres
set s_vout_cm = $&vout_cm
set s_vod_mv = $&vod_mv
set s_vicm = $&vicm
* ---- capacitors of one side at this corner, from a 1 kHz AC current ----
ac lin 1 1k 1k
let cs1c = imag(-i(VCS))/(2*pi*1e3)
let ctc = imag(-i(VCT))/(2*pi*1e3)
let cs1v = cs1c
let ctv = ctc
set s_cs1 = $&cs1v
set s_ct = $&ctv
* ---- spot densities at the OTA's input: 10 Hz, 100 Hz, 1 kHz and the floor at 10 MHz ----
noise v(outp,outn) VIN dec 1 10 10meg
setplot previous
let sp = inoise_spectrum
let s10 = sp[0]
let s100 = sp[1]
let s1k = sp[2]
let sfl = sp[6]
set s_s10 = $&s10
set s_s100 = $&s100
set s_s1k = $&s1k
set s_sfl = $&sfl
* ---- integrated over 10 Hz - 2 kHz (ngspice's integral, 100 points a decade) ----
noise v(outp,outn) VIN dec 100 10 2k 1
let vint = inoise_total
set s_vint = $&vint
print all > ota1_noise_contrib.txt
* ---- refgen's TH - TL noise, total over 10 Hz - 100 MHz ----
noise v(th,tl) VREFS dec 20 10 100meg
let taps = onoise_total
set s_taps = $&taps
* ---- the lone rppd resistor's density at 100 kHz against 4kTR ----
noise v(rn) IRN dec 1 100k 1meg
setplot previous
let rdens = onoise_spectrum[0]
set s_rdens = $&rdens
* ---- figures ----
let tkel = $s_temp + 273.15
let kb = 1.380649e-23
let osr = 256
let cs1 = $s_cs1
let ct = $s_ct
let gref = (cs1 + ct)/cs1
let ktc_cs1_uv = sqrt(4*kb*tkel/(cs1*osr))*1e6
let ktc_in_uv = sqrt(4*kb*tkel*(cs1 + ct)/(cs1*cs1*osr))*1e6
let s10 = $s_s10
let s100 = $s_s100
let s1k = $s_s1k
let sfl = $s_sfl
* white part: the floor at 10 MHz over the band; flicker part: the rest of the integral
let vn_ota_uv = $s_vint*1e6
let vth_nv = sfl*1e9
let vwh_ota_uv = sfl*sqrt(1990)*1e6
let vfl_ota_uv = sqrt(max(vn_ota_uv*vn_ota_uv - vwh_ota_uv*vwh_ota_uv, 0))
* the flicker's slope (S ~ 1/f^alpha) from 10 Hz and 1 kHz, the floor taken off
let fl_alpha = ln((s10*s10 - sfl*sfl)/(s1k*s1k - sfl*sfl))/ln(100)
let vn10_nv = s10*1e9
let vn100_nv = s100*1e9
let vn1k_nv = s1k*1e9
let vn_in_uv = vn_ota_uv*gref
let vfl_in_uv = vfl_ota_uv*gref
let vwh_in_uv = vwh_ota_uv*gref
let taps_rms_uv = $s_taps*1e6
let taps_in_uv = taps_rms_uv*(ct/cs1)/sqrt(osr)
let r_exp = sqrt(4*kb*tkel*$s_rres)
let r_noise_ratio = $s_rdens/r_exp
let r_noise_ok = 1
if abs(r_noise_ratio - 1) > 0.1
  let r_noise_ok = 0
end
let cs1_ff = cs1*1e15
let ctrim_ff = ct*1e15
echo "temp_c = $s_temp"
echo "vout_cm = $s_vout_cm"
echo "vod_mv = $s_vod_mv"
echo "vicm = $s_vicm"
echo "vn10_nv = $&vn10_nv"
echo "vn1k_nv = $&vn1k_nv"
echo "vn100_nv = $&vn100_nv"
echo "vth_nv = $&vth_nv"
echo "fl_alpha = $&fl_alpha"
echo "vn_ota_uv = $&vn_ota_uv"
echo "vfl_ota_uv = $&vfl_ota_uv"
echo "vwh_ota_uv = $&vwh_ota_uv"
echo "gref = $&gref"
echo "vn_in_uv = $&vn_in_uv"
echo "vfl_in_uv = $&vfl_in_uv"
echo "vwh_in_uv = $&vwh_in_uv"
echo "cs1_ff = $&cs1_ff"
echo "ctrim_ff = $&ctrim_ff"
echo "ktc_cs1_uv = $&ktc_cs1_uv"
echo "ktc_in_uv = $&ktc_in_uv"
echo "taps_rms_uv = $&taps_rms_uv"
echo "taps_in_uv = $&taps_in_uv"
echo "r_noise_ratio = $&r_noise_ratio"
echo "r_noise_ok = $&r_noise_ok"
.endc
.end
