* clamp: differential output clamp of an integrator (design review R19). One across V1P/V1N
* (int1, fed from IB1) and one across V2P/V2N (int2, fed from IB2), in ip/modulator.sp.
*
* Ports: OUTP OUTN IB AVDD AVSS
*   OUTP, OUTN : the integrator's outputs (common mode VCMO = 1.2 V).
*   IB         : the OTA's reference gate line (its diode-connected PMOS from AVDD, which the
*                bias block sinks 2.5 uA from at tt); read by a PMOS gate only, no DC load.
*
* Topology (one direction; the other is its mirror image):
*   XMF1  NMOS source follower, gate on OUTP: G1 = OUTP - Vgs(F)
*   XMC1  NMOS clamp device from OUTP (drain) to OUTN (source), gate on G1:
*         Vgs(C) = (OUTP - OUTN) - Vgs(F)
*   so the clamp conducts when the differential output reaches about Vgs(F) + Vgs(C): a level
*   set by two thresholds of the same device type at the same length, the follower being the
*   replica that shifts the level with the clamp device's own threshold and temperature.
*   The current flows from one output into the other: the clamp moves no common-mode charge
*   and leaves the CMFB alone. The followers' gates draw no DC current from the outputs.
*   In subthreshold both halves work on the clamp's current: the gate rises with OUTP and the
*   source falls with OUTN, so ln(I) grows by (1 + 1/n)/(2 UT) per volt of differential
*   output (about 1/(37 mV) at 105 C, n = 1.3), as for one diode from output to output but
*   two thresholds up; a stack of two diodes, the other way to that level, has half the slope.
*
* The trade that sets the level (a static clamp is soft, subthreshold):
*   - at the held swing (+-1.1 V differential, +-0.55 V a side about 1.2 V) its conductance
*     must stay far below the OTA's output conductance: OTA1 keeps >= 60 dB at +-1.1 V with
*     the clamp (benches/clamp_load.sp, every corner, 105 C the worst);
*   - near +-1.5 V it must take the OTA's whole slewing current (OTA1 about 14 uA a side,
*     OTA2 about 2 uA), so that the integrator's output stops there: the ideal loop with a
*     +-1.5 V clamp recovers from +1.4 V in 8 cycles (design review R19); a lower level
*     costs gain at the held swing at 105 C, a higher one recovery cycles.
*   Between +-1.1 V and the current of OTA1's slew there are about 4.5 decades of current,
*   about 0.4 V at 105 C: hence a level near 1.5 V, not the review's "about 1.3 V".
*
* Sizes: clamp devices 60u/1u, wide enough that OTA1's 14 uA is reached near 1.55 V at tt
*   (scratch DC sweeps of the clamp alone, 2026-12-24, 20u followers: 60u 1.567 V, 100u
*   1.546 V, whose conductance at 1.1 V at 105 C was 1.55 times 60u's); followers 20u/1u at 0.25 uA, weak inversion, the
*   same length as the clamp devices so that their thresholds and temperature go together;
*   L = 1u: at 0.45u (100u clamps, 20u followers) the level fell to 1.42 V at tt but the
*   conductance at 1.1 V rose to 26 nS (79 nS at 105 C). Bias 0.75 uA a clamp (the mirror
*   and two followers), 1.5 uA for both.
* Run (benches/clamp_load.sp, schematic clamp and OTA2, extracted OTA1; tt / ss_hot /
*   ss_cold / ff_cold): OTA1's gain at +-1.1 V with the clamp 83.4 / 74.3 / 85.1 / 84.2 dB,
*   without it 83.7 / 79.0 / 85.1 / 84.3; OTA2's at +-1.1 V 74.4 / 60.2 / 76.2 / 75.4 dB
*   (75.2 / 71.2 / 76.2 / 75.4 without), at +-1.3 V 39.7 / 20.2 / 74.6 / 55.0 dB (70.2 /
*   58.7 / 74.7 / 73.1 without): at 1.3 V int2 already leans on its clamp, most at 105 C;
*   the overdriven OTA1 held at 1566 / 1541 / 1724 / 1556 mV, OTA2 at 1488 / 1443 / 1662 /
*   1492 mV (OTA2 drives only about 2 uA). The level rises about 160 mV at -40 C (higher
*   thresholds): there it costs recovery cycles, not gain.
*   Load on each output (scratch AC at 1 MHz, tt): about 100 fF in differential mode, 62 fF
*   in common mode (junctions and gates of the 60u devices); int1_ac and int2_ac do not
*   include it (the clamps sit at the top level).
* Run (benches/overload.sp, 2026-12-24): +1.4 V for 8 cycles, then +0.3 V: the loop back in
*   its normal range 5 cycles after the overload at tt and at ss_hot; mod_dc at tt with
*   both clamps 0.31 mV from +0.3 V, AVDD 93.6 uA.
* Junction areas: as = ad = W x 0.34u, ps = pd = 2 (W + 0.34u), single finger.
.subckt clamp OUTP OUTN IB AVDD AVSS

* ---- bias branch: a PMOS copy of the OTA's reference (6u/2u at 2.5 uA) into an NMOS diode ----
* 0.6u/2u: a tenth of the reference, 0.25 uA at tt; the followers' current sets Vgs(F)
XMP0 VBN IB  AVDD AVDD sg13_hv_pmos w=0.6u l=2u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN0 VBN VBN AVSS AVSS sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- followers (level shift): replicas of the clamp devices at the same length ----
* sinks 1:1 with the diode, 0.25 uA each; followers 20u/1u, in weak inversion at 0.25 uA (a
* lower Vgs(F), and with it the level, than a narrow one; their gates are the only load on
* the outputs besides the clamp devices' junctions)
XMS1 G1 VBN AVSS AVSS sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS2 G2 VBN AVSS AVSS sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMF1 AVDD OUTP G1 AVSS sg13_hv_nmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMF2 AVDD OUTN G2 AVSS sg13_hv_nmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u

* ---- clamp devices: OUTP -> OUTN (vd > 0) and OUTN -> OUTP (vd < 0) ----
* 60u/1u: OTA1's 14 uA near 1.55 V at tt (Sizes, above); bulk on AVSS (no isolated p-well)
XMC1 OUTP G1 OUTN AVSS sg13_hv_nmos w=60u l=1u as=20.4p ad=20.4p ps=120.68u pd=120.68u
XMC2 OUTN G2 OUTP AVSS sg13_hv_nmos w=60u l=1u as=20.4p ad=20.4p ps=120.68u pd=120.68u

.ends clamp
