* Loop probe and servo of the integrator stability benches (int1_ac, int2_ac): the bench
* phase sources, the static logic levels, Tian/Middlebrook loop probes in the OTA's input
* and CMC lines, the DC servos of the nodes that have no DC path in a static phase, and the
* .control part that runs the clocked transient, holds each static phase in turn and breaks
* each loop there. Both decks include it after their circuit. The deck provides:
*   nodes  avdd, outp, outn (the OTA's outputs); sump, sumn (the SC network's summing
*          nodes); inp, inn (the OTA's inputs); cmco (the OTA's CMC pin) and cmcf (the
*          cmfb's CMC port); the bias block as XBIAS (its sinks are read for ib1_ua, ib2_ua)
*   uses   p1 p1b p1d p1db p2 p2b p2d p2db a ab b bb (phases), lo and hi (static levels)
*   .param tck
* Method: see the deck that includes it (int1_ac.sp states it in full).
*
* Prints (T = loop gain, PM = 180 deg + phase of T where |T| = 1, phase taken as 0 at 100 Hz):
*   pm_p1_deg, pm_p2_deg, ugf_p1_mhz, ugf_p2_mhz: the differential loop in each static phase
*   pm_deg                  the worse of the two
*   cm_pm_p1_deg, cm_pm_p2_deg, cm_ugf_p1_mhz, cm_ugf_p2_mhz: the CMFB loop in each phase
*   cm_pm_deg, cm_ugf_mhz   the worse phase's CMFB margin and that phase's crossover
*   t0_*_db, cm_t0_*_db     loop gains at 1 kHz
*   vout_cm_*, vod_*_mv, vicm_*, cmc_tran_*: levels the transient reached in each phase;
*   vout_cm_op_*, vod_op_*_mv, cmc_op_*: the same at the AC operating point; op_ok_* is 1
*                           when they agree (output CM within 20 mV, vod within 50 mV, CMC
*                           within 10 mV), else 0 and that phase's margins read 0
*   ib1_ua, ib2_ua          the bias block's two sink currents (each the sum of its two
*                           cascode devices' drain currents) at the P1 operating point

* phases (AVDD level, 1 ns edges, 100 ohm), 976.5625 ns cycle, time 0 in the middle of P1.
* Within each cycle: P1 high until 238 ns and from 738.6 ns, P1D until 241 ns and from
* 741.6 ns, P2 250..726 ns, P2D 253..729 ns (top plates open first; 11 ns non-overlap);
* B = P2D of even cycles, A = P2D of odd cycles. The static phases: dc values set by alter.
VP1   p1s   0 pulse({vdd} 0 238n 1n 1n 498.5625n {tck})
VP1B  p1bs  0 pulse(0 {vdd} 238n 1n 1n 498.5625n {tck})
VP1D  p1ds  0 pulse({vdd} 0 241n 1n 1n 498.5625n {tck})
VP1DB p1dbs 0 pulse(0 {vdd} 241n 1n 1n 498.5625n {tck})
VP2   p2s   0 pulse(0 {vdd} 249n 1n 1n 476n {tck})
VP2B  p2bs  0 pulse({vdd} 0 249n 1n 1n 476n {tck})
VP2D  p2ds  0 pulse(0 {vdd} 252n 1n 1n 476n {tck})
VP2DB p2dbs 0 pulse({vdd} 0 252n 1n 1n 476n {tck})
VA    as    0 pulse(0 {vdd} {tck+252n} 1n 1n 476n {2*tck})
VAB   abs   0 pulse({vdd} 0 {tck+252n} 1n 1n 476n {2*tck})
VB    bs    0 pulse(0 {vdd} 252n 1n 1n 476n {2*tck})
VBB   bbs   0 pulse({vdd} 0 252n 1n 1n 476n {2*tck})
RP1   p1s   p1   100
RP1B  p1bs  p1b  100
RP1D  p1ds  p1d  100
RP1DB p1dbs p1db 100
RP2   p2s   p2   100
RP2B  p2bs  p2b  100
RP2D  p2ds  p2d  100
RP2DB p2dbs p2db 100
RA    as    a    100
RAB   abs   ab   100
RB    bs    b    100
RBB   bbs   bb   100
* static logic levels: lo (AVSS) and hi (AVDD), each through 100 ohm
VLO los 0 0
VHI his 0 {vdd}
RLO los lo 100
RHI his hi 100

* ---- loop probes ----
* differential probe: VI from the OTA side (a) to the SC network's side, II into the OTA side
VDP inp sump dc 0 ac 0
IDP 0 inp dc 0 ac 0
VDN inn sumn dc 0 ac 0 180
IDN 0 inn dc 0 ac 0 180
* common-mode probe in the CMC line (a = the OTA's CMC pin)
VC cmco cmcf dc 0 ac 0
IC 0 cmco dc 0 ac 0

* ---- DC bias of OTA inputs and CMC: servo levels (targets from the transient, set in
* .control) applied through a DC-closed, AC-open element, the bench form of an inductor:
* i = g x LP(level - node), LP a 4e9 s low-pass (1 ohm into 4e9 F): 1/g at DC, an
* inductance of 4e9 s / g above; in the transient it keeps the starting point's current,
* which is leakage-sized.
*   inputs: g = 1 mS (1 kohm, 4e12 H), levels vicm -/+ 0.002 x (vod - vod_tran);
*   CMC:    g = 1 uS (1 MOhm, 4e15 H), level cmc_tran + (vout_cm - vout_cm_tran), unity gain:
*           the CM gain from CMC to the outputs is 60-80 dB, so a servo gain of 0.001 left
*           the operating point's output CM off by up to 0.4 V (op_ok 0); at unity gain it
*           holds it within millivolts, and against the CMC node's capacitance (about
*           0.3 pF) the 4e15 H makes this loop fall as 1/f^2: A_cm/((2 pi f)^2 x 4e15 H x
*           0.3 pF) is 1 near 0.5 Hz for A_cm = 1e4 and below 1e-4 at 100 Hz.
* The levels are clamped to a sane range (inputs 0.3-0.9 V, CMC 0.4-1.2 V) for the DC
* iterations' sake ----
VTCM tcm 0 1.2
VTCMC tcmc 0 0.75
VTOD tod 0 0
VTIC tic 0 0.6
ECMC cmcbias 0 vol='max(0.4, min(1.2, v(tcmc) + (v(outp)+v(outn))/2 - v(tcm)))'
EINP inpbias 0 vol='max(0.3, min(0.9, v(tic) - 0.002*(v(outp) - v(outn) - v(tod))))'
EINN innbias 0 vol='max(0.3, min(0.9, v(tic) + 0.002*(v(outp) - v(outn) - v(tod))))'
EFC fcs 0 vol='v(cmcbias) - v(cmco)'
RFC fcs fc 1
CFC fc 0 4e9
BFC 0 cmco i='1u*v(fc)'
EFP fps 0 vol='v(inpbias) - v(inp)'
RFP fps fp 1
CFP fp 0 4e9
BFP 0 inp i='1m*v(fp)'
EFN fns 0 vol='v(innbias) - v(inn)'
RFN fns fn 1
CFN fn 0 4e9
BFN 0 inn i='1m*v(fn)'

* a guide for the DC solutions (the servos' first iterations otherwise wander far enough
* to stall ngspice's gmin and source stepping in some runs)
.nodeset v(outp)=1.2 v(outn)=1.2 v(inp)=0.6 v(inn)=0.6 v(sump)=0.6 v(sumn)=0.6 v(cmco)=0.75 v(cmcf)=0.75
* KLU (kit-notes, "Speed") for the transient and the AC runs alike (it breaks only .noise);
* no breakpoint hints: the phases are bench sources, so every phase edge is a breakpoint
* itl1 = 500: the DC iteration limit (not a tolerance). With the bias block and the resized
* OTA1, the hold phase's operating point at tt needed more than the default 100 Newton
* iterations from the .nodeset guide; gmin and source stepping then failed and ngspice's
* pseudo-transient fallback stopped at a wrong point (output CM 1.00 V against 1.19 V, op_ok
* 0). With 500 it converged directly at every corner (docs/notes/ac-bench-cmc-servo.md).
.options method=gear reltol=1e-4 vntol=1e-8 klu itl1=500
.control
set num_threads=1
* ---------------- transient: the clocked integrator, 16 cycles ----------------
save outp outn inp inn cmco avdd
tran 1n 15.9u
let vddv = v(avdd)[0]
set s_vdd = $&vddv
* P2 phase of cycle 15 (A on)
meas tran op_p2 avg v(outp) from=15.272u to=15.372u
meas tran on_p2 avg v(outn) from=15.272u to=15.372u
meas tran ip_p2 avg v(inp) from=15.272u to=15.372u
meas tran in_p2 avg v(inn) from=15.272u to=15.372u
meas tran cmc_p2 avg v(cmco) from=15.272u to=15.372u
let cm = (op_p2 + on_p2)/2
let od = op_p2 - on_p2
let ic = (ip_p2 + in_p2)/2
set s_cm_p2 = $&cm
set s_od_p2 = $&od
set s_ic_p2 = $&ic
set s_cmc_p2 = $&cmc_p2
* the P1 phase after it
meas tran op_p1 avg v(outp) from=15.761u to=15.861u
meas tran on_p1 avg v(outn) from=15.761u to=15.861u
meas tran ip_p1 avg v(inp) from=15.761u to=15.861u
meas tran in_p1 avg v(inn) from=15.761u to=15.861u
meas tran cmc_p1 avg v(cmco) from=15.761u to=15.861u
let cm = (op_p1 + on_p1)/2
let od = op_p1 - on_p1
let ic = (ip_p1 + in_p1)/2
set s_cm_p1 = $&cm
set s_od_p1 = $&od
set s_ic_p1 = $&ic
set s_cmc_p1 = $&cmc_p1
* levels kept in set variables: the AC plots replace the transient vectors
save inp inn sump sumn outp outn cmco i(VDP) i(VDN) i(VC) @n.xbias.xc1a.nsg13_hv_nmos[ids] @n.xbias.xc1b.nsg13_hv_nmos[ids] @n.xbias.xc2a.nsg13_hv_nmos[ids] @n.xbias.xc2b.nsg13_hv_nmos[ids]
* ---------------- static phase P2: switches held by the sources' dc values ----------------
alter VP2 dc = $s_vdd
alter VP2B dc = 0
alter VP2D dc = $s_vdd
alter VP2DB dc = 0
alter VP1 dc = 0
alter VP1B dc = $s_vdd
alter VP1D dc = 0
alter VP1DB dc = $s_vdd
alter VA dc = $s_vdd
alter VAB dc = 0
alter VB dc = 0
alter VBB dc = $s_vdd
alter VTCM dc = $s_cm_p2
alter VTCMC dc = $s_cmc_p2
alter VTOD dc = $s_od_p2
alter VTIC dc = $s_ic_p2
op
let cmcop = v(cmco)
let vocmop = (v(outp) + v(outn))/2
let vodop = v(outp) - v(outn)
set s_cmcop_p2 = $&cmcop
set s_vocmop_p2 = $&vocmop
let vodmv = vodop*1e3
set s_vodop_p2 = $&vodmv
* guard: the operating point must hold the transient's levels (a failed DC solution that
* ngspice finishes by its pseudo-transient does not); otherwise this phase's figures read 0
let okv = 1
if abs(vocmop - $s_cm_p2) > 0.02
  let okv = 0
end
if abs(vodop - $s_od_p2) > 0.05
  let okv = 0
end
if abs(cmcop - $s_cmc_p2) > 0.01
  let okv = 0
end
set s_ok_p2 = $&okv
* differential loop: run 1 voltage injection (VDP, VDN), run 2 current injection (IDP, IDN)
alter VDP acmag = 1
alter VDN acmag = 1
ac dec 40 100 2g
set pv = $curplot
alter VDP acmag = 0
alter VDN acmag = 0
alter IDP acmag = 1
alter IDN acmag = 1
ac dec 40 100 2g
alter IDP acmag = 0
alter IDN acmag = 0
let va = ({$pv}.v(inp) - {$pv}.v(inn))/2
let iv = (i(VDP) - i(VDN))/2
let tv = (1 - va)/va
let ti = iv/(1 - iv)
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let tph = tph - 360*floor((tph[0] + 180)/360)
meas ac t0 find tdb at=1k
meas ac fc when tdb=0
meas ac phc find tph when tdb=0
let pm = 180 + phc
let fcm = fc/1e6
let pm = pm*$s_ok_p2
set s_pm_p2 = $&pm
set s_ugf_p2 = $&fcm
set s_t0_p2 = $&t0
* CMFB loop: run 1 voltage injection (VC), run 2 current injection (IC)
alter VC acmag = 1
ac dec 40 100 2g
set pv = $curplot
alter VC acmag = 0
alter IC acmag = 1
ac dec 40 100 2g
alter IC acmag = 0
let va = {$pv}.v(cmco)
let iv = i(VC)
let tv = (1 - va)/va
let ti = iv/(1 - iv)
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let tph = tph - 360*floor((tph[0] + 180)/360)
meas ac t0 find tdb at=1k
meas ac fc when tdb=0
meas ac phc find tph when tdb=0
let pm = 180 + phc
let fcm = fc/1e6
let pm = pm*$s_ok_p2
set s_cm_pm_p2 = $&pm
set s_cm_ugf_p2 = $&fcm
set s_cm_t0_p2 = $&t0
* ---------------- static phase P1: switches held by the sources' dc values ----------------
alter VP1 dc = $s_vdd
alter VP1B dc = 0
alter VP1D dc = $s_vdd
alter VP1DB dc = 0
alter VP2 dc = 0
alter VP2B dc = $s_vdd
alter VP2D dc = 0
alter VP2DB dc = $s_vdd
alter VA dc = 0
alter VAB dc = $s_vdd
alter VB dc = 0
alter VBB dc = $s_vdd
alter VTCM dc = $s_cm_p1
alter VTCMC dc = $s_cmc_p1
alter VTOD dc = $s_od_p1
alter VTIC dc = $s_ic_p1
op
let ibv = (@n.xbias.xc1a.nsg13_hv_nmos[ids] + @n.xbias.xc1b.nsg13_hv_nmos[ids])*1e6
set s_ib1 = $&ibv
let ibv = (@n.xbias.xc2a.nsg13_hv_nmos[ids] + @n.xbias.xc2b.nsg13_hv_nmos[ids])*1e6
set s_ib2 = $&ibv
let cmcop = v(cmco)
let vocmop = (v(outp) + v(outn))/2
let vodop = v(outp) - v(outn)
set s_cmcop_p1 = $&cmcop
set s_vocmop_p1 = $&vocmop
let vodmv = vodop*1e3
set s_vodop_p1 = $&vodmv
* guard: the operating point must hold the transient's levels (a failed DC solution that
* ngspice finishes by its pseudo-transient does not); otherwise this phase's figures read 0
let okv = 1
if abs(vocmop - $s_cm_p1) > 0.02
  let okv = 0
end
if abs(vodop - $s_od_p1) > 0.05
  let okv = 0
end
if abs(cmcop - $s_cmc_p1) > 0.01
  let okv = 0
end
set s_ok_p1 = $&okv
* differential loop: run 1 voltage injection (VDP, VDN), run 2 current injection (IDP, IDN)
alter VDP acmag = 1
alter VDN acmag = 1
ac dec 40 100 2g
set pv = $curplot
alter VDP acmag = 0
alter VDN acmag = 0
alter IDP acmag = 1
alter IDN acmag = 1
ac dec 40 100 2g
alter IDP acmag = 0
alter IDN acmag = 0
let va = ({$pv}.v(inp) - {$pv}.v(inn))/2
let iv = (i(VDP) - i(VDN))/2
let tv = (1 - va)/va
let ti = iv/(1 - iv)
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let tph = tph - 360*floor((tph[0] + 180)/360)
meas ac t0 find tdb at=1k
meas ac fc when tdb=0
meas ac phc find tph when tdb=0
let pm = 180 + phc
let fcm = fc/1e6
let pm = pm*$s_ok_p1
set s_pm_p1 = $&pm
set s_ugf_p1 = $&fcm
set s_t0_p1 = $&t0
* CMFB loop: run 1 voltage injection (VC), run 2 current injection (IC)
alter VC acmag = 1
ac dec 40 100 2g
set pv = $curplot
alter VC acmag = 0
alter IC acmag = 1
ac dec 40 100 2g
alter IC acmag = 0
let va = {$pv}.v(cmco)
let iv = i(VC)
let tv = (1 - va)/va
let ti = iv/(1 - iv)
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let tph = tph - 360*floor((tph[0] + 180)/360)
meas ac t0 find tdb at=1k
meas ac fc when tdb=0
meas ac phc find tph when tdb=0
let pm = 180 + phc
let fcm = fc/1e6
let pm = pm*$s_ok_p1
set s_cm_pm_p1 = $&pm
set s_cm_ugf_p1 = $&fcm
set s_cm_t0_p1 = $&t0
* ---------------- figures ----------------
let pm1 = $s_pm_p1
let pm2 = $s_pm_p2
let cmpm1 = $s_cm_pm_p1
let cmpm2 = $s_cm_pm_p2
let pm_deg = pm1
if pm2 < pm1
  let pm_deg = pm2
end
let cm_pm_deg = cmpm1
let cm_ugf_mhz = $s_cm_ugf_p1
if cmpm2 < cmpm1
  let cm_pm_deg = cmpm2
  let cm_ugf_mhz = $s_cm_ugf_p2
end
let vod1 = $s_od_p1*1e3
let vod2 = $s_od_p2*1e3
echo "pm_deg = $&pm_deg"
echo "pm_p1_deg = $s_pm_p1"
echo "pm_p2_deg = $s_pm_p2"
echo "ugf_p1_mhz = $s_ugf_p1"
echo "ugf_p2_mhz = $s_ugf_p2"
echo "cm_pm_deg = $&cm_pm_deg"
echo "cm_ugf_mhz = $&cm_ugf_mhz"
echo "cm_pm_p1_deg = $s_cm_pm_p1"
echo "cm_pm_p2_deg = $s_cm_pm_p2"
echo "cm_ugf_p1_mhz = $s_cm_ugf_p1"
echo "cm_ugf_p2_mhz = $s_cm_ugf_p2"
echo "t0_p1_db = $s_t0_p1"
echo "t0_p2_db = $s_t0_p2"
echo "cm_t0_p1_db = $s_cm_t0_p1"
echo "cm_t0_p2_db = $s_cm_t0_p2"
echo "vout_cm_p1 = $s_cm_p1"
echo "vout_cm_p2 = $s_cm_p2"
echo "vout_cm_op_p1 = $s_vocmop_p1"
echo "vout_cm_op_p2 = $s_vocmop_p2"
echo "vod_p1_mv = $&vod1"
echo "vod_p2_mv = $&vod2"
echo "vod_op_p1_mv = $s_vodop_p1"
echo "vod_op_p2_mv = $s_vodop_p2"
echo "op_ok_p1 = $s_ok_p1"
echo "op_ok_p2 = $s_ok_p2"
echo "vicm_p1 = $s_ic_p1"
echo "vicm_p2 = $s_ic_p2"
echo "cmc_tran_p1 = $s_cmc_p1"
echo "cmc_op_p1 = $s_cmcop_p1"
echo "cmc_tran_p2 = $s_cmc_p2"
echo "cmc_op_p2 = $s_cmcop_p2"
echo "ib1_ua = $s_ib1"
echo "ib2_ua = $s_ib2"
.endc
