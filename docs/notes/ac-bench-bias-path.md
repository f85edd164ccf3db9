# int1_ac / int2_ac: biasing the summing nodes and CMC for the AC analysis

Seen (stability decks, tt):
- Through 1 TOhm from the transient's levels, the DC solution of the summing nodes did not
  converge; ngspice's pseudo-transient fallback gave a wrong point (phases at 0 V, outputs at
  1.98 V) that still printed plausible margins.
- 1e12 H inductors as DC-closed, AC-open elements failed the first time step at random, and
  1e15 H every time.
- A unity-gain CMC bias through 1 TOhm crossed at 1-2 kHz, not below 1 Hz: the CM loop gain
  rose 20 dB/decade up to about 10 kHz.
- One tt run gave pm_p2 82.1 instead of 88.6 degrees from an operating point with the output
  CM at 1.50 V instead of 1.23 V.
Fix: a bench element that is 1 kohm at DC and behaves as a 4e12 H inductor above it, fed from
the transient's levels with bias-loop gains of 0.002 (differential) and 0.001 (CMC), so the
bias loops cross below 1 Hz; .nodeset on the main nodes; and a check that zeroes a phase's
margins (op_ok_* = 0) if its operating point leaves the transient's levels by more than
20 mV of output CM, 50 mV of output difference or 10 mV of CMC.
Later: ota1_ac's 1 TOhm unity-gain CMC bias and the 0.001 CMC servo of these decks were both
replaced (docs/notes/ac-bench-cmc-servo.md).
