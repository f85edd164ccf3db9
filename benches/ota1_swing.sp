ota1_swing: OTA1's differential DC gain at the output swing near full scale (design review R14)
* Sign-off supplies models, .temp, .param vdd dvdd and the cells bias and ota1.
* Operating points and 10 Hz AC points only (no transient). The circuit is that of
* benches/ota1_offset.sp (OTA1 in unity-gain DC feedback, bias from the bias block).
*
* Circuit: OTA1 in unity-gain DC feedback, each output to the opposite input through a
* 0.6 V shift (VCMO - VCM); CMC driven by a bench servo, VBCM + 10 x (output CM - 1.2 V)
* (standing for the CMFB); the bias block feeds IB (its IB2 into a 6u/2u PMOS diode, OTA2's
* reference diode standing for OTA2); 1.43 pF per side of load.
* The swing: the shift sources at 0.6 V + x (VSP) and 0.6 V - x
* (VSN) hold OUTP - OUTN at 2x + vos (INP - INN = 2x - (OUTP - OUTN)), the inputs' common
* mode at 0.6 V. At each point an AC drive of 1 V on VSP, with the loop closed through the
* sources, gives OTA1's own gain as the ratio of its output to its input difference,
* A = v(OUTP,OUTN)/v(INP,INN) at 10 Hz: d(vout)/d(vin) at that operating point, exact for
* the amplifier whatever the loop around it.
* Prints
*   vod0_mv, vout_cm  OUTP - OUTN and the outputs' common mode with no swing
*   gain0_db    the gain at 10 Hz at OUTP - OUTN = vos (no swing)
*   gain_swN_db the gain at OUTP - OUTN = N mV, N = 550, 1100 (about the differential peak of
*               v1 that mod_fs shows near full scale: 1084 mV held at -0.96 V, tt), 1500
*               (margin beyond it), and at -1100 mV (the other sign); vod_swN_mv prints the
*               difference reached; gain_sw1100_min_db is the lower of +-1100 mV

VDD avdd 0 {vdd}
VREFS vrefs 0 1.2
RREF vrefs vref 10
XBIAS vref ib1 ib2 rdya avdd 0 bias
XLD2 ib2 ib2 avdd avdd sg13_hv_pmos w=6u l=2u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XOTA inp inn outp outn cmc vbcm ib1 avdd 0 ota1
ECMC cmc 0 vol='max(0.3, min(1.5, v(vbcm) + 10*((v(outp)+v(outn))/2 - 1.2)))'
* unity-gain DC feedback with the 0.6 V shift (the swing's offset x is set by alter below)
VSP outp inn dc 0.6 ac 0
VSN outn inp 0.6
* load: the integrating phase's, as in ota1_ac (it does not move a DC level)
CLP outp 0 1.43p
CLN outn 0 1.43p

.nodeset v(outp)=1.2 v(outn)=1.2 v(inp)=0.6 v(inn)=0.6 v(cmc)=0.75
.options method=gear reltol=1e-4
.control
set num_threads=1
op
let vos = (v(outp) - v(outn))*1e3
let vocm = (v(outp) + v(outn))/2
echo "vod0_mv = $&vos"
echo "vout_cm = $&vocm"
* ---- gain at the swing: AC on VSP, OTA1's gain = v(outp,outn)/v(inp,inn) at 10 Hz ----
alter VSP acmag = 1
ac lin 1 10 10
let g = db(v(outp,outn)/v(inp,inn))
echo "gain0_db = $&g"
alter VSP dc = 0.875
alter VSN dc = 0.325
op
let vsw = (v(outp) - v(outn))*1e3
echo "vod_sw550_mv = $&vsw"
ac lin 1 10 10
let g = db(v(outp,outn)/v(inp,inn))
echo "gain_sw550_db = $&g"
alter VSP dc = 1.15
alter VSN dc = 0.05
op
let vsw = (v(outp) - v(outn))*1e3
echo "vod_sw1100_mv = $&vsw"
ac lin 1 10 10
let g = db(v(outp,outn)/v(inp,inn))
let gp = g
set s_gp = $&gp
echo "gain_sw1100_db = $&g"
alter VSP dc = 1.35
alter VSN dc = -0.15
op
let vsw = (v(outp) - v(outn))*1e3
echo "vod_sw1500_mv = $&vsw"
ac lin 1 10 10
let g = db(v(outp,outn)/v(inp,inn))
echo "gain_sw1500_db = $&g"
alter VSP dc = 0.05
alter VSN dc = 1.15
op
let vsw = (v(outp) - v(outn))*1e3
echo "vod_swm1100_mv = $&vsw"
ac lin 1 10 10
let g = db(v(outp,outn)/v(inp,inn))
echo "gain_swm1100_db = $&g"
let gmin = $s_gp
if g < gmin
  let gmin = g
end
echo "gain_sw1100_min_db = $&gmin"
.endc
.end
