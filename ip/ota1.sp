* ota1: first-integrator OTA. Folded cascode, PMOS input pair, fully differential.
* Ports: INP INN OUTP OUTN CMC VBCM IB AVDD AVSS (docs/blocks.md)
*   OUTP - OUTN = +A (INP - INN): INP drives the branch that ends at OUTN (INP up -> less
*     current into FN -> its NMOS cascode takes more of the sink -> OUTN down).
*   CMC  : common-mode control input. It drives an eighth of each NMOS sink (XMNBP, XMNBN);
*          raising CMC lowers the output CM.
*   VBCM : output. The gate level of the fixed 7/8 of the sinks (XMNAP, XMNAN; diode XMB2);
*          with CMC = VBCM the sinks carry their design current, so this is the CMC level
*          at which the output CM is nominal, the reference level of the cmfb's refresh caps.
*   IB   : reference current pin, diode-connected PMOS XMB0 from AVDD; the bias block sinks
*          2.5 uA (tt) from it. Every current of the OTA is a ratio of it.
* Currents at tt with IB = 2.50 uA from the bias block (schematic operating point of the
*   ota1_ac bench's circuit): tail 27.3 uA, inputs 13.6 uA each, each folded branch 13.8 uA,
*   sinks 27.5 uA each, bias 4 x 2.5 uA; about 65 uA from AVDD including IB.
* Sizes: as = ad = W x 0.34u, ps = pd = 2 (W + 0.34u), single finger. Mirrors at L = 2u
*   (output resistance, matching), except the devices that set the flicker noise: the NMOS
*   sinks and the PMOS folded sources at L = 6u, and the input pair at 300 um^2 each
*   (design review R10). In strong inversion a current source's flicker current noise goes
*   as I/L^2 whatever its width, so L sets it and W only the saturation voltage. Cascodes
*   at L = 1u.
* Noise (benches/ota1_noise.sp, estimate from .noise, 10 Hz - 2 kHz at OTA1's input,
*   schematic): 4.33 uV rms at tt (56 nV/rtHz at 1 kHz), 5.25 uV at ss_hot; it was 12.6 and
*   15.1 uV with 100u/1u inputs, 20u/2u sinks and 33.6u/2u sources.
* Levels at tt, AVDD 3.3 V: inputs 0.6 V, TAIL 1.80 V, FP/FN 0.38 V, XP/XN 2.62 V,
*   VBCM 0.78 V, VBNC 1.18 V, VBPC 1.60 V, outputs 1.2 V.
.subckt ota1 INP INN OUTP OUTN CMC VBCM IB AVDD AVSS
* reference diode: 2.5 uA at 0.42 uA/um, Vsg about 0.9 V at tt
XMB0 IB IB AVDD AVDD sg13_hv_pmos w=6u l=2u as=2.04p ad=2.04p ps=12.68u pd=12.68u
* tail: 11 x IB = 27.5 uA (>= 26 uA at tt; >= 8 uA slew current per side at ss_cold)
XMT TAIL IB AVDD AVDD sg13_hv_pmos w=66u l=2u as=22.44p ad=22.44p ps=132.68u pd=132.68u
* input pair: 13.6 uA each in weak inversion, gm/Id above 15; 300 um^2 each for its flicker
* noise (the pair's share went from 21 % to 54 % once the sinks were lengthened; 400u/1u
* gained 0.3 uV more for another 0.24 pF); W = 300u at L = 1u rather than a longer L,
* which moved the pair towards moderate inversion and raised the white floor; Cgg about
* 0.7 pF, part of the summing node (beta about 0.5 in the integrating phase)
XM1 FN INP TAIL AVDD sg13_hv_pmos w=300u l=1u as=102p ad=102p ps=600.68u pd=600.68u
XM2 FP INN TAIL AVDD sg13_hv_pmos w=300u l=1u as=102p ad=102p ps=600.68u pd=600.68u
* NMOS sinks, 27.5 uA per side = input 13.6 + folded branch 13.8, in two parts:
* - XMNAP/XMNAN on VBCM, 7/8 of it (24 uA): L = 6u, since the sinks set most of the flicker
*   noise (66 % of it at 20u/2u) and noise goes as I/L^2; W = 70u (W/L 11.7, as 7/8 of the
*   old halves' W/L 10 each): Vdsat 0.21 V at tt, 0.17-0.24 V over the corners, under FP/FN
*   at 0.31-0.45 V.
* - XMNBP/XMNBN on CMC, 1/8 of it (3.4 uA at CMC = VBCM, tt): 5.4u/4u, a small gate on the
*   CMFB's node: CMC is fed by charge (sensing 2 x 40 fF, refresh 2 x 30 fF), and each
*   refresh moves it by Cr/(Cr + Cc + Cgate) of the error while the OTA's CM loop is out of
*   its range. With both halves at 40u/6u (six times the old CMC gate area) the output CM
*   at int1_step's step was 2.2-2.4 V (not yet settled after the reset) and settling missed
*   400 ns at ss_cold and ss_hot; at 5.4u/4u it was 1.25-1.30 V, as with the old 20u/2u
*   halves. L = 4u keeps their flicker share small (1/8 of the current at 4u adds 15 % to
*   the sinks' noise power); W sets CMC within 1 mV of VBCM at tt.
XMNAP FP VBCM AVSS AVSS sg13_hv_nmos w=70u l=6u as=23.8p ad=23.8p ps=140.68u pd=140.68u
XMNBP FP CMC AVSS AVSS sg13_hv_nmos w=5.4u l=4u as=1.836p ad=1.836p ps=11.48u pd=11.48u
XMNAN FN VBCM AVSS AVSS sg13_hv_nmos w=70u l=6u as=23.8p ad=23.8p ps=140.68u pd=140.68u
XMNBN FN CMC AVSS AVSS sg13_hv_nmos w=5.4u l=4u as=1.836p ad=1.836p ps=11.48u pd=11.48u
* NMOS cascodes: 13.8 uA, gm about 210 uS, L = 1u; their gm over the fold-node
* capacitance (the input pair's and the sinks' drains, their own gates) sets the
* non-dominant pole of the hold phase
XMCNP OUTP VBNC FP AVSS sg13_hv_nmos w=30u l=1u as=10.2p ad=10.2p ps=60.68u pd=60.68u
XMCNN OUTN VBNC FN AVSS sg13_hv_nmos w=30u l=1u as=10.2p ad=10.2p ps=60.68u pd=60.68u
* PMOS cascodes: 13.8 uA; gm x ro about 730
XMCPP OUTP VBPC XP AVDD sg13_hv_pmos w=40u l=1u as=13.6p ad=13.6p ps=80.68u pd=80.68u
XMCPN OUTN VBPC XN AVDD sg13_hv_pmos w=40u l=1u as=13.6p ad=13.6p ps=80.68u pd=80.68u
* PMOS current sources of the folded branches: 13.8 uA at tt (5.5 x IB). L = 6u for their
* flicker noise (12 % of it at 33.6u/2u); W = 110u sets the current against the 2u-long
* reference diode XMB0 (the longer channel carries less at the same Vgs: 67.2u gave
* 8.5 uA); Vdsat 0.15-0.23 V, XP/XN 0.6-0.8 V below AVDD
XMSP XP IB AVDD AVDD sg13_hv_pmos w=110u l=6u as=37.4p ad=37.4p ps=220.68u pd=220.68u
XMSN XN IB AVDD AVDD sg13_hv_pmos w=110u l=6u as=37.4p ad=37.4p ps=220.68u pd=220.68u
* VBCM: 2.5 uA into an NMOS diode at the VBCM sinks' current density and length (70u at
* 6u per 24 uA)
XMB1 VBCM IB AVDD AVDD sg13_hv_pmos w=6u l=2u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMB2 VBCM VBCM AVSS AVSS sg13_hv_nmos w=7.2u l=6u as=2.448p ad=2.448p ps=15.08u pd=15.08u
* VBNC: 2.5 uA into a long NMOS diode (W/L 1/6), about 1.18 V at tt: FP/FN near 0.38 V
XMB3 VBNC IB AVDD AVDD sg13_hv_pmos w=6u l=2u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMB4 VBNC VBNC AVSS AVSS sg13_hv_nmos w=1u l=6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* VBPC: 2.5 uA (mirror of VBCM) out of a long PMOS diode (W/L 1/6), AVDD - 1.7 V at tt:
* XP/XN about 0.66 V below AVDD
XMB5 VBPC VBCM AVSS AVSS sg13_hv_nmos w=7.2u l=6u as=2.448p ad=2.448p ps=15.08u pd=15.08u
XMB6 VBPC VBPC AVDD AVDD sg13_hv_pmos w=1u l=6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* output compensation, 0.5 pF per side: in the hold phase (beta ~0.75, light load) it
* holds the loop crossover near 28 MHz, PM about 72 deg at tt (int1_ac, schematic), against
* the lower fold-node pole of the larger pair and sinks (0.1 pF gave 65.6 deg with them);
* in the integrating phase it narrows the crossover to about 11.6 MHz, and with it the
* OTA's sampled thermal noise (docs/blocks.md, "Noise budget")
XCOP OUTP AVSS cap_cmim w=18.2u l=18.2u
XCON OUTN AVSS cap_cmim w=18.2u l=18.2u
.ends ota1
