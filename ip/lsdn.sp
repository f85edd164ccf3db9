* lsdn: down-shifter, IN at AVDD level -> OUT = IN at DVDD level.
* An hv inverter on DVDD takes the AVDD-level input (its thick gate oxide stands 3.6 V), an lv
* inverter on DVDD restores the level and drives the stdcell input (~20 fF).
* With AVDD absent, IN is held low by its driver's junctions and by MK, a weak hv NMOS keeper
* gated by the DVDD-level complement: IN low -> N1 = DVDD -> MK on -> IN stays low -> OUT = 0.
* The keeper is weak (long channel) so that any AVDD-level driver overrides it; no static
* current flows in either state (leakage only).
* Bulks: hv devices on the DVDD side sit on DVSS / DVDD; the keeper's on AVSS.
* Simulated (plain ngspice, 20 fF load): from an AVDD inverter, delay under 1.1 ns at all four
* corners; from P2 in benches/clkgen.sp (1 pF edges) 3.0 ns tt, 4.5 ns ss_hot. With the driving
* inverter's AVDD at 0 V, and with IN floating from 0.4 V, OUT stayed below 1 uV at all four.
.subckt lsdn IN OUT AVSS DVDD DVSS
XMH1N N1 IN DVSS DVSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u                ; gate up to 3.6 V; strong at Vgs = AVDD
XMH1P N1 IN DVDD DVDD sg13_hv_pmos w=1.5u l=0.4u as=0.51p ad=0.51p ps=3.68u pd=3.68u                 ; only DVDD (1.08 V) of gate drive: wide
XMK IN N1 AVSS AVSS sg13_hv_nmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u                   ; keeper: weak (0.3/4), fights a driver only during IN rising
XMO1N OUT N1 DVSS DVSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u               ; 20 fF stdcell input in well under 1 ns
XMO1P OUT N1 DVDD DVDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                 ; ~2x N
.ends lsdn
