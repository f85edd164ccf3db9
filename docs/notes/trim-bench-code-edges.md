# trim bench: steps read in the cycle that changed the code carried the code lines' edges

Seen (benches/trim.sp reworked to one code a cycle, 83 cycles, tt, extracted int1_sc of
23:35 and 23:47): the slot of code 32 at the end of the record read 10 mV of v1 off (step
31 -> 32 at -19.3 mV); with v1 read around the code change, the steps still moved by
+-0.012 mV with every edge of bit 0 and 31 -> 32 by -0.028 mV against the capacitances that
benches/trim_weights.sp measures (same layout, same corner); and the first steps of each
run read up to 0.08 mV high.
Cause: (1) the layout's code wires couple into the integrator and the taps (T5B to SUMP 6.7 fF
in the first extraction, T0 to TH 7.7 fF and T5B to TL 6.9 fF in the second): every code edge
moves v1 or a tap, and a step read across it carries that move. In the modulator a code
changes once in 4098 cycles: a 10 mV move of v1 then enters the search's count as v1's
change over a1 N, under 5 uV. (2) After the reset
the CMFB takes some 20 cycles to bring the output common mode to its level, and the DAC's
step and int1's offset move with it; reads two cycles apart see that drift. A supply ramp
under bench phase sources made it worse (the common mode rose to 3.3 V).
Fix: each code holds for two cycles (Y = 1, then Y = 0) and is read in the second only, the
codes against one another through cycles of one DAC sign; 20 settling cycles after the reset;
AVDD and VREF at their levels from the start (150 cycles in all). At tt the 63 steps then
matched trim_weights' within 0.006 mV, the first ones within 0.003 mV (extracted int1_sc of
23:47 in both; `signoff sim signoff/anchorzero.toml trim --corner tt -j 1` and the same with
`trim_weights --samples 0`).
