ota1_ac: ota1 with its SC CMFB, open-loop differential gain into the integrating-phase load
* Sign-off supplies models, .temp, .param vdd dvdd and the cells ota1 and cmfb.
* Prints dc_gain_db, ugf_mhz, pm_ol_deg (180 deg + phase of (OUTP-OUTN)/(INP-INN) where its
* magnitude is 1, unity feedback into the load), itail_ua (tail device current at the AC
* operating point), iavdd_ua (all AVDD current, IB's 2.5 uA included), vout_cm (output CM
* reached by the clocked transient), cmc_tran, cmc_op, vbcm, vod_tran_mv.
*
* How the CMFB is handled:
* 1. Transient, 24 cycles at 1.024 MHz: the cmfb is clocked by PA/PB phase sources (1 ns
*    edges, 100 ohm source resistors, 6 ns non-overlap) and holds the output CM on its own.
*    vout_cm, cmc_tran and vbcm are averaged over the last 200 ns of the last PB phase.
* 2. AC in a static phase: PB held on (the phase sources' DC values: refresh caps beside the
*    sensing caps, PA switches off). The CMC node has no DC path then: it is biased through
*    1 TOhm (corner about 0.6 Hz with its ~0.26 pF) from a bench level that holds the output
*    CM at the value that the transient of step 1 reached, ECMC = VBCM + (Vout_cm - vout_cm).
*    Above 1 Hz the CMC node follows the cmfb's caps alone. cmc_op is printed beside cmc_tran;
*    they agree (to 0.1 mV at tt) when the bias is right. gmin is lowered to 1e-16 so that
*    the junction shunts do not load the 1 TOhm path.
* Open loop: DC feedback from each output to the opposite input through 1 GH with a 0.6 V
*    shift (VCMO - VCM), so that the input CM sits near 0.6 V; above 1 Hz the loop is open
*    and the inputs are driven differentially through 1 F.
* Load: 1.43 pF per side (plain C, the bench's estimate of the next stage) plus the cmfb's
*    caps, about 1.5 pF: Ci1 (2.16 pF) in series with the summing node (~1.4 pF), int2's Cs2
*    (0.2 pF) and wiring.
* IB: 2.5 uA from an ideal bench current source (the bias block's tt current), at every
*    corner; the bias block's own corner current is not modelled here.
* Run with plain ngspice at tt, ss_hot, ss_cold and ff_cold, and through signoff sim at tt.

VDD AVDD 0 {vdd}
IB IB 0 2.5u
XOTA INP INN OUTP OUTN CMC VBCM IB AVDD 0 ota1
XCMFB OUTP OUTN VCMO VBCM CMC PA PAB PB PBB 0 AVDD 0 cmfb

* VCMO = VREF = 1.2 V through a 100 ohm source
VREF VREFS 0 1.2
RREF VREFS VCMO 100

* phases, 976.5625 ns period; PA high 6..485 ns, PB high 492..977 ns; DC value = PB static
VPA PAS 0 pulse(0 {vdd} 5n 1n 1n 478n 976.5625n)
VPAB PABS 0 pulse({vdd} 0 5n 1n 1n 478n 976.5625n)
VPB PBS 0 pulse({vdd} 0 0 1n 1n 490n 976.5625n)
VPBB PBBS 0 pulse(0 {vdd} 0 1n 1n 490n 976.5625n)
RPA PAS PA 100
RPAB PABS PAB 100
RPB PBS PB 100
RPBB PBBS PBB 100

* CMC DC bias for the AC analysis: 1 TOhm from VBCM + (Vout_cm - target)
VTGT VTGT 0 1.2
ECMC CMCB 0 vol='v(VBCM) + (v(OUTP)+v(OUTN))/2 - v(VTGT)'
RCMC CMCB CMC 1T

* DC feedback (open above 1 Hz) with the 0.6 V shift; AC drive through 1 F
LFP OUTP FBP 1G
VSP FBP INN 0.6
LFN OUTN FBN 1G
VSN FBN INP 0.6
CIP INP ACP 1
CIN INN ACN 1
VACP ACP 0 dc 0 ac 0.5
VACN ACN 0 dc 0 ac -0.5

* integrating-phase load (bench load, plain C)
CLP OUTP 0 1.43p
CLN OUTN 0 1.43p

.options method=gear reltol=1e-4 gmin=1e-16
.control
set num_threads=1
save OUTP OUTN CMC VBCM
tran 2n 23.4375u
meas tran vocm_p avg v(OUTP) from=23.2375u to=23.4375u
meas tran vocm_n avg v(OUTN) from=23.2375u to=23.4375u
meas tran cmc_tran avg v(CMC) from=23.2375u to=23.4375u
meas tran vbcm_tran avg v(VBCM) from=23.2375u to=23.4375u
let vdiff = v(OUTP)-v(OUTN)
meas tran vod_tran avg vdiff from=23.2375u to=23.4375u
let vout_cm = (vocm_p + vocm_n)/2
let vod_tran_mv = vod_tran*1e3
set s_vout_cm = $&vout_cm
set s_vod_tran_mv = $&vod_tran_mv
set s_cmc_tran = $&cmc_tran
alter VTGT dc = $s_vout_cm
save all @n.xota.xmt.nsg13_hv_pmos[ids]
op
print v(OUTP) v(OUTN) v(CMC) v(INP)
let cmc_op = v(CMC)
let vbcm = v(VBCM)
let iavdd_ua = -i(VDD)*1e6
let itail_ua = @n.xota.xmt.nsg13_hv_pmos[ids]*1e6
set s_cmc_op = $&cmc_op
set s_vbcm = $&vbcm
set s_iavdd_ua = $&iavdd_ua
set s_itail_ua = $&itail_ua
ac dec 20 1 1g
let a = v(OUTP)-v(OUTN)
let adb = db(a)
let aph = 180/pi*cph(a)
meas ac dc_gain_db find adb at=10
meas ac ugf when adb=0
meas ac ph_ugf find aph when adb=0
let ugf_mhz = ugf/1e6
let pm_ol_deg = 180 + ph_ugf
echo "dc_gain_db = $&dc_gain_db"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_ol_deg = $&pm_ol_deg"
echo "itail_ua = $s_itail_ua"
echo "iavdd_ua = $s_iavdd_ua"
echo "vout_cm = $s_vout_cm"
echo "vod_tran_mv = $s_vod_tran_mv"
echo "cmc_tran = $s_cmc_tran"
echo "cmc_op = $s_cmc_op"
echo "vbcm = $s_vbcm"
.endc
.end
