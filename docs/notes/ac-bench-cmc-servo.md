# AC benches: the CMC bias servo, too fast in ota1_ac and too weak in int1_ac

Seen:
- ota1_ac fed CMC through 1 TOhm from VBCM + (output CM - target) at unity gain, stated as a
  0.6 Hz corner. With the CM gain from CMC to the outputs (a few thousand) inside the loop,
  that servo loop crossed near 1-2 kHz, not below 1 Hz.
- int1_ac with the lengthened sinks of OTA1 (docs/notes/ota1-flicker-noise.md): the CMC
  servo of gain 0.001 left the operating point's output CM at 1.11 V (hold) and 1.60 V
  (integrating) against the transient's 1.18 and 1.20 V; the bench's check zeroed both
  phases' margins (op_ok 0). A CM gain of 60-80 dB turns a fraction of a millivolt of CMC
  into hundreds of millivolts at the outputs, and 0.001 of loop gain cannot pull it back.
- ota1_ac with the bias block and the new OTA1: the operating point after the transient
  failed (gmin and source stepping) and ngspice's pseudo-transient fallback stopped with the
  outputs at 3.09 V (dc_gain_db 35.6).
Fix: CMC is fed at unity gain, cmc_tran + (output CM - vout_cm), through the DC-closed,
AC-open element at 1 uS (1 MOhm at DC, 4e15 H above): against the CMC node's ~0.3 pF the
servo loop falls as 1/f^2 and crosses near 0.2-0.5 Hz, under 1e-3 at 10 Hz (ota1_ac) and
1e-4 at 100 Hz (int1_ac, int2_ac; benches/loop_probe.inc). ota1_ac has a .nodeset on its
main nodes. int1_ac's hold-phase operating point at tt then still failed once OTA1 was
resized (gmin and source stepping failed, output CM 1.00 V against 1.19 V, op_ok 0): the
shared probe file sets the DC iteration limit itl1 = 500 (not a tolerance), with which it
converged directly. Runs (signoff sim ... --schematic, all four corners, 2026-12-24): op_ok 1
in both phases of int1_ac and int2_ac, the operating point's output CM within 1.5 mV of the
transient's; ota1_ac's cmc_op 3-5 mV below cmc_tran.
