overload: whole modulator on transistors, +1.4 V for 8 cycles, then +0.3 V: the recovery (design review R19)
* Every block is its transistor subcircuit (cells lsup lsdn clkgen bias refgen ota1 ota2 cmfb
* trimdac comp clamp from the configuration, int1's leaves extracted where drawn; the levels
* above them are included here). Supplies, reference, clock, logic pins, loads and
* integration settings are those of benches/mod_body.inc (mod_dc, mod_fs); only the input
* differs: it steps, so this deck has its own body.
*
* Input: CM 0.6 V, each pin through 100 ohm, ramped with AVDD to +vovl (1.4 V differential,
* beyond the +-1.2 V full scale), then stepped to +vin (0.3 V) in 1 ns at tstep, mid-P2 of
* the last overloaded cycle (neither Cs1 nor Cff is on the input then; both sample it in
* P1D). Cycle k ends at CLK's k-th fall (k from 0); RSTI falls at trst = 4.25 cycles, so the
* loop's first cycle is 4, and cycles 4 to 3 + novl take the overload (u[k] is sampled in
* the P1 before CLK's k-th rise, at (k + 0.5) tck).
* Record: ncyc = 29 cycles: 4 of reset, the overload's 8, then 8 (the row's limit of
* recovery cycles) and 8 more that show the loop staying back (the post script's --hold),
* and 0.75 of a cycle to read the last v1; benches/overload_post.py reads it.
* Runs (signoff sim, 2026-12-24): tt 9.4 CPU-minutes, ss_hot 8.2, on a machine shared with
* other runs.
*
* The body (benches/overload_body.inc) writes ovl.txt: v(clk) v(bs) v(v1p) v(v1n) v(v2p)
* v(v2n) (wrdata, for the post script), and jn.txt: the switch nodes whose junctions can
* forward-bias, over the whole run (the post script reads them from RSTI's fall on), one time
* column (wr_singlescale) with the vectors' names (wr_vecnames):
*   NMOS switch nodes (bulk AVSS; forward below AVSS):
*     up un (the input path: CAL's transmission gates and VCM switches, int1's input
*     switches, Cff's input switches); xint1.sump xint1.sumn (int1's summing nodes: the
*     top-plate and reset switches; Cs1's top plates follow them in P2 and sit on VCM in
*     P1); v1p v1n (int1's reset gates, Cs2's sampling gates); xint1.cmc (the CMFB's CMC
*     switches); xint2.sum2p xint2.sum2n, xint2.xsc.t2p xint2.xsc.t2n (int2's top plates),
*     xint2.xsc.bs2p xint2.xsc.bs2n (Cs2's bottom plates), xint2.xsc.bfp xint2.xsc.bfn
*     (Cff's bottom plates), v2p v2n, xint2.cmc
*   PMOS switch nodes (n-well on AVDD; forward above AVDD): the transmission gates' nodes,
*     up un v1p v1n v2p v2n xint1.sump xint1.sumn xint2.sum2p xint2.sum2n xint2.xsc.bs2p
*     xint2.xsc.bs2n xint2.xsc.bfp xint2.xsc.bfn, with avdd
*   Not read: the nodes inside int1_sc and the CMFBs (Cs1's plates, the trim array's plates,
*   the refresh capacitors' plates), which the drawn cells' extracted netlists do not name.
*   On the schematic (a scratch run) Cs1's bottom plates reach -0.42 V after each RSTI, at
*   +0.3 V as at +1.2 V (docs/notes/reset-release-junction.md).
.include ip/int1.sp
.include ip/int2.sp
.include ip/modulator.sp
.param vovl=1.4 vin=0.3 novl=8 ncyc=29 tck=976.5625n trst={4.25*tck} tstep={(3.75+novl)*tck}
.include benches/overload_body.inc
.end

