clamp_load: the output clamps' load on OTA1 and OTA2 at their held swing, and the level they hold
* Sign-off supplies models, .temp, .param vdd dvdd and the cells bias, ota1, ota2 and clamp.
* Operating points and 10 Hz AC points only (no transient).
*
* Four circuits, each OTA fed from a bias block as in the modulator (OTA1 on its IB1, OTA2 on
* its IB2) and each clamp on the same IB line as its OTA (ip/modulator.sp):
*   bias A: OTA1 and OTA2 without the clamp                      (suffix 1a, 2a)
*   bias B: OTA1 and OTA2, each with a clamp across its outputs  (1b, 2b)
* Each is the circuit of benches/ota1_swing.sp: each output goes to the opposite input through
* a shift (0.6 V +- x: an E element from the command source VCTL, x = v(ctl)/2, with the AC
* drive VSP in series on the P side), so OUTP - OUTN = v(ctl) to within the OTA's input
* difference, the inputs' common mode at 0.6 V; CMC from a bench servo, VBCM + 10 x (output
* CM - 1.2 V), standing for the CMFB (it sets no differential level); loads 1.43 pF (OTA1)
* and 1.0 pF (OTA2) a side, which move no DC level.
* 1. DC sweeps of VCTL from 0 to +2.2 V and from 0 to -2.2 V, each point solved from the
*    last (docs/notes/clamp-load-op-time.md): the swing reached at +-1.1 and +-1.3 V, and at
*    +-2.2 V commanded, where the OTA's input is 0.6 V or more off and it drives its whole
*    output current into the clamp, the level where the clamp holds it (the open-loop case).
* 2. At each swing an AC drive of 1 V on every VSP gives each OTA's own gain,
*    A = v(OUTP,OUTN)/v(INP,INN) at 10 Hz, exact for the amplifier whatever the loop around it
*    (ota1_swing's method): with the clamp, the gain of the OTA loaded by the clamp's
*    conductance, which is what sets the integrator's leak.
*
* Prints (differential output swings; N in mV, p for OUTP > OUTN, m for the other sign)
*   gain1_sw0_db, gain1nc_sw0_db          OTA1 with / without the clamp, no swing
*   gain1_swpN_db, gain1_swmN_db (and nc) at OUTP - OUTN = +-N mV, N = 1100
*   gain1_sw1100_db, gain1nc_sw1100_db    the lower of +-1100 (v1's held swing near full
*                                          scale, design review R14); the project row
*                                          ota1_gain_at_swing_clamped holds gain1_sw1100_db
*   loss1_sw1100_db                       gain1nc_sw1100_db - gain1_sw1100_db
*   gain2_*, gain2nc_*, loss2_*           the same for OTA2, and at N = 1300: v2's held swing
*                                          near full scale (the ideal loop with +-1.5 V clamps
*                                          holds |v2| <= 1.32 V up to 1.12 V of input; the
*                                          transistor loop at +-1.1 V held 1.46 V once out of
*                                          its start-up, benches/stable_range.py), with
*                                          gain2_sw1300_db the lower of +-1300
*   vod1_swpN_mv, vod2_swpN_mv, ...       the swing reached with the clamp (check)
*   vclamp1_p_mv, vclamp1_n_mv            OTA1 overdriven each way (2.2 V commanded), with
*                                          the clamp: OUTP - OUTN where the clamp holds them
*   vclamp2_p_mv, vclamp2_n_mv            the same for OTA2
* Run (signoff sim, 2026-12-24): 25-30 s a corner; figures in ip/clamp.sp.

VDD avdd 0 {vdd}
VREFS vrefs 0 1.2
RREF vrefs vref 10
* the commanded differential output swing (V), swept and set by the .control part
VCTL ctl 0 0

* ---- bias A: the OTAs without the clamp ----
XBA vref iba1 iba2 rdya avdd 0 bias
XO1A inp1a inn1a outp1a outn1a cmc1a vbcm1a iba1 avdd 0 ota1
ECMC1A cmc1a 0 vol='max(0.3, min(1.5, v(vbcm1a) + 10*((v(outp1a)+v(outn1a))/2 - 1.2)))'
ESP1A outp1a xp1a vol='0.6 + v(ctl)/2'
VSP1A xp1a inn1a dc 0 ac 1
ESN1A outn1a inp1a vol='0.6 - v(ctl)/2'
CL1AP outp1a 0 1.43p
CL1AN outn1a 0 1.43p
XO2A inp2a inn2a outp2a outn2a cmc2a vbcm2a iba2 avdd 0 ota2
ECMC2A cmc2a 0 vol='max(0.3, min(1.5, v(vbcm2a) + 10*((v(outp2a)+v(outn2a))/2 - 1.2)))'
ESP2A outp2a xp2a vol='0.6 + v(ctl)/2'
VSP2A xp2a inn2a dc 0 ac 1
ESN2A outn2a inp2a vol='0.6 - v(ctl)/2'
CL2AP outp2a 0 1p
CL2AN outn2a 0 1p

* ---- bias B: the OTAs with the clamp across their outputs, as in ip/modulator.sp ----
XBB vref ibb1 ibb2 rdyb avdd 0 bias
XO1B inp1b inn1b outp1b outn1b cmc1b vbcm1b ibb1 avdd 0 ota1
XCL1B outp1b outn1b ibb1 avdd 0 clamp
ECMC1B cmc1b 0 vol='max(0.3, min(1.5, v(vbcm1b) + 10*((v(outp1b)+v(outn1b))/2 - 1.2)))'
ESP1B outp1b xp1b vol='0.6 + v(ctl)/2'
VSP1B xp1b inn1b dc 0 ac 1
ESN1B outn1b inp1b vol='0.6 - v(ctl)/2'
CL1BP outp1b 0 1.43p
CL1BN outn1b 0 1.43p
XO2B inp2b inn2b outp2b outn2b cmc2b vbcm2b ibb2 avdd 0 ota2
XCL2B outp2b outn2b ibb2 avdd 0 clamp
ECMC2B cmc2b 0 vol='max(0.3, min(1.5, v(vbcm2b) + 10*((v(outp2b)+v(outn2b))/2 - 1.2)))'
ESP2B outp2b xp2b vol='0.6 + v(ctl)/2'
VSP2B xp2b inn2b dc 0 ac 1
ESN2B outn2b inp2b vol='0.6 - v(ctl)/2'
CL2BP outp2b 0 1p
CL2BN outn2b 0 1p

.nodeset v(outp1a)=1.2 v(outn1a)=1.2 v(inp1a)=0.6 v(inn1a)=0.6 v(cmc1a)=0.75
.nodeset v(outp1b)=1.2 v(outn1b)=1.2 v(inp1b)=0.6 v(inn1b)=0.6 v(cmc1b)=0.75
.nodeset v(outp2a)=1.2 v(outn2a)=1.2 v(inp2a)=0.6 v(inn2a)=0.6 v(cmc2a)=0.75
.nodeset v(outp2b)=1.2 v(outn2b)=1.2 v(inp2b)=0.6 v(inn2b)=0.6 v(cmc2b)=0.75
.options method=gear reltol=1e-4
.control
set num_threads=1
* ---- the swing: DC sweeps of the command from 0 each way, each point from the last ----
dc VCTL 0 2.2 0.02
let d1 = (v(outp1b) - v(outn1b))*1e3
let d2 = (v(outp2b) - v(outn2b))*1e3
meas dc vod1_swp1100_mv find d1 at=1.1
meas dc vod2_swp1100_mv find d2 at=1.1
meas dc vod2_swp1300_mv find d2 at=1.3
meas dc vclamp1_p_mv find d1 at=2.2
meas dc vclamp2_p_mv find d2 at=2.2
dc VCTL 0 -2.2 -0.02
let d1 = (v(outp1b) - v(outn1b))*1e3
let d2 = (v(outp2b) - v(outn2b))*1e3
meas dc vod1_swm1100_mv find d1 at=-1.1
meas dc vod2_swm1100_mv find d2 at=-1.1
meas dc vod2_swm1300_mv find d2 at=-1.3
meas dc vclamp1_n_mv find d1 at=-2.2
meas dc vclamp2_n_mv find d2 at=-2.2
* ---- closed loop: each OTA's gain at the swing, with and without the clamp ----
* (each ac run makes a new current plot: its results are kept in set variables)
* OUTP - OUTN = 0 mV
alter VCTL dc = 0
ac lin 1 10 10
let g1_0 = db(v(outp1b,outn1b)/v(inp1b,inn1b))
let g1nc_0 = db(v(outp1a,outn1a)/v(inp1a,inn1a))
echo "gain1_sw0_db = $&g1_0"
echo "gain1nc_sw0_db = $&g1nc_0"
set s1_0 = $&g1_0
set s1nc_0 = $&g1nc_0
let g2_0 = db(v(outp2b,outn2b)/v(inp2b,inn2b))
let g2nc_0 = db(v(outp2a,outn2a)/v(inp2a,inn2a))
echo "gain2_sw0_db = $&g2_0"
echo "gain2nc_sw0_db = $&g2nc_0"
set s2_0 = $&g2_0
set s2nc_0 = $&g2nc_0
* OUTP - OUTN = 1100 mV
alter VCTL dc = 1.1
ac lin 1 10 10
let g1_1100 = db(v(outp1b,outn1b)/v(inp1b,inn1b))
let g1nc_1100 = db(v(outp1a,outn1a)/v(inp1a,inn1a))
echo "gain1_swp1100_db = $&g1_1100"
echo "gain1nc_swp1100_db = $&g1nc_1100"
set s1_1100 = $&g1_1100
set s1nc_1100 = $&g1nc_1100
let g2_1100 = db(v(outp2b,outn2b)/v(inp2b,inn2b))
let g2nc_1100 = db(v(outp2a,outn2a)/v(inp2a,inn2a))
echo "gain2_swp1100_db = $&g2_1100"
echo "gain2nc_swp1100_db = $&g2nc_1100"
set s2_1100 = $&g2_1100
set s2nc_1100 = $&g2nc_1100
* OUTP - OUTN = -1100 mV
alter VCTL dc = -1.1
ac lin 1 10 10
let g1_m1100 = db(v(outp1b,outn1b)/v(inp1b,inn1b))
let g1nc_m1100 = db(v(outp1a,outn1a)/v(inp1a,inn1a))
echo "gain1_swm1100_db = $&g1_m1100"
echo "gain1nc_swm1100_db = $&g1nc_m1100"
set s1_m1100 = $&g1_m1100
set s1nc_m1100 = $&g1nc_m1100
let g2_m1100 = db(v(outp2b,outn2b)/v(inp2b,inn2b))
let g2nc_m1100 = db(v(outp2a,outn2a)/v(inp2a,inn2a))
echo "gain2_swm1100_db = $&g2_m1100"
echo "gain2nc_swm1100_db = $&g2nc_m1100"
set s2_m1100 = $&g2_m1100
set s2nc_m1100 = $&g2nc_m1100
* OUTP - OUTN = 1300 mV
alter VCTL dc = 1.3
ac lin 1 10 10
let g2_1300 = db(v(outp2b,outn2b)/v(inp2b,inn2b))
let g2nc_1300 = db(v(outp2a,outn2a)/v(inp2a,inn2a))
echo "gain2_swp1300_db = $&g2_1300"
echo "gain2nc_swp1300_db = $&g2nc_1300"
set s2_1300 = $&g2_1300
set s2nc_1300 = $&g2nc_1300
* OUTP - OUTN = -1300 mV
alter VCTL dc = -1.3
ac lin 1 10 10
let g2_m1300 = db(v(outp2b,outn2b)/v(inp2b,inn2b))
let g2nc_m1300 = db(v(outp2a,outn2a)/v(inp2a,inn2a))
echo "gain2_swm1300_db = $&g2_m1300"
echo "gain2nc_swm1300_db = $&g2nc_m1300"
set s2_m1300 = $&g2_m1300
set s2nc_m1300 = $&g2nc_m1300
* ---- the lower sign at each swing, and the clamp's loss ----
let a = $s1_1100
let b = $s1_m1100
let gw = a
if b < a
  let gw = b
end
let a = $s1nc_1100
let b = $s1nc_m1100
let gnc = a
if b < a
  let gnc = b
end
let loss = gnc - gw
echo "gain1_sw1100_db = $&gw"
echo "gain1nc_sw1100_db = $&gnc"
echo "loss1_sw1100_db = $&loss"
let a = $s2_1100
let b = $s2_m1100
let gw = a
if b < a
  let gw = b
end
let a = $s2nc_1100
let b = $s2nc_m1100
let gnc = a
if b < a
  let gnc = b
end
let loss = gnc - gw
echo "gain2_sw1100_db = $&gw"
echo "gain2nc_sw1100_db = $&gnc"
echo "loss2_sw1100_db = $&loss"
let a = $s2_1300
let b = $s2_m1300
let gw = a
if b < a
  let gw = b
end
let a = $s2nc_1300
let b = $s2nc_m1300
let gnc = a
if b < a
  let gnc = b
end
let loss = gnc - gw
echo "gain2_sw1300_db = $&gw"
echo "gain2nc_sw1300_db = $&gnc"
echo "loss2_sw1300_db = $&loss"
.endc
.end
