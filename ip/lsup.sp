* lsup: up-shifter, IN at DVDD level -> OUT = IN, OUTB = not IN at AVDD level.
* Cross-coupled hv PMOS loads on a wide hv NMOS pull-down pair driven by IN and by its
* DVDD-level complement; no path from AVDD to AVSS at rest (leakage only).
* Sizing: the pull-down pair has only DVDD (1.08 V at ss, -40 C) on its gates, where the hv
* NMOS threshold is near 0.7 V, so it is wide and the cross-coupled PMOS are narrow and long
* to lose the fight quickly. Each output is buffered by two hv inverters for ~100 fF.
* Simulated (plain ngspice, 100 fF on each output, IN through 100 ohm with 1 ns edges): IN to
* OUT/OUTB 50 % delay, worst edge: tt 1.4 ns, ss_cold 1.6 ns, ss_hot 2.1 ns, ff_cold 0.9 ns;
* AVDD current at rest (leakage) 2 pA tt, 35 pA ss_hot. In benches/clkgen.sp, into clkgen's CK:
* 1.1 ns tt.
.subckt lsup IN OUT OUTB AVDD AVSS DVDD DVSS
* DVDD side: complement of IN (lv devices, L >= 0.13u)
XMI1N INB IN DVSS DVSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u               ; drives one hv gate only
XMI1P INB IN DVDD DVDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                 ; ~2x N for a symmetric switch point
* AVDD side: pull-down pair and cross-coupled loads (X = IN, XB = not IN)
XMD1 XB IN AVSS AVSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u                   ; wide: gate sees only DVDD; wins over MP1 at ss -40 C, 1.08 V
XMD2 X INB AVSS AVSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u                   ; as MD1
XMP1 XB X AVDD AVDD sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u                   ; weak, long: sets the fight with MD1
XMP2 X XB AVDD AVDD sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u                   ; as MP1
* output buffers: two inverters each, small first stage keeps the latch nodes light
XMB1N Y1 X AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u               ; first stage, minimum
XMB1P Y1 X AVDD AVDD sg13_hv_pmos w=0.8u l=0.4u as=0.272p ad=0.272p ps=2.28u pd=2.28u                ; first stage
XMB2N OUT Y1 AVSS AVSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u                 ; 100 fF in ~1 ns
XMB2P OUT Y1 AVDD AVDD sg13_hv_pmos w=2.5u l=0.4u as=0.85p ad=0.85p ps=5.68u pd=5.68u                ; hv PMOS ~2.5x weaker per um
XMB3N Y2 XB AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u              ; mirror of MB1N
XMB3P Y2 XB AVDD AVDD sg13_hv_pmos w=0.8u l=0.4u as=0.272p ad=0.272p ps=2.28u pd=2.28u               ; mirror of MB1P
XMB4N OUTB Y2 AVSS AVSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u                ; mirror of MB2N
XMB4P OUTB Y2 AVDD AVDD sg13_hv_pmos w=2.5u l=0.4u as=0.85p ad=0.85p ps=5.68u pd=5.68u               ; mirror of MB2P
.ends lsup
