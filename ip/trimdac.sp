* trimdac: 6-bit bipolar binary capacitor trim array of the first integrator.
*
* The units are a sampled branch beside Cs1: their top plates are Cs1's top-plate nodes
* TOPP/TOPN, which int1 switches to VCM in P1 and to the summing node in P2. So each cycle a
* unit moves Cu x (bottom level in P1D - bottom level in P2D) into Ci1, whatever the code,
* and the OTA offset sees one code-independent gain (Cs1 + Ctrim)/Cs1. (A unit left on the
* summing node for good would move no net charge: its P2D charge comes back in P1D.)
*
* Bottom plates: P1D -> VCM; P2D -> TH or TL by the bit:
*   P side: Tk = 1 -> TL, Tk = 0 -> TH;   N side: Tk = 1 -> TH, Tk = 0 -> TL.
* By int1's charge rule (output on a capacitor's side moves by (C/Ci1) x (V_bottom while the
* top plate is on VCM - V_bottom while it is on the summing node)), bit k adds to v1 per
* cycle (2^k Cu/Ci1) x (TH - TL) x (+1 if Tk else -1), the same as an input of
*   u_k = (2^k Cu / Cs1) x (TH - TL) x (2 Tk - 1).
* Summed over the bits: u_trim = (c - 31.5) x LSB, LSB = 2 Cu (TH - TL) / Cs1 = (Cu/Cs1) VREF 4/35,
* for code c = sum Tk 2^k: the fixed half unit is built in, and a higher code adds a more
* positive input.
* Cu = 1.97u x 1.97u cap_cmim = 6.14 fF (1.5 fF/um^2 + 40 aF/um edge); Cs1 = 4 x 269.9 fF
* = 1080 fF; TH - TL = VREF x 2/35 = 68.6 mV (refgen.sp): LSB = 0.780 mV from the ratios on
* the schematic, about 0.81 mV with the drawn int1_sc's plate wiring (about 0.34 fF more on
* each unit), the middle of the 0.7-0.9 mV row (design review R11). Array per side
* 63 Cu = 0.387 pF (<= 0.4 pF, architecture section 2).
* Why this unit: the steps' spread under mismatch is set by the unit's area. The kit gives a
* cap_cmim 1 %um / sqrt(W L) (sigma), 0.51 % for this unit; the mid-code step (31 -> 32) is
* bit 5's 32 units against bits 0-4's 31, so one side's step spreads sqrt(63) x 0.51 % = 4.0 %
* and the differential step (the mean of the P and N arrays) 2.85 %. For a fixed array
* area that figure is fixed: the unit is the largest that keeps the array within its 0.4 pF,
* so TH - TL is the smaller (68.6 mV, from 85.7 mV with the 4.87 fF unit of 1.75u).
*
* The switch pair P2D-then-code (two NMOS in series) steers each bit without logic gates:
* node xk_P follows TH or TL by the code at all times, and the P2D switch connects it.
* All switches pass 0.55-0.65 V with the gate at AVDD: NMOS alone is enough.
* Switch widths: 1u for bits 0-3 (<= 49 fF, tau < 0.2 ns), 2u for bits 4-5 (98 and 196 fF).
* Wire loads: the array is drawn inside int1_sc (layout/int1.py), whose extracted netlist carries
* them; the estimates (2-3 fF a bottom plate, 1 fF a switch node) are gone (ideal C fails LVS).

* unit cells: one Cu, and binary groups built from two of the group below (no m=)
.subckt trimdac_u1 TOP BOT
XC1 TOP BOT cap_cmim w=1.97u l=1.97u
.ends trimdac_u1
.subckt trimdac_u2 TOP BOT
X1 TOP BOT trimdac_u1
X2 TOP BOT trimdac_u1
.ends trimdac_u2
.subckt trimdac_u4 TOP BOT
X1 TOP BOT trimdac_u2
X2 TOP BOT trimdac_u2
.ends trimdac_u4
.subckt trimdac_u8 TOP BOT
X1 TOP BOT trimdac_u4
X2 TOP BOT trimdac_u4
.ends trimdac_u8
.subckt trimdac_u16 TOP BOT
X1 TOP BOT trimdac_u8
X2 TOP BOT trimdac_u8
.ends trimdac_u16
.subckt trimdac_u32 TOP BOT
X1 TOP BOT trimdac_u16
X2 TOP BOT trimdac_u16
.ends trimdac_u32

* one bit, one side: bottom plate BOT, taps HI (selected when T = 1) and LO (when TB = 1)
* small switch (bits 0-3): W = 1u, L = 0.45u (hv NMOS minimum length)
.subckt trimdac_sw1 BOT VCM HI LO T TB P1D P2D AVSS
XM1 BOT P1D VCM AVSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2 BOT P2D X   AVSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM3 X   T   HI  AVSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM4 X   TB  LO  AVSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends trimdac_sw1
* large switch (bits 4-5): W = 2u so the 196 fF MSB still settles in well under 1 ns
.subckt trimdac_sw2 BOT VCM HI LO T TB P1D P2D AVSS
XM1 BOT P1D VCM AVSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2 BOT P2D X   AVSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM3 X   T   HI  AVSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4 X   TB  LO  AVSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends trimdac_sw2

.subckt trimdac TOPP TOPN VCM TH TL P1D P2D T0 T1 T2 T3 T4 T5 T0B T1B T2B T3B T4B T5B AVSS
* ---- P side: Tk = 1 selects TL ----
XC0P TOPP B0P trimdac_u1
XC1P TOPP B1P trimdac_u2
XC2P TOPP B2P trimdac_u4
XC3P TOPP B3P trimdac_u8
XC4P TOPP B4P trimdac_u16
XC5P TOPP B5P trimdac_u32
XS0P B0P VCM TL TH T0 T0B P1D P2D AVSS trimdac_sw1
XS1P B1P VCM TL TH T1 T1B P1D P2D AVSS trimdac_sw1
XS2P B2P VCM TL TH T2 T2B P1D P2D AVSS trimdac_sw1
XS3P B3P VCM TL TH T3 T3B P1D P2D AVSS trimdac_sw1
XS4P B4P VCM TL TH T4 T4B P1D P2D AVSS trimdac_sw2
XS5P B5P VCM TL TH T5 T5B P1D P2D AVSS trimdac_sw2
* ---- N side: Tk = 1 selects TH ----
XC0N TOPN B0N trimdac_u1
XC1N TOPN B1N trimdac_u2
XC2N TOPN B2N trimdac_u4
XC3N TOPN B3N trimdac_u8
XC4N TOPN B4N trimdac_u16
XC5N TOPN B5N trimdac_u32
XS0N B0N VCM TH TL T0 T0B P1D P2D AVSS trimdac_sw1
XS1N B1N VCM TH TL T1 T1B P1D P2D AVSS trimdac_sw1
XS2N B2N VCM TH TL T2 T2B P1D P2D AVSS trimdac_sw1
XS3N B3N VCM TH TL T3 T3B P1D P2D AVSS trimdac_sw1
XS4N B4N VCM TH TL T4 T4B P1D P2D AVSS trimdac_sw2
XS5N B5N VCM TH TL T5 T5B P1D P2D AVSS trimdac_sw2
.ends trimdac
