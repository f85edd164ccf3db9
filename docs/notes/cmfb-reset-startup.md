# startup: the integrators' common mode settled only open-loop while RSTI was high

Seen (benches/startup.sp, CI's whole runs of 2272c08 and 5e5f8f4): t_ready_us = 60.9-61.0
at every corner against 50: the end of the 70 us run less AVDD's 90% instant, so never
settled. The CMFB's tie of CMC to VBCM was driven by the integrators' reset RST; the start-up
bench, like the calibration logic at power-up, holds RSTI high, so the CM loops were open and
the outputs' common mode rested on the matching of OTA1's sink halves: 0.64-0.90 V within
each cycle at tt (0.72-1.17 V at ss_cold) against VCMO = 1.2 V. int1_step showed the same after
its reset: 1.116 V at the step at ss_cold (design review R8).

A second cause sat in the post script: it asked IB1 and the common modes to stay within their
band at every time point, while a switched-capacitor CMFB moves the common mode by tens of mV
within each cycle and the switching OTA kicks the IB1 line by about 8 mV peak to peak. With
the loops closed, IB1's band then never held either (t_bias 60.9 us at tt).

Fix:
- The tie is a power-up tie: port PU of int1 and int2 drives the CMFB's tie switch
  (`ip/cmfb.sp`, XS9), and the top makes PU = not RDYA with a minimum inverter
  (`ip/modulator.sp`). The CM loops run through every RSTI. Block benches drive PU from a
  source that falls 0.1 us after their supply ramp.
- `benches/startup_post.py` samples IB1 and both common modes once a cycle, 10 ns before
  CLK rises, and each figure must hold its band for 10 cycles before the run's end
  (`meas.sampled_settle`, with tests); the run is 40 us.

Runs (signoff sim, scratch folders, 2026-12-23): startup 7.30 / 7.08 / 7.10 / 7.49 us at
tt / ss_hot / ss_cold / ff_cold (int2's common mode the last, IB1 at 1.22 us, RDY before
AVDD's 90%); int1_step's outputs' common mode at the step 1.211 V at tt and 1.217 V at
ss_cold, its settling 173.6 and 221.6 ns; int2_coef's a2 0.200 and b2 0.0999 at tt; mod_dc at
tt 0.447 mV from +0.3 V.
