# comp: the SR latch loaded the comparator unevenly and gave it memory

Seen (benches/comp.sp, tt, first cut): every +-1 mV and +-100 uV decision kept the previous
Y (3 errors).
Cause: the latch's NAND inputs hung directly on the comparator outputs; only the input device
that is on (which depends on the state held) shows its channel capacitance, so one output was
slower whatever the input.
Fix: equal inverters on both comparator outputs, then a NOR latch. A NOR latch passes through
Y = YB = 0 when it flips, which also gives the A/B drivers break-before-make.
