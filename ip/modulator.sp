* modulator: anchorzero top level - second-order, single-bit, fully differential SC
* delta-sigma modulator with input feedforward and power-up offset trim.
*
* Ports: AVDD AVSS (3.0-3.6 V analog), DVDD DVSS (1.08-1.32 V logic), VREF (1.2 V reference),
* INP INN (input, each pin 0-1.2 V about 0.6 V; full scale +-1.2 V differential),
* CLK (1.024 MHz, DVDD level; high = P2, the comparator's phase), RSTI (DVDD, high resets
* both integrators), CAL (DVDD, high opens INP/INN and puts VCM on both integrators' inputs),
* TRIM0..TRIM5 (DVDD, trim code, TRIM5 the MSB), BS (bitstream, DVDD level, 1 = +VREF, valid
* 50 ns after CLK rises; sample it on CLK's falling edge), RDY (DVDD level: bias running,
* AVDD above its working level and VREF present).
*
* Loop (architecture section 1): int1 (a1 = 1/2) -> int2 (a2 = 1/5, feedforward b2 = 1/10 on
* Cff) -> comparator; STF = 1, NTF = (1 - z^-1)^2.
* Estimated wire loads between blocks: 50 fF on each clock phase line, 20 fF on each input
* line and on the integrator outputs' routes (plain C, estimates).

.subckt modulator AVDD AVSS DVDD DVSS VREF INP INN CLK RSTI CAL TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ TRIM5 BS RDY

* ---- up-shifters (x9): clock, calibration, reset and the trim code ----
XLSCK CLK   CK    CKB   AVDD AVSS DVDD DVSS lsup
XLSCA CAL   CALA  CALAB AVDD AVSS DVDD DVSS lsup
XLSRS RSTI  RST   RSTB  AVDD AVSS DVDD DVSS lsup
XLST0 TRIM0 T0    T0B   AVDD AVSS DVDD DVSS lsup
XLST1 TRIM1 T1    T1B   AVDD AVSS DVDD DVSS lsup
XLST2 TRIM2 T2    T2B   AVDD AVSS DVDD DVSS lsup
XLST3 TRIM3 T3    T3B   AVDD AVSS DVDD DVSS lsup
XLST4 TRIM4 T4    T4B   AVDD AVSS DVDD DVSS lsup
XLST5 TRIM5 T5    T5B   AVDD AVSS DVDD DVSS lsup

* ---- clock phases ----
XCLK CK P1 P1B P1D P1DB P2 P2B P2D P2DB AVDD AVSS clkgen

* ---- bias, ready flag, and the reference levels ----
XBIAS VREF IB1 IB2 RDYA AVDD AVSS bias
XREF  VREF VCM TH TL AVSS refgen
* PU = not RDYA: ties the CMFBs' CMC nodes to VBCM from power-up until RDY only, so that both
* CM loops run through every RSTI (design review R8); minimum inverter, it drives two gates
XPUN PU RDYA AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPUP PU RDYA AVDD AVDD sg13_hv_pmos w=0.3u l=0.4u  as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ---- input selection: CAL = 0 passes INP/INN, CAL = 1 puts VCM on both integrators' inputs ----
* Transmission gate N 8u / P 16u: in series with int1's sampling switch, it adds ~250 ohm to
* the 1.08 pF sampling path (tau still ~2 ns). VCM switch NMOS 4u (0.6 V level).
XMUP  INP CALAB UP AVSS sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMUPP INP CALA  UP AVDD sg13_hv_pmos w=16u l=0.4u as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMUN  INN CALAB UN AVSS sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMUNP INN CALA  UN AVDD sg13_hv_pmos w=16u l=0.4u as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMCP  VCM CALA  UP AVSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMCN  VCM CALA  UN AVSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ---- the two integrators ----
XINT1 UP UN VREF VCM TH TL P1 P1B P1D P1DB P2 P2B P2D P2DB A AB B BB RST RSTB PU
+ T0 T1 T2 T3 T4 T5 T0B T1B T2B T3B T4B T5B IB1 V1P V1N AVDD AVSS int1
XINT2 V1P V1N UP UN VREF VCM P1 P1B P1D P1DB P2 P2B P2D P2DB A AB B BB RST RSTB PU
+ IB2 V2P V2N AVDD AVSS int2

* ---- output clamps on both integrators (design review R19; ip/clamp.sp) ----
* Across each integrator's outputs at this level (int1 is drawn and checked as drawn): they
* hold an overload's outputs near +-1.5 V differential (where each takes its OTA's whole
* output current) instead of at the rails, and stay far under the OTAs' output conductance
* at the held swing (benches/clamp_load.sp). Each takes its bias from its OTA's IB line.
XCL1 V1P V1N IB1 AVDD AVSS clamp
XCL2 V2P V2N IB2 AVDD AVSS clamp

* ---- comparator, SR latch and reference switch drivers ----
XCMP V2P V2N P2 P2D Y YB A AB B BB AVDD AVSS comp

* ---- down-shifters (x2) ----
XLSBS Y    BS  AVSS DVDD DVSS lsdn
XLSRD RDYA RDY AVSS DVDD DVSS lsdn

* ---- estimated wire loads ----
CWP1  P1  AVSS 50f
CWP1D P1D AVSS 50f
CWP2  P2  AVSS 50f
CWP2D P2D AVSS 50f
CWUP  UP  AVSS 20f
CWUN  UN  AVSS 20f
CWV1P V1P AVSS 20f
CWV1N V1N AVSS 20f
.ends modulator
