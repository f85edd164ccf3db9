* Breakpoint hints for transients that run the transistor clock generator
* (kit-notes, "Why ngspice stops"). The deck sets .param tck (CLK period) and tedge (CLK's
* first edge; CLK then has an edge every tck/2). Each source drives only its own 1 kohm to
* ground and touches no node of the circuit: its corners are breakpoints, and after a
* breakpoint ngspice holds its step to a tenth of the distance to the next one, so the step
* stays short where the delayed phases (P1D, P2D, the comparator's drivers) switch after
* each CLK edge. Without them the kit's PSP devices, which have no Newton voltage limiting
* as compiled for OSDI, let an iterate diverge near those edges and the run stops with
* 'timestep too small' (docs/notes/sim-speed.md, item 1).
*   VHINTA: corners 2, 4, 6 and 8 ns after every CLK edge
*   VHINTB: corners 10 and 13 ns after every CLK edge (its fall lies mid-phase)
*   VHINTC: a corner every 10 ns from 0 to 480 ns, through the supply ramp before CLK's
*           first edge (with every 20 ns, int2_coef stopped at ss_cold at 461.4 ns and a
*           copy of int1_step at 451.6 ns, both in the ramp; with every 10 ns both ran)
VHINTA hinta 0 PULSE(0 1 {tedge+2n} 2n 2n 2n {0.5*tck})
RHINTA hinta 0 1k
VHINTB hintb 0 PULSE(0 1 {tedge+10n} 3n 3n {0.25*tck} {0.5*tck})
RHINTB hintb 0 1k
VHINTC hintc 0 PWL(0n 0 10n 1 20n 0 30n 1 40n 0 50n 1 60n 0 70n 1 80n 0 90n 1 100n 0 110n 1 120n 0 130n 1 140n 0 150n 1 160n 0 170n 1 180n 0 190n 1 200n 0 210n 1 220n 0 230n 1 240n 0 250n 1 260n 0 270n 1 280n 0 290n 1 300n 0 310n 1 320n 0 330n 1 340n 0 350n 1 360n 0 370n 1 380n 0 390n 1 400n 0 410n 1 420n 0 430n 1 440n 0 450n 1 460n 0 470n 1 480n 0)
RHINTC hintc 0 1k
