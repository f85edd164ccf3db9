# int1 layout: a bench ran on a stale ota1 layout after a resize

Seen: int1_step at ss_cold on the drawn cells gave settle_ns = 458 (row: at most 400) with the
outputs' common mode at 2.16 V when the step came (cm_step_v), against 247 ns and 1.30 V on the
schematic (`signoff sim signoff/anchorzero.toml int1_step --corner ss_cold -j 1`, with and
without `--schematic`). Swapping cells showed it: the extracted ota1 with the schematic cmfb
gave 468 ns, the schematic ota1 with the extracted cmfb 257 ns.
Cause: ip/ota1.sp had just split the sinks into a 70u/6u half on VBCM and a 5.4u/4u half on
CMC, while layout/int1.py still drew 40u/6u for both; `signoff sim` extracts and simulates the
GDS as it is and compares it with nothing, so the run used the old, CMC-heavy sinks.
Fix: the sink constants follow ip/ota1.sp (MNA 70u/6u, MNB 5.4u/4u); LVS matches again, and the
same command gave 274 ns (cm_step_v 1.27 V) on the extracted cells and 247 ns on the schematic.
After any resize in ip/ota1.sp, cmfb.sp, int1.sp or trimdac.sp: update the constants at the
top of layout/int1.py, `make layout`, and `signoff extract signoff/int1.toml CELL` (it refuses
a mismatch) before simulating the drawn cells.
