# Bottom-plate junctions forward-biased after every reset (RSTI)

Seen (benches/overload.sp, `signoff sim`, 2026-12-24): junction_fwd_mv = 470.0 mV at tt and
445.7 mV at ss_hot against the overload_junction row's 300 mV, both at Cff's P bottom plate
(v(xdut.xint2.xsc.bfp)) at 4.52 cycles, the first P2 after RSTI falls, and again -0.36 V at
6.5 cycles (ss_hot). Not the overload and not the clamps: the same plate reached -0.42 V at
exactly full scale (+1.2 V, pins at 1.2 and 0 V), and the stable-range runs' figure was
340-383 mV at +-1.1 to +-1.2 V. A scratch copy of the overload deck on the schematic
(`--schematic`, where int1_sc's inner nodes are named, 9 cycles at tt) showed int1's Cs1
bottom plates at -0.418 V (BOTP, 5.02 cycles) and -0.253 V (BOTN, 6.03 cycles) after RSTI
falls, the same at +0.3 V (mod_dc's input) as at +1.2 V. The extracted int1_sc names none of
these nodes, so no CI bench reads them.

Cause: RSTI shorts each integrating capacitor (summing node to output), so during a reset the
summing nodes sit at the outputs' common mode, 1.1-1.4 V (int1 1.33 V at RSTI's fall, int2
1.09 V), not at VCM = 0.6 V. After RSTI falls only the top-plate switching brings them back
(int1's to 0.61 V by cycle 13, int2's by cycle 17). Each top plate steps between the summing
node and VCM while its bottom plate floats (between P2D's fall and P1D's rise, or P1D's and
P2D's), so the bottom plate follows the step: a plate left at AVSS by the DAC (int1's Cs1,
Cff on one side) falls by most of (summing node - VCM), 0.4 V in the first cycle; Cff's plate
left at the input (UN at -0.1 V under +1.4 V) falls to -0.47 V.

Not fixed here (ip/int1.sp, drawn, and ip/int2.sp): resetting each integrating capacitor to
the charge it holds in operation (summing node to VCM, output to VCMO) rather than shorting
it would start the summing nodes at VCM after every reset, including the calibration
logic's two-cycle RSTI before each window; its overload reset would reset the loop while the
input is still beyond full scale, the case of the overload bench.
