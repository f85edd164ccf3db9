ota1_offset: OTA1's input-referred offset (operating point), bias from the bias block
* Sign-off supplies models, .temp, .param vdd dvdd, the seed and the cells bias, ota1 and
* trimdac. One operating point and one AC point (no transient), for fixed-seed mismatch
* samples (signoff sim ... --samples N; the project row ota1_offset_3sigma): each sample is
* one run of about half a second. OTA1's gain at the output swing is benches/ota1_swing.sp
* (the same circuit).
*
* Circuit: OTA1 in unity-gain DC feedback, each output to the opposite input through a
* 0.6 V shift (VCMO - VCM): INP - INN = -(OUTP - OUTN), so OUTP - OUTN = A/(1 + A) x vos,
* where vos is the differential input offset (the source in series with INP that stands for
* the mismatch). A is about 88 dB: the output difference is vos to 0.004 %. CMC is driven by
* a bench servo, VBCM + 10 x (output CM - 1.2 V) (standing for the CMFB, which would hold the
* same common mode: it sets no differential level). The bias block feeds IB, as in the
* modulator (its IB2 into a 6u/2u PMOS diode, OTA2's reference diode standing for OTA2);
* the bias block's own mismatch moves only common-mode currents.
* Prints
*   vos_mv      OTA1's input-referred offset, mV (sign: OUTP - OUTN with the loop closed)
*   gref        (Cs1 + Ctrim)/Cs1 from one side's capacitors at this corner (1 kHz AC current)
*   vos_in_mv   vos_mv x gref: the offset at the modulator's input, which the trim must take
*               (int1 moves (Cs1 + Ctrim) x vos per cycle against Cs1 x u; docs/blocks.md)
*   vout_cm     the outputs' common mode (servo check, 1.2 V)

VDD avdd 0 {vdd}
VREFS vrefs 0 1.2
RREF vrefs vref 10
XBIAS vref ib1 ib2 rdya avdd 0 bias
XLD2 ib2 ib2 avdd avdd sg13_hv_pmos w=6u l=2u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XOTA inp inn outp outn cmc vbcm ib1 avdd 0 ota1
ECMC cmc 0 vol='max(0.3, min(1.5, v(vbcm) + 10*((v(outp)+v(outn))/2 - 1.2)))'
* unity-gain DC feedback with the 0.6 V shift
VSP outp inn 0.6
VSN outn inp 0.6
* load: the integrating phase's, as in ota1_ac (it does not move a DC level)
CLP outp 0 1.43p
CLN outn 0 1.43p

* one side's sampled capacitors at this corner: Cs1 (4 units) and the trim array
VCS cs 0 dc 0.6 ac 1
XCS1 cs 0 cap_cmim w=13.36u l=13.36u
XCS2 cs 0 cap_cmim w=13.36u l=13.36u
XCS3 cs 0 cap_cmim w=13.36u l=13.36u
XCS4 cs 0 cap_cmim w=13.36u l=13.36u
* the trim array as trimdac builds it, in P1 (P1D on: every bottom plate on VCM, an AC
* ground here), so that its TOPP port shows the capacitance that int1 samples beside Cs1
VCT ct 0 dc 0.6 ac 1
VTN ctn 0 0.6
VVCM tvcm 0 0.6
VTH tth 0 0.635
VTL ttl 0 0.565
VTON tton 0 {vdd}
VTOF ttof 0 0
XTRIM ct ctn tvcm tth ttl tton ttof ttof ttof ttof ttof ttof ttof tton tton tton tton tton tton 0 trimdac

.nodeset v(outp)=1.2 v(outn)=1.2 v(inp)=0.6 v(inn)=0.6 v(cmc)=0.75
.options method=gear reltol=1e-4
.control
set num_threads=1
op
let vos = (v(outp) - v(outn))*1e3
let vocm = (v(outp) + v(outn))/2
set s_vos = $&vos
set s_vocm = $&vocm
ac lin 1 1k 1k
let cs1c = imag(-i(VCS))
let ctc = imag(-i(VCT))
let gref = (cs1c + ctc)/cs1c
let vos_in = $s_vos*gref
echo "vos_mv = $s_vos"
echo "gref = $&gref"
echo "vos_in_mv = $&vos_in"
echo "vout_cm = $s_vocm"
.endc
.end
