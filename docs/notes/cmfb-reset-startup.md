# startup: the integrators' common mode settled only open-loop while RSTI was high

Seen (benches/startup.sp, ss_hot, CI's whole run): t_ready_us = 60.9 against 50; both
integrators' output common mode came within 10 mV of its final value only 60.9 us after
AVDD reached 90%, while RDY and the bias were settled within 1 us.
Cause: the reset switch added to ip/cmfb.sp (CMC tied to VBCM while RST is high, to give the
CMC node a DC state) holds the CMFB open for as long as RSTI is high, and the start-up bench,
like the calibration logic at power-up, holds RSTI high: the output CM then rests on the
matching of the OTA's sink halves, not on the CMFB.
Fix (written once on a side branch that is not in this repository, and not in the product): tie CMC to VBCM only at power-up, so that the CMFB
loop runs during the integrators' reset: a port PU on int1 and int2 drives the CMFB's RST,
and the top makes PU = not RDYA with a minimum inverter. Run once
(scratch, tt): int2_coef met its rows (a2 0.200, b2 0.0999); the startup deck stopped with
'timestep too small' at 48.4 us of 70 (sim-speed.md, 8), so t_ready is not measured; mod_dc
at ss_cold ran (0.59 mV). It waits for a run of every whole-modulator bench at every corner.
Since then (breakpoint hints and KLU, sim-speed.md item 9) the startup deck runs through at
every corner with the product's reset tie; its figure is the miss above, and the fix stays open
in signoff/pending.
