# int1_step: a stop at ss_cold in the supply ramp, one perimeter digit away

Seen: a scratch copy of signoff's int1_step deck at ss_cold, with the resized ota1 written
with its perimeters rounded to 0.1 um (ps = 600.7u instead of 600.68u, and so on), stopped
with 'timestep too small' at 451.6 ns, node vref named, in the supply ramp before CLK's first
edge. The deck as signoff generated it from ip/ota1.sp (perimeters to 0.01 um) ran:
settle_ns 247.11, cm_step_v 1.296 (`signoff sim signoff/anchorzero.toml int1_step --corner
ss_cold --schematic`).
Cause: the kit's PSP103 as compiled for OSDI has no Newton voltage limiting (kit-notes, "Why
ngspice stops"); any change of a device moves the step sequence, and with it the instant
where an iterate turns NaN. It is the stop that int2_coef met at 461.4 ns
(docs/notes/sim-speed.md). That the committed sizes run proves nothing about the next change.
Fix: the shared hints (`benches/hints.inc`) put a corner every 10 ns through the supply ramp
up to CLK's first edge (it was every 20 ns), in every transient deck; int2_coef's own extra
source of the same corners is gone. With those corners the scratch copy that had stopped ran:
settle_ns 247.1, cm_step_v 1.296, the same figures.
