ota1_ac: ota1 with its SC CMFB, open-loop differential gain into the integrating-phase load
* Sign-off supplies models, .temp, .param vdd dvdd and the cells bias, ota1 and cmfb.
* Prints dc_gain_db, ugf_mhz, pm_ol_deg (180 deg + phase of (OUTP-OUTN)/(INP-INN) where its
* magnitude is 1, unity feedback into the load), ib_ua (OTA1's reference current: the bias
* block's IB1, read from its two cascode devices at the AC operating point), iavdd_ua (all
* AVDD current: OTA1, its IB, and the bias block with its second sink's load), vout_cm
* (output CM reached by the clocked transient), cmc_tran, cmc_op, vbcm, vod_tran_mv.
* (The tail current is no longer printed: a drawn ota1 is simulated from its extracted
* netlist, whose devices are renumbered. OTA1's gain at the output swing near full scale
* is printed by benches/ota1_swing.sp.)
*
* How the CMFB is handled:
* 1. Transient, 24 cycles at 1.024 MHz: the cmfb is clocked by PA/PB phase sources (1 ns
*    edges, 100 ohm source resistors, 6 ns non-overlap) and holds the output CM on its own.
*    vout_cm, cmc_tran and vbcm are averaged over the last 200 ns of the last PB phase.
* 2. AC in a static phase: PB held on (the phase sources' DC values: refresh caps beside the
*    sensing caps, PA switches off). The CMC node has no DC path then: it is fed from a bench
*    servo level, cmc_tran + (output CM - vout_cm), through a DC-closed, AC-open element
*    (1 MOhm at DC, 4e15 H above 1e-10 Hz; the integrator decks' element, benches/
*    loop_probe.inc, at 1 uS instead of 1 mS). The servo's unity gain holds the output CM
*    within a few millivolts of the transient's (cmc_op 3-5 mV below cmc_tran on the
*    resized OTA1); against the CMC node's ~0.3 pF the
*    inductance makes the servo loop fall as 1/f^2, so its loop gain (the CM gain from CMC to
*    the outputs, a few thousand, over (2 pi f)^2 x 4e15 H x 0.3 pF) crosses 1 near 0.2 Hz
*    and is below 1e-3 at 10 Hz, where dc_gain_db is read: from 1 Hz up CMC follows the
*    cmfb's caps alone. (It used to be 1 TOhm at unity gain: 0.6 Hz of RC corner, but times
*    that CM gain the servo loop crossed near 1-2 kHz.) cmc_op is printed beside cmc_tran.
* Open loop: DC feedback from each output to the opposite input through 1 GH with a 0.6 V
*    shift (VCMO - VCM), so that the input CM sits near 0.6 V; above 1 Hz the loop is open
*    and the inputs are driven differentially through 1 F.
* Load: 1.43 pF per side (plain C, the bench's estimate of the next stage) plus the cmfb's
*    caps, about 1.5 pF: Ci1 (2.16 pF) in series with the summing node (~1.4 pF), int2's Cs2
*    (0.2 pF) and wiring.
* IB: from the bias block at every corner (design review R12): its IB1 into OTA1's IB pin,
*    its IB2 into a 6u/2u PMOS diode from AVDD (OTA2's reference diode, standing for OTA2);
*    its VREF input on the bench's 1.2 V.

VDD AVDD 0 {vdd}
XBIAS VCMO IB IB2 RDYA AVDD 0 bias
XLD2 IB2 IB2 AVDD AVDD sg13_hv_pmos w=6u l=2u as=2.04p ad=2.04p ps=12.68u pd=12.68u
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

* CMC DC bias for the AC analysis: servo level cmc_tran + (output CM - vout_cm) (targets
* set in .control after the transient), through i = 1 uS x LP(level - node), LP a 4e9 s
* low-pass (1 ohm into 4e9 F): 1 MOhm at DC, 4e15 H above; in the transient it keeps its
* starting point's current, which is leakage-sized. Clamped to 0.4-1.2 V for the DC
* iterations' sake.
VTGT VTGT 0 1.2
VTCMC VTCMC 0 0.75
ECMC CMCB 0 vol='max(0.4, min(1.2, v(VTCMC) + (v(OUTP)+v(OUTN))/2 - v(VTGT)))'
EFC FCS 0 vol='v(CMCB) - v(CMC)'
RFC FCS FC 1
CFC FC 0 4e9
BFC 0 CMC i='1u*v(FC)'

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

* a guide for the DC solutions: without it the operating point after the transient failed
* (gmin and source stepping) with the bias block and a high-gain OTA1, and ngspice's
* pseudo-transient fallback stopped at a wrong point (outputs at 3.09 V)
.nodeset v(OUTP)=1.2 v(OUTN)=1.2 v(INP)=0.6 v(INN)=0.6 v(CMC)=0.78
* the transient is clocked by bench sources (every phase edge a breakpoint): no hints
.options method=gear reltol=1e-4 vntol=1e-8 klu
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
alter VTCMC dc = $s_cmc_tran
save all @n.xbias.xc1a.nsg13_hv_nmos[ids] @n.xbias.xc1b.nsg13_hv_nmos[ids]
op
print v(OUTP) v(OUTN) v(CMC) v(INP)
let cmc_op = v(CMC)
let vbcm = v(VBCM)
let iavdd_ua = -i(VDD)*1e6
let ib_ua = (@n.xbias.xc1a.nsg13_hv_nmos[ids] + @n.xbias.xc1b.nsg13_hv_nmos[ids])*1e6
set s_ib_ua = $&ib_ua
set s_cmc_op = $&cmc_op
set s_vbcm = $&vbcm
set s_iavdd_ua = $&iavdd_ua
ac dec 20 1 1g
let a = v(OUTP)-v(OUTN)
let adb = db(a)
let aph = 180/pi*cph(a)
meas ac dc_gain_db find adb at=10
meas ac ugf when adb=0
meas ac ph_ugf find aph when adb=0
let ugf_mhz = ugf/1e6
let pm_ol_deg = 180 + ph_ugf
set s_dc_gain_db = $&dc_gain_db
set s_ugf_mhz = $&ugf_mhz
set s_pm_ol_deg = $&pm_ol_deg
echo "dc_gain_db = $s_dc_gain_db"
echo "ugf_mhz = $s_ugf_mhz"
echo "pm_ol_deg = $s_pm_ol_deg"
echo "ib_ua = $s_ib_ua"
echo "iavdd_ua = $s_iavdd_ua"
echo "vout_cm = $s_vout_cm"
echo "vod_tran_mv = $s_vod_tran_mv"
echo "cmc_tran = $s_cmc_tran"
echo "cmc_op = $s_cmc_op"
echo "vbcm = $s_vbcm"
.endc
.end
