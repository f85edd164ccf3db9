* refgen: the modulator's mid-scale level VCM and the two trim taps, all from VREF.
*
* A string of 70 equal rppd units from VREF to AVSS:
*   VCM = VREF * 35/70 = 0.6 V        input and top-plate common mode
*   TH  = VREF * 37/70 = VCM + VREF/35 (0.634 V)   upper trim tap
*   TL  = VREF * 33/70 = VCM - VREF/35 (0.566 V)   lower trim tap
* The trim LSB is 2 Cu (TH - TL) / Cs1 = (Cu/Cs1) x VREF x 4/35 (see trimdac.sp): a ratio
* of resistors and capacitors times VREF, so it tracks no absolute value. With Cu = 6.14 fF
* and Cs1 = 1080 fF it is 0.780 mV on the schematic; the drawn int1_sc adds about 0.4 fF of
* bottom-to-top-plate wiring to each unit, and its extraction (build/layout/int1_sc.gds of
* 23:47) gave 0.828 mV with 34 units (VREF/34 a side), so 70 units (VREF/35 a side) centre
* it near 0.80 mV in the 0.7-0.9 mV row (design review R11).
* Mismatch: TH - TL is the four middle units over the whole string, so its spread is about
* half a unit's. The kit's rppd mismatch is 1.5 %um / sqrt(W L) on the sheet resistance
* (plus 0.01 um^1.5 on W and L): a 2u x 13.5u unit spreads 0.32 % (sigma), TH - TL about
* 0.16 %. (The earlier string of 28 rhigh units of 1u x 3.2u spread 2.9 % a unit, 1.9 % on
* TH - TL, the larger part of the trim step's spread: rhigh's mismatch is 5 %um / sqrt(W L).)
* Unit: rppd w = 2u, l = 13.5u: 260 ohm/sq x 6.7 sq + 2 x 17.5 ohm heads ~ 1.8 kohm;
* string ~ 125 kohm, so 9.6 uA from VREF (the bench reference, not AVDD).
* The trim units draw a code-independent average charge from TH and TL (every unit sits on
* one of them in P2D, one side on TH where the other is on TL): with the ~31 kohm Thevenin
* resistance of each tap this lowers TH - TL by about 1 % at every code alike.
* MIM decoupling: 16 pF on VCM, 2 pF on each tap. VCM takes the top plates' charge every
* phase and, with CAL high, both integrators' sampling charge: with 8 pF behind ~70 kohm the
* trim bench (inputs on VCM, as in CAL) stopped on 'timestep too small', and ran with a
* stiffer VCM (docs/notes/sim-speed.md); 16 pF behind ~31 kohm is that stiffer VCM.
*
* sw_et=1 on every resistor: the kit's self-heating network switched on. It was once taken
* for a cause of the transients' stops and is not one (docs/notes/sim-speed.md, item 6); it
* stays, harmless: the heating is nil at these currents (9.6 uA, under 0.2 uW a unit).

.subckt refgen VREF VCM TH TL AVSS
* 70 rppd units, w = 2u, l = 13.5u (~1.8 kohm each). Equal units, so the taps are pure
* ratios; one w and l for all so that mismatch, not geometry, sets their error; the area
* (27 um^2 a unit, four of them between TH and TL) is what brings TH - TL's spread under 0.2 %.
XR1  VREF n69  AVSS rppd w=2u l=13.5u sw_et=1
XR2  n69  n68  AVSS rppd w=2u l=13.5u sw_et=1
XR3  n68  n67  AVSS rppd w=2u l=13.5u sw_et=1
XR4  n67  n66  AVSS rppd w=2u l=13.5u sw_et=1
XR5  n66  n65  AVSS rppd w=2u l=13.5u sw_et=1
XR6  n65  n64  AVSS rppd w=2u l=13.5u sw_et=1
XR7  n64  n63  AVSS rppd w=2u l=13.5u sw_et=1
XR8  n63  n62  AVSS rppd w=2u l=13.5u sw_et=1
XR9  n62  n61  AVSS rppd w=2u l=13.5u sw_et=1
XR10 n61  n60  AVSS rppd w=2u l=13.5u sw_et=1
XR11 n60  n59  AVSS rppd w=2u l=13.5u sw_et=1
XR12 n59  n58  AVSS rppd w=2u l=13.5u sw_et=1
XR13 n58  n57  AVSS rppd w=2u l=13.5u sw_et=1
XR14 n57  n56  AVSS rppd w=2u l=13.5u sw_et=1
XR15 n56  n55  AVSS rppd w=2u l=13.5u sw_et=1
XR16 n55  n54  AVSS rppd w=2u l=13.5u sw_et=1
XR17 n54  n53  AVSS rppd w=2u l=13.5u sw_et=1
XR18 n53  n52  AVSS rppd w=2u l=13.5u sw_et=1
XR19 n52  n51  AVSS rppd w=2u l=13.5u sw_et=1
XR20 n51  n50  AVSS rppd w=2u l=13.5u sw_et=1
XR21 n50  n49  AVSS rppd w=2u l=13.5u sw_et=1
XR22 n49  n48  AVSS rppd w=2u l=13.5u sw_et=1
XR23 n48  n47  AVSS rppd w=2u l=13.5u sw_et=1
XR24 n47  n46  AVSS rppd w=2u l=13.5u sw_et=1
XR25 n46  n45  AVSS rppd w=2u l=13.5u sw_et=1
XR26 n45  n44  AVSS rppd w=2u l=13.5u sw_et=1
XR27 n44  n43  AVSS rppd w=2u l=13.5u sw_et=1
XR28 n43  n42  AVSS rppd w=2u l=13.5u sw_et=1
XR29 n42  n41  AVSS rppd w=2u l=13.5u sw_et=1
XR30 n41  n40  AVSS rppd w=2u l=13.5u sw_et=1
XR31 n40  n39  AVSS rppd w=2u l=13.5u sw_et=1
XR32 n39  n38  AVSS rppd w=2u l=13.5u sw_et=1
XR33 n38  TH   AVSS rppd w=2u l=13.5u sw_et=1
* TH = node 37 of 70 counted from AVSS
XR34 TH   n36  AVSS rppd w=2u l=13.5u sw_et=1
XR35 n36  VCM  AVSS rppd w=2u l=13.5u sw_et=1
* VCM = node 35 of 70 counted from AVSS
XR36 VCM  n34  AVSS rppd w=2u l=13.5u sw_et=1
XR37 n34  TL   AVSS rppd w=2u l=13.5u sw_et=1
* TL = node 33 of 70 counted from AVSS
XR38 TL   n32  AVSS rppd w=2u l=13.5u sw_et=1
XR39 n32  n31  AVSS rppd w=2u l=13.5u sw_et=1
XR40 n31  n30  AVSS rppd w=2u l=13.5u sw_et=1
XR41 n30  n29  AVSS rppd w=2u l=13.5u sw_et=1
XR42 n29  n28  AVSS rppd w=2u l=13.5u sw_et=1
XR43 n28  n27  AVSS rppd w=2u l=13.5u sw_et=1
XR44 n27  n26  AVSS rppd w=2u l=13.5u sw_et=1
XR45 n26  n25  AVSS rppd w=2u l=13.5u sw_et=1
XR46 n25  n24  AVSS rppd w=2u l=13.5u sw_et=1
XR47 n24  n23  AVSS rppd w=2u l=13.5u sw_et=1
XR48 n23  n22  AVSS rppd w=2u l=13.5u sw_et=1
XR49 n22  n21  AVSS rppd w=2u l=13.5u sw_et=1
XR50 n21  n20  AVSS rppd w=2u l=13.5u sw_et=1
XR51 n20  n19  AVSS rppd w=2u l=13.5u sw_et=1
XR52 n19  n18  AVSS rppd w=2u l=13.5u sw_et=1
XR53 n18  n17  AVSS rppd w=2u l=13.5u sw_et=1
XR54 n17  n16  AVSS rppd w=2u l=13.5u sw_et=1
XR55 n16  n15  AVSS rppd w=2u l=13.5u sw_et=1
XR56 n15  n14  AVSS rppd w=2u l=13.5u sw_et=1
XR57 n14  n13  AVSS rppd w=2u l=13.5u sw_et=1
XR58 n13  n12  AVSS rppd w=2u l=13.5u sw_et=1
XR59 n12  n11  AVSS rppd w=2u l=13.5u sw_et=1
XR60 n11  n10  AVSS rppd w=2u l=13.5u sw_et=1
XR61 n10  n9   AVSS rppd w=2u l=13.5u sw_et=1
XR62 n9   n8   AVSS rppd w=2u l=13.5u sw_et=1
XR63 n8   n7   AVSS rppd w=2u l=13.5u sw_et=1
XR64 n7   n6   AVSS rppd w=2u l=13.5u sw_et=1
XR65 n6   n5   AVSS rppd w=2u l=13.5u sw_et=1
XR66 n5   n4   AVSS rppd w=2u l=13.5u sw_et=1
XR67 n4   n3   AVSS rppd w=2u l=13.5u sw_et=1
XR68 n3   n2   AVSS rppd w=2u l=13.5u sw_et=1
XR69 n2   n1   AVSS rppd w=2u l=13.5u sw_et=1
XR70 n1   AVSS AVSS rppd w=2u l=13.5u sw_et=1
* Decoupling: 16 pF on VCM as 4 x 4 pF (51.6u square, 1.5 fF/um^2); 2 pF on each tap.
XCV1 VCM AVSS cap_cmim w=51.6u l=51.6u
XCV2 VCM AVSS cap_cmim w=51.6u l=51.6u
XCV3 VCM AVSS cap_cmim w=51.6u l=51.6u
XCV4 VCM AVSS cap_cmim w=51.6u l=51.6u
XCH  TH  AVSS cap_cmim w=36.5u l=36.5u
XCL  TL  AVSS cap_cmim w=36.5u l=36.5u
.ends refgen
