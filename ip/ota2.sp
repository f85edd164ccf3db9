* ota2: second-integrator OTA. Same topology and ports as ota1, scaled down.
* Ports: INP INN OUTP OUTN CMC VBCM IB AVDD AVSS (docs/blocks.md)
*   OUTP - OUTN = +A (INP - INN); raising CMC lowers the output CM; VBCM is the CMC level
*   at which the output CM is nominal (gate of the fixed half sinks); IB is the reference
*   current pin (diode-connected PMOS XMB0), the bias block sinks 2.5 uA (tt) from it.
* Currents at tt with IB = 2.5 uA (plain ngspice): tail 4.0 uA, folded branches 2 uA,
*   bias 3 x 1 uA; AVDD 13.6 uA including IB (budget 15 uA).
* Sizes: as = ad = W x 0.34u, ps = pd = 2 (W + 0.34u), single finger. Current densities
*   and bias levels as in ota1, so that the levels match (VBNC 1.17 V, VBPC 1.63 V at tt).
.subckt ota2 INP INN OUTP OUTN CMC VBCM IB AVDD AVSS
* reference diode, as in ota1
XMB0 IB IB AVDD AVDD sg13_hv_pmos w=6u l=2u as=2.04p ad=2.04p ps=12.68u pd=12.68u
* tail: 1.6 x IB = 4 uA; slew 2 uA per side is enough for int2's small steps
XMT TAIL IB AVDD AVDD sg13_hv_pmos w=9.6u l=2u as=3.264p ad=3.264p ps=19.88u pd=19.88u
* input pair: 2 uA each in weak inversion, gm about 45 uS; int2's errors are noise-shaped
XM1 FN INP TAIL AVDD sg13_hv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u
XM2 FP INN TAIL AVDD sg13_hv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u
* NMOS sinks, 4 uA per side, half on VBCM and half on CMC (common-mode control)
XMNAP FP VBCM AVSS AVSS sg13_hv_nmos w=3u l=2u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMNBP FP CMC AVSS AVSS sg13_hv_nmos w=3u l=2u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMNAN FN VBCM AVSS AVSS sg13_hv_nmos w=3u l=2u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMNBN FN CMC AVSS AVSS sg13_hv_nmos w=3u l=2u as=1.02p ad=1.02p ps=6.68u pd=6.68u
* NMOS cascodes, 2 uA, current density of ota1's
XMCNP OUTP VBNC FP AVSS sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMCNN OUTN VBNC FN AVSS sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* PMOS cascodes, 2 uA
XMCPP OUTP VBPC XP AVDD sg13_hv_pmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMCPN OUTN VBPC XN AVDD sg13_hv_pmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u
* PMOS current sources of the folded branches: 0.8 x IB = 2 uA
XMSP XP IB AVDD AVDD sg13_hv_pmos w=4.8u l=2u as=1.632p ad=1.632p ps=10.28u pd=10.28u
XMSN XN IB AVDD AVDD sg13_hv_pmos w=4.8u l=2u as=1.632p ad=1.632p ps=10.28u pd=10.28u
* VBCM: 1 uA into an NMOS diode at the sinks' current density
XMB1 VBCM IB AVDD AVDD sg13_hv_pmos w=2.4u l=2u as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMB2 VBCM VBCM AVSS AVSS sg13_hv_nmos w=1.5u l=2u as=0.51p ad=0.51p ps=3.68u pd=3.68u
* VBNC: 1 uA into a long NMOS diode (W/L 0.4/6, ota1's density)
XMB3 VBNC IB AVDD AVDD sg13_hv_pmos w=2.4u l=2u as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMB4 VBNC VBNC AVSS AVSS sg13_hv_nmos w=0.4u l=6u as=0.136p ad=0.136p ps=1.48u pd=1.48u
* VBPC: 1 uA (mirror of VBCM) out of a long PMOS diode (W/L 0.4/6)
XMB5 VBPC VBCM AVSS AVSS sg13_hv_nmos w=1.5u l=2u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMB6 VBPC VBPC AVDD AVDD sg13_hv_pmos w=0.4u l=6u as=0.136p ad=0.136p ps=1.48u pd=1.48u
* output compensation, 50 fF per side, for the hold phase with only the comparator and
* the cmfb on the outputs
XCOP OUTP AVSS cap_cmim w=5.72u l=5.72u
XCON OUTN AVSS cap_cmim w=5.72u l=5.72u
.ends ota2
