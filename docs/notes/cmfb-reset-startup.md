# startup: the integrators' common mode settled only open-loop while RSTI was high

Seen (benches/startup.sp, ss_hot, CI's whole run): t_ready_us = 60.9 against 50; both
integrators' output common mode came within 10 mV of its final value only 60.9 us after
AVDD reached 90%, while RDY and the bias were settled within 1 us.
Cause: the reset switch added to ip/cmfb.sp (CMC tied to VBCM while RST is high, to give the
CMC node a DC state) holds the CMFB open for as long as RSTI is high, and the start-up bench,
like the calibration logic at power-up, holds RSTI high: the output CM then rests on the
matching of the OTA's sink halves, not on the CMFB.
Fix (not made yet): tie CMC to VBCM only at power-up (while RDY is low, or for one cycle of
RSTI), so that the CMFB loop runs during the integrators' reset; then rerun startup.
