* clkgen: non-overlapping two-phase clock with delayed phases, all on AVDD (sg13_hv).
* CK high -> P2, CK low -> P1. Two 3-input NOR gates cross-coupled through the delayed phases:
* family 1 starts only when P2D is low and P2DB is high (and CK is low), family 2 only when
* P1D is low and P1DB is high (and CK is high), so the whole of one family (P, PB, PD, PDB) has
* switched off before any member of the other switches on.
* Per family: NOR -> rise-delay cell (slow on the NOR's rising output only, i.e. on the start of
* the phase, fast on its end: the non-overlap costs the phase little at its end) -> P, PB
* buffers -> symmetric delay cell (both edges) -> PD, PDB buffers.
* Delays come from long-channel inverters loading cap_cmim, no ideal element.
* Loads assumed: P1, P1D, P2, P2D ~1 pF each; P1B, P1DB, P2B, P2DB ~0.5 pF each.
* No static current; crowbar only during the slow edges of the delay nodes, which drive small
* inverters.
* Simulated with benches/clkgen.sp (lsup in front, the loads above, 1.024 MHz; plain ngspice):
*   corner    non-overlap  PD delay  lost/phase  10-90 % edges  AVDD current (with lsup, loads)
*   tt        10.1 ns      7.3 ns    20.2 ns     3.8-4.0 ns     24.2 uA
*   ff_cold    6.3 ns      4.2 ns    12.5 ns     2.5-3.1 ns     26.5 uA
*   ss_cold   10.9 ns      7.4 ns    21.1 ns     4.1-4.7 ns     21.3 uA
*   ss_hot    16.4 ns     12.2 ns    33.4 ns     5.6-6.1 ns     21.9 uA
* Of the AVDD current, CV f of the 6 pF of loads is 20.3 uA at tt; clkgen and lsup add ~4 uA.
.subckt clkgen CK P1 P1B P1D P1DB P2 P2B P2D P2DB AVDD AVSS
* CK complement for family 2
XMCKN CKI CK AVSS AVSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u               ; drives one NOR input
XMCKP CKI CK AVDD AVDD sg13_hv_pmos w=1.2u l=0.4u as=0.408p ad=0.408p ps=3.08u pd=3.08u              ; ~2.4x N: symmetric edges
* ---- family 1: P1 while CK is low; waits for P2D low and P2DB high ----
* NOR3 (CK side, P2D, Q2 = not P2DB) -> A10
XMN1A A10 CK AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u             ; NOR pull-downs: one is enough to end the phase fast
XMN1B A10 P2D AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN1C A10 Q2 AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP1A S11 CK AVDD AVDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u                  ; three in series: each ~3x a single pull-up
XMP1B S12 Q2 S11 AVDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP1C A10 P2D S12 AVDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* rise-delay cell: A11 falls slowly (long NMOS into C) when A10 rises, rises fast when it falls
XMR1N A11 A10 AVSS AVSS sg13_hv_nmos w=0.3u l=6u as=0.102p ad=0.102p ps=1.28u pd=1.28u               ; long: sets the non-overlap with CR
XMR1P A11 A10 AVDD AVDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u                 ; fast reset at the end of the phase
XCR1 A11 AVSS cap_cmim w=6u l=6u                                                                     ; ~55 fF: with MR1N about 6 ns at tt
XMA12N A12 A11 AVSS AVSS sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u           ; restores the slow edge; drives PB buffer and A3
XMA12P A12 A11 AVDD AVDD sg13_hv_pmos w=1.5u l=0.4u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMA13N A13 A12 AVSS AVSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u             ; pre-driver of the 1 pF stage
XMA13P A13 A12 AVDD AVDD sg13_hv_pmos w=1.2u l=0.4u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMO1N P1 A13 AVSS AVSS sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u               ; 1 pF in < 5 ns (10-90 %)
XMO1P P1 A13 AVDD AVDD sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMOB1N P1B A12 AVSS AVSS sg13_hv_nmos w=0.8u l=0.45u as=0.272p ad=0.272p ps=2.28u pd=2.28u           ; 0.5 pF; one stage ahead of P (leads by the A3 stage)
XMOB1P P1B A12 AVDD AVDD sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* symmetric delay cell for P1D: both devices long, balanced for equal rise and fall
XMDL1N D11 A12 AVSS AVSS sg13_hv_nmos w=0.3u l=6u as=0.102p ad=0.102p ps=1.28u pd=1.28u              ; long NMOS
XMDL1P D11 A12 AVDD AVDD sg13_hv_pmos w=0.3u l=2.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u            ; long PMOS, shorter: hv PMOS ~2.5x weaker
XCD1 D11 AVSS cap_cmim w=6u l=6u                                                                     ; ~55 fF: with MDL1 about 6 ns each edge at tt
XMD12N D12 D11 AVSS AVSS sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u           ; restores the slow edge
XMD12P D12 D11 AVDD AVDD sg13_hv_pmos w=1.5u l=0.4u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMD13N D13 D12 AVSS AVSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u             ; pre-driver of the 1 pF stage
XMD13P D13 D12 AVDD AVDD sg13_hv_pmos w=1.2u l=0.4u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMOD1N P1D D13 AVSS AVSS sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u             ; 1 pF in < 5 ns
XMOD1P P1D D13 AVDD AVDD sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMODB1N P1DB D12 AVSS AVSS sg13_hv_nmos w=0.8u l=0.45u as=0.272p ad=0.272p ps=2.28u pd=2.28u         ; 0.5 pF
XMODB1P P1DB D12 AVDD AVDD sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMQ1N Q1 P1DB AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u            ; Q1 = not P1DB, for the other NOR
XMQ1P Q1 P1DB AVDD AVDD sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* ---- family 2: P2 while CK is high; waits for P1D low and P1DB high ----
* NOR3 (CK side, P1D, Q1 = not P1DB) -> A20
XMN2A A20 CKI AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u            ; NOR pull-downs: one is enough to end the phase fast
XMN2B A20 P1D AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN2C A20 Q1 AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP2A S21 CKI AVDD AVDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u                 ; three in series: each ~3x a single pull-up
XMP2B S22 Q1 S21 AVDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP2C A20 P1D S22 AVDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* rise-delay cell: A21 falls slowly (long NMOS into C) when A20 rises, rises fast when it falls
XMR2N A21 A20 AVSS AVSS sg13_hv_nmos w=0.3u l=6u as=0.102p ad=0.102p ps=1.28u pd=1.28u               ; long: sets the non-overlap with CR
XMR2P A21 A20 AVDD AVDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u                 ; fast reset at the end of the phase
XCR2 A21 AVSS cap_cmim w=6u l=6u                                                                     ; ~55 fF: with MR2N about 6 ns at tt
XMA22N A22 A21 AVSS AVSS sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u           ; restores the slow edge; drives PB buffer and A3
XMA22P A22 A21 AVDD AVDD sg13_hv_pmos w=1.5u l=0.4u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMA23N A23 A22 AVSS AVSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u             ; pre-driver of the 1 pF stage
XMA23P A23 A22 AVDD AVDD sg13_hv_pmos w=1.2u l=0.4u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMO2N P2 A23 AVSS AVSS sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u               ; 1 pF in < 5 ns (10-90 %)
XMO2P P2 A23 AVDD AVDD sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMOB2N P2B A22 AVSS AVSS sg13_hv_nmos w=0.8u l=0.45u as=0.272p ad=0.272p ps=2.28u pd=2.28u           ; 0.5 pF; one stage ahead of P (leads by the A3 stage)
XMOB2P P2B A22 AVDD AVDD sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* symmetric delay cell for P2D: both devices long, balanced for equal rise and fall
XMDL2N D21 A22 AVSS AVSS sg13_hv_nmos w=0.3u l=6u as=0.102p ad=0.102p ps=1.28u pd=1.28u              ; long NMOS
XMDL2P D21 A22 AVDD AVDD sg13_hv_pmos w=0.3u l=2.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u            ; long PMOS, shorter: hv PMOS ~2.5x weaker
XCD2 D21 AVSS cap_cmim w=6u l=6u                                                                     ; ~55 fF: with MDL2 about 6 ns each edge at tt
XMD22N D22 D21 AVSS AVSS sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u           ; restores the slow edge
XMD22P D22 D21 AVDD AVDD sg13_hv_pmos w=1.5u l=0.4u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMD23N D23 D22 AVSS AVSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u             ; pre-driver of the 1 pF stage
XMD23P D23 D22 AVDD AVDD sg13_hv_pmos w=1.2u l=0.4u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMOD2N P2D D23 AVSS AVSS sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u             ; 1 pF in < 5 ns
XMOD2P P2D D23 AVDD AVDD sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMODB2N P2DB D22 AVSS AVSS sg13_hv_nmos w=0.8u l=0.45u as=0.272p ad=0.272p ps=2.28u pd=2.28u         ; 0.5 pF
XMODB2P P2DB D22 AVDD AVDD sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMQ2N Q2 P2DB AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u            ; Q2 = not P2DB, for the other NOR
XMQ2P Q2 P2DB AVDD AVDD sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends clkgen
