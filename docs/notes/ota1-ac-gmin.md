# ota1_ac: the 1 TOhm bias path was loaded by gmin

Seen: the first AC operating point of ota1_ac put the outputs at 3.2 V and CMC at 0.46 V.
Cause: ngspice's default gmin (1e-12 S) across the CMFB switch junctions on CMC is as large
as the 1 TOhm path that biases CMC for the AC analysis, so it halved the bias.
Fix: `.options gmin=1e-16` in the AC decks that bias a node through 1 TOhm.
