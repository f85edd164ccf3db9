* int1: first integrator - OTA1, its SC CMFB, bottom-plate switches, Cs1, Ci1 and the trim array.
*
*   v1[n] = v1[n-1] + a1 (u[n] - y[n]),  a1 = Cs1/Ci1 = 1/2,  y = +-VREF (1-bit DAC on Cs1)
*
* Charge rule (every branch): a capacitor whose top plate is on VCM in one phase and on the
* summing node in the other moves the output on its own side by
*   (C/Ci1) x (V_bottom while the top plate is on VCM - V_bottom while it is on the summing node).
* Here the top plates are on VCM in P1 and on the summing node in P2, so Cs1 P side (bottom on
* UP in P1D, on the DAC level in P2D) moves OUTP by a1 (UP - DACP): uncrossed, +a1 (u - y).
* DAC levels (P2D): Y = 1 (A high) -> P bottom to VREF, N bottom to AVSS (subtracts VREF);
*                   Y = 0 (B high) -> P bottom to AVSS, N bottom to VREF (adds VREF).
* Cs1 also serves as the DAC capacitor, so the input and DAC gains are one ratio.
* The trim array (trimdac.sp) shares Cs1's top-plate switches: it moves charge each cycle.
*
* OTA1: OUTP - OUTN = +A (INP - INN), so the P side's summing node is the OTA's INN input
* (SUMN) and Ci1 P runs from SUMN to OUTP; likewise SUMP and OUTN.
* RST (up-shifted RSTI) shorts each Ci1 through a transmission gate.
* PU (AVDD level, high from power-up until RDY) ties the CMFB's CMC to VBCM; during RST the
* CMFB keeps running, so each reset ends with the output common mode held by its loop
* (design review R8).
* CMFB: refresh caps sample VCMO - VBCM in P2 and sit on the outputs in P1, where OTA1 only
* holds; VCMO = VREF = 1.2 V.
*
* Capacitors: one cap_cmim unit of 13.36u x 13.36u = 269.9 fF (1.5 fF/um^2 + 40 aF/um edge);
* Cs1 = 4 units = 1.08 pF per side (kT/C dynamic range with x3 margin, architecture section 2),
* Ci1 = 8 units = 2.16 pF per side (a1 = 1/2 as a ratio of equal units).
* Switches: input and VREF switches are transmission gates (the levels reach 1.2 V, where an
* NMOS gated at 3.0 V keeps little overdrive cold); AVSS and VCM switches NMOS.
* Widths: Cs1 (1.08 pF + 0.39 pF trim on the top plate) must settle in < 100 ns of each ~450 ns
* phase to far below 0.1%: W = 4u NMOS (~1 kohm at 3.0 V) gives tau ~ 1.4 ns.
* Wire loads: int1_sc is drawn (layout/int1.py); its wiring capacitance comes from the extracted
* netlist, so the estimated wire loads (20 fF per summing node, 30 fF per output, 10 fF per top
* and bottom plate) are no longer in this schematic (ideal capacitors fail LVS).

* int1_sc is the switched-capacitor network alone (switches, Cs1, Ci1, trim array) with
* the OTA's summing nodes SUMP (OTA1 INP) and SUMN (OTA1 INN) as ports, so that
* a stability bench can break the loop between it and the OTA; int1 joins it to OTA1 and
* the CMFB.
.subckt int1_sc UP UN VREF VCM TH TL P1 P1B P1D P1DB P2 P2B P2D P2DB A AB B BB RST RSTB
+ T0 T1 T2 T3 T4 T5 T0B T1B T2B T3B T4B T5B SUMP SUMN OUTP OUTN AVDD AVSS

* ---------------- P side ----------------
* input sampling on P1D: transmission gate, N 4u / P 8u (PMOS twice as wide for equal Ron)
XMIP  UP  P1D  BOTP AVSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMIPP UP  P1DB BOTP AVDD sg13_hv_pmos w=8u l=0.4u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
* DAC on P2D: Y=1 -> VREF (A, transmission gate), Y=0 -> AVSS (B, NMOS)
XMRP  VREF A   BOTP AVSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMRPP VREF AB  BOTP AVDD sg13_hv_pmos w=8u l=0.4u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMGP  BOTP B   AVSS AVSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* Cs1 P: 4 units
XCS1P1 TOPP BOTP cap_cmim w=13.36u l=13.36u
XCS1P2 TOPP BOTP cap_cmim w=13.36u l=13.36u
XCS1P3 TOPP BOTP cap_cmim w=13.36u l=13.36u
XCS1P4 TOPP BOTP cap_cmim w=13.36u l=13.36u
* top plate: VCM in P1, summing node SUMN in P2 (both at ~0.6 V: NMOS)
XMTVP TOPP P1 VCM  AVSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMTSP TOPP P2 SUMN AVSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* Ci1 P: 8 units from SUMN to OUTP
XCI1P1 SUMN OUTP cap_cmim w=13.36u l=13.36u
XCI1P2 SUMN OUTP cap_cmim w=13.36u l=13.36u
XCI1P3 SUMN OUTP cap_cmim w=13.36u l=13.36u
XCI1P4 SUMN OUTP cap_cmim w=13.36u l=13.36u
XCI1P5 SUMN OUTP cap_cmim w=13.36u l=13.36u
XCI1P6 SUMN OUTP cap_cmim w=13.36u l=13.36u
XCI1P7 SUMN OUTP cap_cmim w=13.36u l=13.36u
XCI1P8 SUMN OUTP cap_cmim w=13.36u l=13.36u
* reset: transmission gate across Ci1 P (levels 0.6 V and 1.2 V), 2u/2u: only has to discharge
* 2.16 pF within one cycle
XMRSP  SUMN RST  OUTP AVSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMRSPP SUMN RSTB OUTP AVDD sg13_hv_pmos w=2u l=0.4u  as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---------------- N side ----------------
XMIN  UN  P1D  BOTN AVSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMINP UN  P1DB BOTN AVDD sg13_hv_pmos w=8u l=0.4u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
* DAC on P2D: Y=1 -> AVSS (A, NMOS), Y=0 -> VREF (B, transmission gate)
XMGN  BOTN A   AVSS AVSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMRN  VREF B   BOTN AVSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMRNP VREF BB  BOTN AVDD sg13_hv_pmos w=8u l=0.4u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
XCS1N1 TOPN BOTN cap_cmim w=13.36u l=13.36u
XCS1N2 TOPN BOTN cap_cmim w=13.36u l=13.36u
XCS1N3 TOPN BOTN cap_cmim w=13.36u l=13.36u
XCS1N4 TOPN BOTN cap_cmim w=13.36u l=13.36u
XMTVN TOPN P1 VCM  AVSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMTSN TOPN P2 SUMP AVSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCI1N1 SUMP OUTN cap_cmim w=13.36u l=13.36u
XCI1N2 SUMP OUTN cap_cmim w=13.36u l=13.36u
XCI1N3 SUMP OUTN cap_cmim w=13.36u l=13.36u
XCI1N4 SUMP OUTN cap_cmim w=13.36u l=13.36u
XCI1N5 SUMP OUTN cap_cmim w=13.36u l=13.36u
XCI1N6 SUMP OUTN cap_cmim w=13.36u l=13.36u
XCI1N7 SUMP OUTN cap_cmim w=13.36u l=13.36u
XCI1N8 SUMP OUTN cap_cmim w=13.36u l=13.36u
XMRSN  SUMP RST  OUTN AVSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMRSNP SUMP RSTB OUTN AVDD sg13_hv_pmos w=2u l=0.4u  as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---------------- trim array on Cs1's top plates ----------------
XTRIM TOPP TOPN VCM TH TL P1D P2D T0 T1 T2 T3 T4 T5 T0B T1B T2B T3B T4B T5B AVSS trimdac

.ends int1_sc

.subckt int1 UP UN VREF VCM TH TL P1 P1B P1D P1DB P2 P2B P2D P2DB A AB B BB RST RSTB PU
+ T0 T1 T2 T3 T4 T5 T0B T1B T2B T3B T4B T5B IB OUTP OUTN AVDD AVSS
XSC UP UN VREF VCM TH TL P1 P1B P1D P1DB P2 P2B P2D P2DB A AB B BB RST RSTB
+ T0 T1 T2 T3 T4 T5 T0B T1B T2B T3B T4B T5B SUMP SUMN OUTP OUTN AVDD AVSS int1_sc
* OTA1 and its CMFB (refresh caps sample in P2, sit on the outputs in P1)
XOTA SUMP SUMN OUTP OUTN CMC VBCM IB AVDD AVSS ota1
XCMFB OUTP OUTN VREF VBCM CMC P2 P2B P1 P1B PU AVDD AVSS cmfb
.ends int1
