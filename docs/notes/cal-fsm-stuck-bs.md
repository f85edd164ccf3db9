# Calibration FSM: BS stuck after start passed the 256 guard

Seen: fsm_bench's case of BS held at 0 (or 1) for 150 us after START with RDY high (design
review R5). The FSM of architecture section 6 waits 64 cycles, then counts. 154 stuck
cycles put 88 stuck samples into the first window: they moved its count by 88 but never past
the guard of |ones - zeros| > 256, so the search went on with a wrong first decision. On the
ideal loop a +12.3 mV offset ended at code 32, 12.7 mV off; +-0.37 mV and -12.3 mV ended off
too (scratch runs of the cocotb bench).

Cause: the guard sees only a whole window's count; a modulator that is dead for part of a
window shifts the count without reaching it.

Fix (rtl/cal_fsm.sv): 16 equal BS samples in a row restart the search (in the 64-cycle
settle they restart the settle), so the wait counts only while BS toggles, as a working
modulator's does. Under CAL the inputs are shorted and |offset + trim| stays under about
25 mV (0.02 VREF): a scratch sweep of the ideal loop over |u| <= 0.08 VREF never held BS for
more than 3 samples. fsm_bench: the stuck cases and the offset sweeps pass with it
(failures = 0 over 2,449 cases, its run of 2026-12-24).
