# int1 layout: a grown channel shorted UN to T4B

Seen: after two shield tracks were added to the PMOS switch channel of int1_sc, LVS reported
"the ports UN and T4B are shorted".
Cause: the trim switch rows sat at fixed heights; the grown channel's top track (UN) landed
on the trim N row's gate track T4B (both Metal3 at y = 33.3 um).
Fix: each row's height is computed from the top of the channel below it (and the capacitor
array's from the last channel), so a channel that grows moves the rows above it.
