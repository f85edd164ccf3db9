# fsm_flow: the kit's density rules on a lone logic block

Seen: the platform's KLayout deck (sg13g2_minimal.lydrc) on cal_fsm's final GDS from the
stock flow reported all 15 of its density rules (Activ, GatPoly, Metal1-5, TopMetal1-2
coverage) as faults; with the flow's metal fill (USE_FILL=1) 12 remained, since the flow has
no Activ or GatPoly fill (scratch runs of benches/fsm_flow.py, 2026-12-24).

Cause: the density rules are coverage rules over a whole chip's windows; a block of 16,000
um^2 of core with a ring around it cannot meet them alone, and the chip's filler sets them.

What the project does: benches/fsm_flow.py runs the deck with its density rules off
(densityRules=false) and says so in its docstring and in the datasheet; every other rule of
the deck is counted in the figure violations. The density rules are the chip's, left open
for the chip's fill.
