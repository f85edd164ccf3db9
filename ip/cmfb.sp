* cmfb: switched-capacitor common-mode feedback, one for ota1 and one for ota2 (same sizes).
* Ports: OUTP OUTN VCMO VBCM CMC PA PAB PB PBB PU AVDD AVSS (docs/blocks.md)
*   Sensing caps CCP, CCN stay between each output and CMC. Refresh caps CRP, CRN sample
*   VCMO - VBCM in PA and sit beside the sensing caps (output to CMC) in PB. In steady state
*   CMC = VBCM + (Vout_cm - VCMO). No static current.
*   PA/PAB and PB/PBB are non-overlapping phases at AVDD level with their complements.
*   PU (AVDD level, high from power-up until the bias block's RDY) ties CMC to VBCM: CMC has
*   no DC path of its own (only capacitors and switches), so without it the power-up state of
*   the loop was undefined. It is not the integrators' reset: tied during every RSTI, the
*   common mode ran open-loop and started each window off VCMO (design review R8).
* Caps: 2 x 40 fF sensing + 2 x 30 fF refresh = 140 fF per cmfb (cap_cmim, 1.5 fF/um^2 +
*   40 aF/um edge). Cr/Cc = 0.75: the CM error is refreshed within a few cycles.
* Switches: transmission gates on the output side and on VCMO (1.2 V, outputs 0.6-1.8 V);
*   NMOS alone on the VBCM and CMC side (0.7-0.9 V, gate at AVDD). All near minimum size to
*   keep charge injection small; CMC carries half-size dummies on PBB.
* Run (plain ngspice, benches/ota1_ac.sp, tt): output CM 1.198 V at the end of PB and about
*   1.229 V in PA (ota1); the step at PB's fall is the CMC switches' charge injection, about
*   6 mV on CMC with the dummies (13 mV without), which the CM loop turns into about
*   q/(2 Cc) at the outputs.
.subckt cmfb OUTP OUTN VCMO VBCM CMC PA PAB PB PBB PU AVDD AVSS
* sensing caps, 40 fF each
XCCP OUTP CMC cap_cmim w=5.11u l=5.11u
XCCN OUTN CMC cap_cmim w=5.11u l=5.11u
* refresh caps, 30 fF each: RPA/RNA the output-side plates, RPB/RNB the CMC-side plates
XCRP RPA RPB cap_cmim w=4.42u l=4.42u
XCRN RNA RNB cap_cmim w=4.42u l=4.42u
* PA: refresh caps sample VCMO - VBCM (TG to VCMO, NMOS to VBCM)
XS1N RPA PA VCMO AVSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS1P RPA PAB VCMO AVDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS2N RNA PA VCMO AVSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS2P RNA PAB VCMO AVDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS3 RPB PA VBCM AVSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS4 RNB PA VBCM AVSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* PB: refresh caps beside the sensing caps (TG to the outputs, NMOS to CMC)
XS5N RPA PB OUTP AVSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS5P RPA PBB OUTP AVDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS6N RNA PB OUTN AVSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS6P RNA PBB OUTN AVDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS7 RPB PB CMC AVSS sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XS8 RNB PB CMC AVSS sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* dummies on CMC, half of XS7/XS8 each, drain and source on CMC, gated by PBB: they take
* back the channel charge that XS7/XS8 release onto CMC at PB's fall
XD7 CMC PBB CMC AVSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XD8 CMC PBB CMC AVSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* power-up tie: CMC to VBCM while PU is high (0.7-0.9 V levels: NMOS; minimum size, it only has to
* set ~0.1 pF within a cycle)
XS9 CMC PU VBCM AVSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends cmfb
