# comp: a fixed +-1 mV decision check failed under mismatch

Seen (design review R13): benches/comp.sp at tt with two mismatch draws gave 3 wrong decisions
of 8 in each, so the row comp_errors = 0 held only without mismatch. The bench's bisection,
run since (`signoff sim signoff/anchorzero.toml comp --corner tt -j 1 --samples 5`), put the
five draws' offsets at -15.4 to +16.0 mV (sigma about 13 mV) and their hysteresis within
+-16 uV, the bisection's resolution.
Cause: the old check decided +-1 mV and +-100 uV inputs and counted a decision against the
input's sign as an error; the StrongARM's input offset (hv NMOS pair, 4u x 0.45u) is ten
times that. The loop does not need a small offset: it reaches int2's output as a DC shift and
the two integrators shape it away from the input.
Fix: the comparator's figures are its offset and hysteresis, bisected in short transients
(a full-scale preset of either sign, then the test decision) under fixed-seed mismatch, with
rows on what the loop tolerates: |offset| <= 50 mV (a seventh of int2's headroom beyond v2's
1.14 V peak) and |hysteresis| <= 1 mV (under 1 % of the 120 mV that v2 moves a cycle).
comp_errors keeps max 0 on what still means something under mismatch: +-0.6 V decisions
after opposite full-scale ones, and decisions 1 mV beyond the comparator's own thresholds
(the old +-100 uV memory cases are the bisection's trials, down to 31 uV from the threshold).
