int1_ac: first integrator, differential and common-mode loop gain in both static phases
* Sign-off supplies models, .temp, .param vdd dvdd and the cells bias, ota1, cmfb, refgen and
* trimdac; int1_sc and int2_sc come from the includes, the probes, servos and the .control
* part from benches/loop_probe.inc (shared with int2_ac).
* The first integrator as int1 builds it: int1_sc, ota1 and cmfb on int1's nets (the cmfb's
* refresh caps sample in P2 and sit on the outputs in P1), refgen for VCM/TH/TL, and the bias
* block for OTA1's reference current.
*
* Prints (T = loop gain, PM = 180 deg + phase of T where |T| = 1, phase taken as 0 at 100 Hz):
*   pm_p2_deg, ugf_p2_mhz   differential loop, integrating phase (P2, P2D on, P1 off, A on: Y = 1)
*   pm_p1_deg, ugf_p1_mhz   differential loop, hold phase (P1, P1D on, P2 off, A and B off)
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
* 1. Transient, 16 cycles at 1.024 MHz: the integrator clocked by bench phase sources, u = 0,
*    the DAC alternating (B in even cycles, A in odd ones: the loop's idle pattern), so v1
*    returns near 0 after each A cycle. Levels are averaged over the last 100 ns of the P2
*    phase of cycle 15 (A on) and of the P1 phase after it, then kept in set variables (the
*    AC plots replace the transient's vectors).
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
*    of the break: T equals the return ratio of its input transconductor to 4e-9 (PM 67.1 deg
*    both ways).
*    - differential: VDP/IDP between int1_sc's SUMP and OTA1's INP, VDN/IDN between SUMN and
*      INN, driven in antiphase; v_a and i_VI are half the differences of the two sides (the
*      differential half-circuit; only the DAC switches differ between the sides).
*    - common mode: the CMC line is broken between the cmfb's CMC and OTA1's CMC pin
*      (VC/IC, single-ended): the CMFB loop, with the summing-node paths closed.
* Load: the next stage as in the modulator: int2_sc's switched-capacitor network, its Cs2
*    (0.2 pF per side) on int1's outputs through its transmission gates in P2 and off them
*    (bottom plates on VREF) in P1. int2's summing nodes and outputs, which int1 does not
*    see, are held by bench sources at 0.6 V and 1.2 V (standing for OTA2); its reset is off.
* IB: from the bias block (IB1 into OTA1's IB pin) at every corner (design review R12); its IB2
*    into a 6u/2u PMOS diode from AVDD, OTA2's reference diode standing for OTA2. ib1_ua and ib2_ua
*    print both sinks' currents.
* VREF: the bench reference, 1.2 V through 10 ohm with 100 nF.
.include ip/int1.sp
.include ip/int2.sp
.param tck=976.5625n

VDD avdd 0 {vdd}
* bias block: IB1 into OTA1's IB pin, IB2 into OTA2's reference diode (6u/2u PMOS)
XBIAS vref ib ib2 rdya avdd 0 bias
XLD2 ib2 ib2 avdd avdd sg13_hv_pmos w=6u l=2u as=2.04p ad=2.04p ps=12.68u pd=12.68u
VREFS vrefs 0 1.2
RREF vrefs vref 10
CREF vref 0 100n
XREF vref vcm th tl 0 refgen
* u = 0: each input pin at 0.6 V through 100 ohm
VUP ups 0 0.6
RUP ups up 100
VUN uns 0 0.6
RUN uns un 100

* static trim code 32 (T5 = 1, T0-T4 = 0)
VT5 t5s 0 {vdd}
VT5B t5bs 0 0
RT5 t5s t5 100
RT5B t5bs t5b 100

* ---- the first integrator, joined as in int1; the loop probes (benches/loop_probe.inc)
* sit between int1_sc's SUMP/SUMN and OTA1's INP/INN, and between the cmfb's CMC and OTA1's ----
XSC up un vref vcm th tl p1 p1b p1d p1db p2 p2b p2d p2db a ab b bb lo hi
+ lo lo lo lo lo t5 hi hi hi hi hi t5b sump sumn outp outn avdd 0 int1_sc
XOTA inp inn outp outn cmco vbcm ib avdd 0 ota1
XCMFB outp outn vref vbcm cmcf p2 p2b p1 p1b 0 avdd 0 cmfb

* ---- load: the next stage's switched-capacitor network (int2_sc) ----
VS2 s2 0 0.6
VO2 o2 0 1.2
XLD outp outn up un vref vcm p1 p1b p1d p1db p2 p2b p2d p2db a ab b bb lo hi
+ s2 s2 o2 o2 avdd 0 int2_sc

* the phase sources, the static levels lo/hi, the loop probes, the servos and the .control part
.include benches/loop_probe.inc
.end
