* comp: dynamic regenerative comparator (StrongARM, NMOS input pair), NAND SR latch and
* reference-switch drivers. sg13_hv only, AVDD level, no static current.
*
* Ports: INP INN P2 P2D Y YB A AB B BB AVDD AVSS
*   P2 low  : reset, all four internal nodes precharged to AVDD, tail off: draws nothing.
*   P2 rise : regeneration; OP (INP side) falls when V(INP) > V(INN).
*   SR latch: OP and ON are buffered by equal inverters (SP, SN), then a NOR latch:
*             Y = NOR(SN, YB), YB = NOR(SP, Y): Y = 1 when INP > INN at P2's rise, held
*             through the reset phase (SP = SN = 0) until the next decision.
*   Drivers : A = Y and P2D, B = YB and P2D, AB and BB their complements.
*             Break before make: the NOR latch passes through Y = YB = 0 while it flips
*             (the falling output leads the rising one by a gate delay), so A and B cannot
*             be high together even for a decision that arrives after P2D has risen.
* Input common mode 1.2 V (int2 output CM); differential up to +-1.2 V.
* Junction areas: as = ad = W*0.34u, ps = pd = 2*(W+0.34u).
* Run (plain ngspice, benches/comp.sp, schematic, 10 kohm sources, 0.2 pF loads):
*   tt, ss_cold, ss_hot, ff_cold: no wrong decision down to +-100 uV; P2 to Y/YB (90 %) for
*   1 mV 1.03 / 1.06 / 1.44 / 0.78 ns; A and B never both high; 1.8 / 1.6 / 1.6 / 2.1 uA
*   average at 1.024 MHz; < 1 nA with P2 low. Scratch runs at tt (not benches): +-20 uV
*   and +-5 uV decided right just after a +-0.6 V decision (memory below 5 uV); at +-1 uV
*   and below the result depends on the solver settings (simulation floor).

.subckt comp INP INN P2 P2D Y YB A AB B BB AVDD AVSS

* ---- StrongARM core ----
* tail: 2u/0.45u gives ~0.3 mA peak at P2 = AVDD, enough for ~1 ns integration of the pair
XMT  T   P2  AVSS AVSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* input pair: 4u/0.45u, gm high for 1 mV decisions; small enough to keep kickback moderate
XM1  DP  INP T    AVSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM2  DN  INN T    AVSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* cross-coupled NMOS: 2u/0.45u, regeneration gm
XM3  OP  ON  DP   AVSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4  ON  OP  DN   AVSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* cross-coupled PMOS: 2u/0.4u, restores the winning side to AVDD
XM5  OP  ON  AVDD AVDD sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM6  ON  OP  AVDD AVDD sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* reset PMOS on outputs and on the pair's drains (no memory left from the last decision:
* keeps hysteresis low); 1u/0.4u resets ~30 fF within a few ns
XR1  OP  P2  AVDD AVDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XR2  ON  P2  AVDD AVDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XR3  DP  P2  AVDD AVDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XR4  DN  P2  AVDD AVDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- buffers: OP and ON each see one identical inverter whatever the latch holds ----
* (a latch gate hung directly on OP/ON loads them by its state: that was a memory
*  larger than 1 mV). In reset OP = ON = AVDD, so SP = SN = 0.
XI1  SP  OP  AVDD AVDD sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XI2  SP  OP  AVSS AVSS sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XI3  SN  ON  AVDD AVDD sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XI4  SN  ON  AVSS AVSS sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* ---- NOR SR latch: set SP (INP > INN), reset SN; holds while SP = SN = 0 ----
* Y = NOR(SN, YB)
XL1  L1  SN  AVDD AVDD sg13_hv_pmos w=1.2u l=0.4u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XL2  Y   YB  L1   AVDD sg13_hv_pmos w=1.2u l=0.4u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XL3  Y   SN  AVSS AVSS sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XL4  Y   YB  AVSS AVSS sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* YB = NOR(SP, Y)
XL5  L2  SP  AVDD AVDD sg13_hv_pmos w=1.2u l=0.4u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XL6  YB  Y   L2   AVDD sg13_hv_pmos w=1.2u l=0.4u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XL7  YB  SP  AVSS AVSS sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XL8  YB  Y   AVSS AVSS sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* ---- A side: NA = NAND(Y, P2D); A = not NA; AB = NA (through two inverters) ----
XA1  NA  Y   AVDD AVDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XA2  NA  P2D AVDD AVDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XA3  NA  Y   NA1  AVSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XA4  NA1 P2D AVSS AVSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* A driver: 0.2 pF of switch gates; N 1.5u (~0.8 mA), P 4u (~0.7 mA): edges ~1 ns
XA5  A   NA  AVDD AVDD sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XA6  A   NA  AVSS AVSS sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XA7  NAB NA  AVDD AVDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XA8  NAB NA  AVSS AVSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* AB driver, same size as A's
XA9  AB  NAB AVDD AVDD sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XA10 AB  NAB AVSS AVSS sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* ---- B side: NB = NAND(YB, P2D); B = not NB; BB = NB (mirror of the A side) ----
XB1  NB  YB  AVDD AVDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XB2  NB  P2D AVDD AVDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XB3  NB  YB  NB1  AVSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XB4  NB1 P2D AVSS AVSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XB5  B   NB  AVDD AVDD sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XB6  B   NB  AVSS AVSS sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XB7  NBB NB  AVDD AVDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XB8  NBB NB  AVSS AVSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XB9  BB  NBB AVDD AVDD sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XB10 BB  NBB AVSS AVSS sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u

.ends comp
