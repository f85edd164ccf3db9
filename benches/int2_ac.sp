int2_ac: second integrator, differential and common-mode loop gain in both static phases
* Sign-off supplies models, .temp, .param vdd dvdd and the cells bias, ota2, cmfb and refgen;
* int2_sc comes from the include, the probes, servos and the .control part from
* benches/loop_probe.inc (shared with int1_ac).
* The second integrator as int2 builds it: int2_sc, ota2 and cmfb on int2's nets (the cmfb's
* refresh caps sample in P1 and sit on the outputs in P2), refgen for VCM, and the bias block
* for OTA2's reference current.
*
* Prints (T = loop gain, PM = 180 deg + phase of T where |T| = 1, phase taken as 0 at 100 Hz):
*   pm_p1_deg, ugf_p1_mhz   differential loop, integrating phase (P1, P1D on, P2 off). A and B
*                           are off: in the modulator A = Y and P2D, and in P1 Cff's bottom
*                           plates are on UN/UP through P1D (A on here would short UN to AVSS)
*   pm_p2_deg, ugf_p2_mhz   differential loop, hold phase (P2, P2D on, P1 off, A on: Y = 1)
*   pm_deg                  the worse of the two
*   cm_pm_p1_deg, cm_pm_p2_deg, cm_ugf_p1_mhz, cm_ugf_p2_mhz: the CMFB loop in each phase
*   cm_pm_deg, cm_ugf_mhz   the worse phase's CMFB margin and that phase's crossover
*   t0_*_db, cm_t0_*_db     loop gains at 1 kHz
*   vout_cm_*, vod_*_mv, vicm_*, cmc_tran_*: levels the transient reached in each phase;
*   vout_cm_op_*, vod_op_*_mv, cmc_op_*: the same at the AC operating point; op_ok_* is 1
*                           when they agree (output CM within 20 mV, vod within 50 mV, CMC
*                           within 10 mV), else 0 and that phase's margins read 0
*
* Method
* 1. Transient, 16 cycles at 1.024 MHz: the integrator clocked by bench phase sources,
*    u = 0, v1 = 0, the DAC alternating (B in even cycles, A in odd ones: the loop's idle
*    pattern). Levels are averaged over the last 100 ns of the P2 phase of cycle 15 (A on)
*    and of the P1 phase after it (which integrates that cycle's DAC charge), then kept in
*    set variables (the AC plots replace the transient's vectors).
* 2. Static phases: the phase sources get dc values (alter) that hold the switches in one
*    phase; each AC run works on that phase's operating point.
* 3. DC bias of the nodes that have no DC path in a static phase (OTA inputs, CMC): each is
*    fed from a bench servo level through a DC-closed, AC-open element (benches/
*    loop_probe.inc): the inputs through 1 kohm at DC, 4e12 H above 1e-10 Hz (2.5e15 ohm at
*    100 Hz, against about 4e8 ohm of summing-node capacitance), at vicm -/+ 0.002 (vod -
*    vod_tran); CMC through 1 MOhm at DC, 4e15 H above, at cmc_tran + (vout_cm -
*    vout_cm_tran), unity gain (0.001 left the output CM up to 0.4 V off with a
*    high-output-resistance OTA1). The servo loops cross below 1 Hz, far below the loops'
*    crossovers. The same elements set the transient's starting point (time 0 sits in P1,
*    every plate on a source) and then carry only that point's leakage-sized current.
*    (1 TOhm resistors left the summing nodes' operating point unsolved: ngspice's DC
*    iterations did not converge with 1e-12 S as a node's only path; plain 1e12 H inductors
*    solved it but made the transient's first step fail at random.)
* 4. Loop break: Tian's probe, a series voltage source VI and a shunt current source II at
*    the amplifier-side node a, two AC runs (VI = 1, II = 0; then II = 1, VI = 0):
*      Tv = (1 - v_a)/v_a (first run),  Ti = i_VI/(1 - i_VI) (second run, i_VI from a into
*      the return side),  T = (Tv Ti - 1)/(Tv + Ti + 2)   (Middlebrook's double injection).
*    Checked on a scratch two-pole controlled-source loop with finite impedance on both sides
*    of the break: T equals the return ratio of its input transconductor to 4e-9.
*    - differential: VDP/IDP between int2_sc's SUM2P and OTA2's INP, VDN/IDN between SUM2N
*      and INN, driven in antiphase; v_a and i_VI are half the differences of the two sides
*      (the differential half-circuit; only the DAC switches differ between the sides).
*    - common mode: the CMC line is broken between the cmfb's CMC and OTA2's CMC pin
*      (VC/IC, single-ended): the CMFB loop, with the summing-node paths closed.
* Load: the comparator's inputs, a bench capacitor of 20 fF per side (its input pair's gates),
*    beside int2_sc's own 20 fF output wire estimates.
* v1: int1's outputs stand as bench sources at 1.2 V (VCMO) through 100 ohm each.
* IB: from the bias block (IB2 into OTA2's IB pin) at every corner (design review R12); its IB1
*    into a 6u/2u PMOS diode from AVDD, OTA1's reference diode standing for OTA1. ib1_ua and ib2_ua
*    print both sinks' currents.
* VREF: the bench reference, 1.2 V through 10 ohm with 100 nF.
.include ip/int2.sp
.param tck=976.5625n

VDD avdd 0 {vdd}
* bias block: IB2 into OTA2's IB pin, IB1 into OTA1's reference diode (6u/2u PMOS)
XBIAS vref ib1 ib rdya avdd 0 bias
XLD1 ib1 ib1 avdd avdd sg13_hv_pmos w=6u l=2u as=2.04p ad=2.04p ps=12.68u pd=12.68u
VREFS vrefs 0 1.2
RREF vrefs vref 10
CREF vref 0 100n
XREF vref vcm th tl 0 refgen
* u = 0: each input pin at 0.6 V through 100 ohm; v1 = 0: int1's outputs at 1.2 V
VUP ups 0 0.6
RUP ups up 100
VUN uns 0 0.6
RUN uns un 100
VV1P v1ps 0 1.2
RV1P v1ps v1p 100
VV1N v1ns 0 1.2
RV1N v1ns v1n 100

* ---- the second integrator, joined as in int2; the loop probes (benches/loop_probe.inc)
* sit between int2_sc's SUM2P/SUM2N and OTA2's INP/INN, and between the cmfb's CMC and OTA2's ----
XSC v1p v1n up un vref vcm p1 p1b p1d p1db p2 p2b p2d p2db a ab b bb lo hi
+ sump sumn outp outn avdd 0 int2_sc
XOTA inp inn outp outn cmco vbcm ib avdd 0 ota2
XCMFB outp outn vref vbcm cmcf p1 p1b p2 p2b 0 avdd 0 cmfb

* ---- load: the comparator's input gates (bench capacitors) ----
CLP outp 0 20f
CLN outn 0 20f

* the phase sources, the static levels lo/hi, the loop probes, the servos and the .control part
.include benches/loop_probe.inc
.end
