# clkgen bench: the operating point failed

Seen (benches/clkgen.sp, tt): gmin and source stepping both failed, then the transient's
operating point went to NaN; clkgen alone showed gmin-stepping failures too.
Cause: not proven; the nodes inside the NOR stacks float when their series devices are off.
Fix: `.options rshunt=1e12` in the bench (1 TOhm from every node to ground, far above any
impedance in the block): the operating point then converges directly.
