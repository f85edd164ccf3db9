* ota1: first-integrator OTA. Folded cascode, PMOS input pair, fully differential.
* Ports: INP INN OUTP OUTN CMC VBCM IB AVDD AVSS (docs/blocks.md)
*   OUTP - OUTN = +A (INP - INN): INP drives the branch that ends at OUTN (INP up -> less
*     current into FN -> its NMOS cascode takes more of the sink -> OUTN down).
*   CMC  : common-mode control input. It drives half of each NMOS sink (XMNBP, XMNBN);
*          raising CMC lowers the output CM.
*   VBCM : output. The gate level of the fixed half sinks (diode XMB2); with CMC = VBCM the
*          sinks carry their design current, so this is the CMC level at which the output
*          CM is nominal, the reference level of the cmfb's refresh caps.
*   IB   : reference current pin, diode-connected PMOS XMB0 from AVDD; the bias block sinks
*          2.5 uA (tt) from it. Every current of the OTA is a ratio of it.
* Currents at tt with IB = 2.5 uA (plain ngspice, benches/ota1_ac.sp): tail 27.3 uA, each
*   folded branch 14 uA, sinks 27.7 uA each, bias 4 x 2.5 uA; AVDD 65 uA including IB.
* Sizes: as = ad = W x 0.34u, ps = pd = 2 (W + 0.34u), single finger. Current mirrors at
*   L = 2u (output resistance, matching); cascodes at L = 1u.
* Levels at tt, AVDD 3.3 V: inputs 0.6 V, TAIL 1.86 V, FP/FN 0.38 V, XP/XN 2.64 V,
*   VBCM 0.75 V, VBNC 1.18 V, VBPC 1.59 V, outputs 1.2 V.
.subckt ota1 INP INN OUTP OUTN CMC VBCM IB AVDD AVSS
* reference diode: 2.5 uA at 0.42 uA/um, Vsg about 0.9 V at tt
XMB0 IB IB AVDD AVDD sg13_hv_pmos w=6u l=2u as=2.04p ad=2.04p ps=12.68u pd=12.68u
* tail: 11 x IB = 27.5 uA (>= 26 uA at tt; >= 8 uA slew current per side at ss_cold)
XMT TAIL IB AVDD AVDD sg13_hv_pmos w=66u l=2u as=22.44p ad=22.44p ps=132.68u pd=132.68u
* input pair: 13.7 uA each near weak inversion, gm about 206 uS (gm/Id 15); 100 um^2
* each for low 1/f noise; Cgg about 0.24 pF, part of the summing node
XM1 FN INP TAIL AVDD sg13_hv_pmos w=100u l=1u as=34p ad=34p ps=200.68u pd=200.68u
XM2 FP INN TAIL AVDD sg13_hv_pmos w=100u l=1u as=34p ad=34p ps=200.68u pd=200.68u
* NMOS sinks, 27.7 uA per side = input 13.7 + folded branch 14, split in two halves:
* the fixed half on VBCM, the other half on CMC (common-mode control); L = 2u for ro,
* Vdsat about 0.18 V so that FP/FN can sit near 0.38 V
XMNAP FP VBCM AVSS AVSS sg13_hv_nmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMNBP FP CMC AVSS AVSS sg13_hv_nmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMNAN FN VBCM AVSS AVSS sg13_hv_nmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMNBN FN CMC AVSS AVSS sg13_hv_nmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u
* NMOS cascodes: 14 uA, gm about 213 uS, L = 1u; their gm over the fold-node capacitance
* (about 0.19 pF) sets the second pole near 180 MHz
XMCNP OUTP VBNC FP AVSS sg13_hv_nmos w=30u l=1u as=10.2p ad=10.2p ps=60.68u pd=60.68u
XMCNN OUTN VBNC FN AVSS sg13_hv_nmos w=30u l=1u as=10.2p ad=10.2p ps=60.68u pd=60.68u
* PMOS cascodes: 14 uA; gm x ro about 730, so the NMOS side sets the output resistance
XMCPP OUTP VBPC XP AVDD sg13_hv_pmos w=40u l=1u as=13.6p ad=13.6p ps=80.68u pd=80.68u
XMCPN OUTN VBPC XN AVDD sg13_hv_pmos w=40u l=1u as=13.6p ad=13.6p ps=80.68u pd=80.68u
* PMOS current sources of the folded branches: 5.6 x IB = 14 uA
XMSP XP IB AVDD AVDD sg13_hv_pmos w=33.6u l=2u as=11.424p ad=11.424p ps=67.88u pd=67.88u
XMSN XN IB AVDD AVDD sg13_hv_pmos w=33.6u l=2u as=11.424p ad=11.424p ps=67.88u pd=67.88u
* VBCM: 2.5 uA into an NMOS diode at the sinks' current density (20u+20u per 27.7 uA)
XMB1 VBCM IB AVDD AVDD sg13_hv_pmos w=6u l=2u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMB2 VBCM VBCM AVSS AVSS sg13_hv_nmos w=3.6u l=2u as=1.224p ad=1.224p ps=7.88u pd=7.88u
* VBNC: 2.5 uA into a long NMOS diode (W/L 1/6), about 1.18 V at tt: FP/FN near 0.38 V
XMB3 VBNC IB AVDD AVDD sg13_hv_pmos w=6u l=2u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMB4 VBNC VBNC AVSS AVSS sg13_hv_nmos w=1u l=6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* VBPC: 2.5 uA (mirror of VBCM) out of a long PMOS diode (W/L 1/6), AVDD - 1.7 V at tt:
* XP/XN about 0.66 V below AVDD
XMB5 VBPC VBCM AVSS AVSS sg13_hv_nmos w=3.6u l=2u as=1.224p ad=1.224p ps=7.88u pd=7.88u
XMB6 VBPC VBPC AVDD AVDD sg13_hv_pmos w=1u l=6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* output compensation, 0.1 pF per side: in the hold phase (beta ~0.9, light load) it holds
* the loop crossover near 50 MHz, PM about 70 deg (scratch loop runs at all four corners);
* it costs about 7% of the crossover in the integrating phase
XCOP OUTP AVSS cap_cmim w=8.11u l=8.11u
XCON OUTN AVSS cap_cmim w=8.11u l=8.11u
.ends ota1
