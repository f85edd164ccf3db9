ota2_swing: OTA2's differential DC gain against its output swing (design review R16)
* Sign-off supplies models, .temp, .param vdd dvdd and the cells bias and ota2.
* Operating points and 10 Hz AC points only (no transient), as benches/ota1_swing.sp: OTA2 in
* unity-gain DC feedback, each output to the opposite input through a 0.6 V shift
* (VCMO - VCM); CMC driven by a bench servo, VBCM + 10 x (output CM - 1.2 V) (standing for
* the CMFB); the bias block feeds IB2 (its IB1 into a 6u/2u PMOS diode, OTA1's reference
* diode standing for OTA1); 1 pF per side of load (Ci2's size; it does not move a DC level).
* The swing: VSP at 0.6 V + x and VSN at 0.6 V - x hold OUTP - OUTN at 2x + vos. At each
* point an AC drive of 1 V on VSP gives OTA2's own gain, A = v(OUTP,OUTN)/v(INP,INN) at
* 10 Hz. The model (model/modulator.py, ota2_swing) takes the table: v2 reaches about
* +-1.5 V differential under overload and 1.14 V at 90 % of full scale (design review R16).
* Prints vod0_mv, vout_cm, gain0_db (no swing), and for N = 550, 1100, 1500 and the other
* sign (swmN): vod_swN_mv (the difference reached) and gain_swN_db; gain_sw1100_min_db is the
* lower of +-1100 mV.

VDD avdd 0 {vdd}
VREFS vrefs 0 1.2
RREF vrefs vref 10
XBIAS vref ib1 ib2 rdya avdd 0 bias
XLD1 ib1 ib1 avdd avdd sg13_hv_pmos w=6u l=2u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XOTA inp inn outp outn cmc vbcm ib2 avdd 0 ota2
ECMC cmc 0 vol='max(0.3, min(1.5, v(vbcm) + 10*((v(outp)+v(outn))/2 - 1.2)))'
* unity-gain DC feedback with the 0.6 V shift (the swing's offset x is set by alter below)
VSP outp inn dc 0.6 ac 0
VSN outn inp 0.6
CLP outp 0 1p
CLN outn 0 1p

.nodeset v(outp)=1.2 v(outn)=1.2 v(inp)=0.6 v(inn)=0.6 v(cmc)=0.75
.options method=gear reltol=1e-4
.control
set num_threads=1
op
let vos = (v(outp) - v(outn))*1e3
let vocm = (v(outp) + v(outn))/2
echo "vod0_mv = $&vos"
echo "vout_cm = $&vocm"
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
alter VSP dc = 0.325
alter VSN dc = 0.875
op
let vsw = (v(outp) - v(outn))*1e3
echo "vod_swm550_mv = $&vsw"
ac lin 1 10 10
let g = db(v(outp,outn)/v(inp,inn))
echo "gain_swm550_db = $&g"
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
alter VSP dc = -0.15
alter VSN dc = 1.35
op
let vsw = (v(outp) - v(outn))*1e3
echo "vod_swm1500_mv = $&vsw"
ac lin 1 10 10
let g = db(v(outp,outn)/v(inp,inn))
echo "gain_swm1500_db = $&g"
.endc
.end
