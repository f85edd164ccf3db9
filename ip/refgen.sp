* refgen: the modulator's mid-scale level VCM and the two trim taps, all from VREF.
*
* A string of 28 equal rhigh units from VREF to AVSS:
*   VCM = VREF * 14/28 = 0.6 V        input and top-plate common mode
*   TH  = VREF * 15/28 = VCM + VREF/28 (0.643 V)   upper trim tap
*   TL  = VREF * 13/28 = VCM - VREF/28 (0.557 V)   lower trim tap
* The trim LSB is 2 Cu (TH - TL) / Cs1 = (Cu/Cs1) x VREF/7 (see trimdac.sp): a ratio
* of resistors and capacitors times VREF, so it tracks no absolute value.
* Current from VREF (the bench reference, not AVDD): 1.2 V / (28 x ~4.7 kohm) ~ 9 uA.
* The trim units draw a code-independent average charge from TH and TL (every unit sits on
* one of them in P2D, one side on TH where the other is on TL): with the ~33 kohm Thevenin
* resistance of each tap this lowers TH - TL by about 1% at every code alike.
* MIM decoupling: 16 pF on VCM, 2 pF on each tap. VCM takes the top plates' charge every
* phase and, with CAL high, both integrators' sampling charge: with 8 pF behind ~70 kohm the
* trim bench (inputs on VCM, as in CAL) stopped on 'timestep too small', and ran with a
* stiffer VCM (docs/notes/sim-speed.md); 16 pF behind ~33 kohm is that stiffer VCM.
*
* sw_et=1 on every resistor: the kit's self-heating network switched on. With it off, each
* resistor's thermal node keeps only about 1e-12 S to ground and the whole-modulator
* transients stopped on 'timestep too small' (docs/notes/sim-speed.md); the heating itself is
* nil at these currents (9 uA, under 0.5 uW a unit).

.subckt refgen VREF VCM TH TL AVSS
* 28 rhigh units, w = 1u (weff 0.96u), l = 3.2u: 1360 ohm/sq x 3.33 sq + heads ~ 4.7 kohm each.
* Equal units, so the taps are pure ratios; one w and l for all so that mismatch, not
* geometry, sets their error.
XR1  VREF n27 AVSS rhigh w=1u l=3.2u sw_et=1
XR2  n27  n26 AVSS rhigh w=1u l=3.2u sw_et=1
XR3  n26  n25 AVSS rhigh w=1u l=3.2u sw_et=1
XR4  n25  n24 AVSS rhigh w=1u l=3.2u sw_et=1
XR5  n24  n23 AVSS rhigh w=1u l=3.2u sw_et=1
XR6  n23  n22 AVSS rhigh w=1u l=3.2u sw_et=1
XR7  n22  n21 AVSS rhigh w=1u l=3.2u sw_et=1
XR8  n21  n20 AVSS rhigh w=1u l=3.2u sw_et=1
XR9  n20  n19 AVSS rhigh w=1u l=3.2u sw_et=1
XR10 n19  n18 AVSS rhigh w=1u l=3.2u sw_et=1
XR11 n18  n17 AVSS rhigh w=1u l=3.2u sw_et=1
XR12 n17  n16 AVSS rhigh w=1u l=3.2u sw_et=1
XR13 n16  TH  AVSS rhigh w=1u l=3.2u sw_et=1
* TH = node 15 of 28 counted from AVSS
XR14 TH   VCM AVSS rhigh w=1u l=3.2u sw_et=1
* VCM = node 14 of 28
XR15 VCM  TL  AVSS rhigh w=1u l=3.2u sw_et=1
* TL = node 13 of 28
XR16 TL   n12 AVSS rhigh w=1u l=3.2u sw_et=1
XR17 n12  n11 AVSS rhigh w=1u l=3.2u sw_et=1
XR18 n11  n10 AVSS rhigh w=1u l=3.2u sw_et=1
XR19 n10  n9  AVSS rhigh w=1u l=3.2u sw_et=1
XR20 n9   n8  AVSS rhigh w=1u l=3.2u sw_et=1
XR21 n8   n7  AVSS rhigh w=1u l=3.2u sw_et=1
XR22 n7   n6  AVSS rhigh w=1u l=3.2u sw_et=1
XR23 n6   n5  AVSS rhigh w=1u l=3.2u sw_et=1
XR24 n5   n4  AVSS rhigh w=1u l=3.2u sw_et=1
XR25 n4   n3  AVSS rhigh w=1u l=3.2u sw_et=1
XR26 n3   n2  AVSS rhigh w=1u l=3.2u sw_et=1
XR27 n2   n1  AVSS rhigh w=1u l=3.2u sw_et=1
XR28 n1   AVSS AVSS rhigh w=1u l=3.2u sw_et=1
* Decoupling: 16 pF on VCM as 4 x 4 pF (51.6u square, 1.5 fF/um^2); 2 pF on each tap.
XCV1 VCM AVSS cap_cmim w=51.6u l=51.6u
XCV2 VCM AVSS cap_cmim w=51.6u l=51.6u
XCV3 VCM AVSS cap_cmim w=51.6u l=51.6u
XCV4 VCM AVSS cap_cmim w=51.6u l=51.6u
XCH  TH  AVSS cap_cmim w=36.5u l=36.5u
XCL  TL  AVSS cap_cmim w=36.5u l=36.5u
.ends refgen
