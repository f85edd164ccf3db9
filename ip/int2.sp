* int2: second integrator - Cs2 (from v1), Cff (input feedforward and its DAC), Ci2, OTA2, CMFB.
*
*   v2[n+1] = v2[n] + a2 v1[n] + b2 (u[n+1] - y[n]),  a2 = Cs2/Ci2 = 1/5,  b2 = Cff/Ci2 = 1/10
*
* Charge rule (every branch): a capacitor whose top plate is on VCM in one phase and on the
* summing node in the other moves the output on its own side by
*   (C/Ci2) x (V_bottom while the top plate is on VCM - V_bottom while it is on the summing node).
* Here the top plates are on VCM in P2 and on the summing node in P1 (int2 integrates in P1,
* and holds in P2 while the comparator decides on it).
*  - Cs2 P side: bottom tracks V1P in P2D, sits on VREF (the integrator output CM, 1.2 V)
*    in P1D: OUTP moves by a2 (V1P - VREF); differentially +a2 v1, uncrossed.
*    (The plan's "VCM in P1" would inject a2 x (1.2 - 0.6) V of common-mode charge every
*    cycle for the CMFB to fight; VREF = VCMO keeps the branch purely differential.)
*  - Cff: BOTH connections crossed. The P side's bottom plate goes to UN in P1D and to the
*    N side's DAC level in P2D: OUTP moves by b2 (DACN - UN); differentially
*    b2 ((DACN - DACP) - (UN - UP)) = b2 (u - y VREF). An uncrossed input would give
*    -b2 (u + y): STF = 2z^-1 - 1 and v1 = u (design review R2).
*    DAC levels as int1's: Y = 1 (A) -> DACP = VREF, DACN = AVSS; Y = 0 (B) -> the reverse.
*  - Cff shares Cs2's top-plate node and switches.
*  Timing: Cs2 and Cff both deliver in P1 and freeze when P1 falls, the instant int1 samples
*  u[n], so the comparator at P2's rise sees v2[n] already holding u[n] (delay-free feedforward).
* With b2 = a1 a2 the loop has STF = 1 and NTF = (1 - z^-1)^2, and v1 carries no signal.
*
* Capacitors: one cap_cmim unit of 8.11u x 8.11u = 100 fF; Ci2 = 10 units (1.0 pF),
* Cs2 = 2 units (0.2 pF), Cff = 1 unit (0.1 pF): the coefficients are ratios of equal units.
* Switches: the V1 and VREF switches of Cs2 and the VREF DAC switches of Cff are transmission
* gates (levels up to 1.8 V), the rest NMOS; 2u wide: 0.3 pF settles with tau < 1 ns.
* Estimated wire loads: 10 fF per summing node, 20 fF per output, 5 fF per plate node.

* int2_sc is the switched-capacitor network alone, with OTA2's summing nodes SUM2P (OTA2
* INP) and SUM2N (OTA2 INN) as ports, so that a stability bench can break the loop; int2
* joins it to OTA2 and the CMFB.
.subckt int2_sc V1P V1N UP UN VREF VCM P1 P1B P1D P1DB P2 P2B P2D P2DB A AB B BB RST RSTB
+ SUM2P SUM2N OUTP OUTN AVDD AVSS

* ---------------- P side ----------------
* Cs2 P bottom: V1P in P2D, VREF in P1D (transmission gates, N 2u / P 4u)
XMVP   V1P  P2D  BS2P AVSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMVPP  V1P  P2DB BS2P AVDD sg13_hv_pmos w=4u l=0.4u  as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMCP   VREF P1D  BS2P AVSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMCPP  VREF P1DB BS2P AVDD sg13_hv_pmos w=4u l=0.4u  as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCS2P1 T2P BS2P cap_cmim w=8.11u l=8.11u
XCS2P2 T2P BS2P cap_cmim w=8.11u l=8.11u
* Cff P bottom (crossed): UN in P1D; N side's DAC level in P2D: Y=1 (A) -> AVSS, Y=0 (B) -> VREF
XMFUP  UN   P1D  BFP AVSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMFUPP UN   P1DB BFP AVDD sg13_hv_pmos w=4u l=0.4u  as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMFGP  BFP  A    AVSS AVSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMFRP  VREF B    BFP  AVSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMFRPP VREF BB   BFP  AVDD sg13_hv_pmos w=4u l=0.4u  as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCFFP  T2P BFP cap_cmim w=8.11u l=8.11u
* shared top plate: VCM in P2, summing node SUM2N (OTA2's INN) in P1
XMTVP  T2P  P2 VCM   AVSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTSP  T2P  P1 SUM2N AVSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Ci2 P: 10 units from SUM2N to OUTP
XCI2P1  SUM2N OUTP cap_cmim w=8.11u l=8.11u
XCI2P2  SUM2N OUTP cap_cmim w=8.11u l=8.11u
XCI2P3  SUM2N OUTP cap_cmim w=8.11u l=8.11u
XCI2P4  SUM2N OUTP cap_cmim w=8.11u l=8.11u
XCI2P5  SUM2N OUTP cap_cmim w=8.11u l=8.11u
XCI2P6  SUM2N OUTP cap_cmim w=8.11u l=8.11u
XCI2P7  SUM2N OUTP cap_cmim w=8.11u l=8.11u
XCI2P8  SUM2N OUTP cap_cmim w=8.11u l=8.11u
XCI2P9  SUM2N OUTP cap_cmim w=8.11u l=8.11u
XCI2P10 SUM2N OUTP cap_cmim w=8.11u l=8.11u
* reset across Ci2 P
XMRSP  SUM2N RST  OUTP AVSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRSPP SUM2N RSTB OUTP AVDD sg13_hv_pmos w=1u l=0.4u  as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---------------- N side ----------------
XMVN   V1N  P2D  BS2N AVSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMVNP  V1N  P2DB BS2N AVDD sg13_hv_pmos w=4u l=0.4u  as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMCN   VREF P1D  BS2N AVSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMCNP  VREF P1DB BS2N AVDD sg13_hv_pmos w=4u l=0.4u  as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCS2N1 T2N BS2N cap_cmim w=8.11u l=8.11u
XCS2N2 T2N BS2N cap_cmim w=8.11u l=8.11u
* Cff N bottom (crossed): UP in P1D; P side's DAC level in P2D: Y=1 (A) -> VREF, Y=0 (B) -> AVSS
XMFUN  UP   P1D  BFN AVSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMFUNP UP   P1DB BFN AVDD sg13_hv_pmos w=4u l=0.4u  as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMFRN  VREF A    BFN  AVSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMFRNP VREF AB   BFN  AVDD sg13_hv_pmos w=4u l=0.4u  as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMFGN  BFN  B    AVSS AVSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCFFN  T2N BFN cap_cmim w=8.11u l=8.11u
XMTVN  T2N  P2 VCM   AVSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTSN  T2N  P1 SUM2P AVSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCI2N1  SUM2P OUTN cap_cmim w=8.11u l=8.11u
XCI2N2  SUM2P OUTN cap_cmim w=8.11u l=8.11u
XCI2N3  SUM2P OUTN cap_cmim w=8.11u l=8.11u
XCI2N4  SUM2P OUTN cap_cmim w=8.11u l=8.11u
XCI2N5  SUM2P OUTN cap_cmim w=8.11u l=8.11u
XCI2N6  SUM2P OUTN cap_cmim w=8.11u l=8.11u
XCI2N7  SUM2P OUTN cap_cmim w=8.11u l=8.11u
XCI2N8  SUM2P OUTN cap_cmim w=8.11u l=8.11u
XCI2N9  SUM2P OUTN cap_cmim w=8.11u l=8.11u
XCI2N10 SUM2P OUTN cap_cmim w=8.11u l=8.11u
XMRSN  SUM2P RST  OUTN AVSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRSNP SUM2P RSTB OUTN AVDD sg13_hv_pmos w=1u l=0.4u  as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---------------- estimated wire loads ----------------
CWSP SUM2P AVSS 10f
CWSN SUM2N AVSS 10f
CWOP OUTP AVSS 20f
CWON OUTN AVSS 20f
CWTP T2P AVSS 5f
CWTN T2N AVSS 5f
CWBSP BS2P AVSS 5f
CWBSN BS2N AVSS 5f
CWBFP BFP AVSS 5f
CWBFN BFN AVSS 5f
.ends int2_sc

.subckt int2 V1P V1N UP UN VREF VCM P1 P1B P1D P1DB P2 P2B P2D P2DB A AB B BB RST RSTB PU
+ IB OUTP OUTN AVDD AVSS
XSC V1P V1N UP UN VREF VCM P1 P1B P1D P1DB P2 P2B P2D P2DB A AB B BB RST RSTB
+ SUM2P SUM2N OUTP OUTN AVDD AVSS int2_sc
* OTA2 and its CMFB (refresh caps sample in P1, sit on the outputs in P2, where OTA2 holds);
* PU ties its CMC to VBCM from power-up until RDY only, as in int1 (design review R8)
XOTA SUM2P SUM2N OUTP OUTN CMC VBCM IB AVDD AVSS ota2
XCMFB OUTP OUTN VREF VBCM CMC P1 P1B P2 P2B PU AVDD AVSS cmfb
.ends int2
