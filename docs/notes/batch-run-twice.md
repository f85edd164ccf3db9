# Benches: the transient ran twice under ngspice -b

Seen (first bench decks): the run log held two transients; on the second, the .meas param
lines failed and every figure read 'failed'.
Cause: in batch mode ngspice runs the netlist's analysis after the .control block, which had
run it already.
Fix: decks either keep no `run` in .control, or end the .control block with `quit` after
`run` and `wrdata` (the whole-modulator and block transients that write a file for a post
script do the latter).
