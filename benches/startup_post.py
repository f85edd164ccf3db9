"""Start-up figures from the startup bench's wrdata file.

Reads $SIGNOFF_DIR/startup.txt (wrdata startup.txt v(avdd) v(rdy) v(xdut.ib1) v(xdut.v1p)
v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(clk)) and prints, from the instant AVDD reaches 90% of
its final value: t_rdy_us (RDY's last rise through DVDD/2), t_bias_us (the IB1 pin within
5 mV of its final value for good), t_int1_us and t_int2_us (each integrator's output common
mode within 10 mV of its final value for good), t_ready_us (the latest of these).

The IB1 pin and the common modes are sampled once a cycle, 10 ns before each rise of CLK
(the end of P1): a switched-capacitor CMFB moves the outputs' common mode by tens of mV within
each cycle (refresh charge, switch injection), and the switching OTA kicks the IB1 gate line
by about 8 mV peak to peak (startup at tt), so a band on every time point would measure that
ripple, not the settling. The final values are the last such samples; the settling instant
is interpolated between the samples, and each must then hold for HOLD_CYCLES samples before
the run's end, or the script fails (a run too short to show settling is not a figure); so
does a waveform that ends before the deck's stop time T_STOP.
CM_SAMPLE_LEAD is that 10 ns.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from meas import (run_env, run_file, MeasError, read_wrdata, edge_times, sample_at,  # noqa: E402
                  sampled_settle, check_end)

CM_SAMPLE_LEAD = 10e-9
HOLD_CYCLES = 6
T_STOP = 24e-6      # the deck's .tran stop time (tests/test_netlists.py holds the two equal)


def main():
    try:
        vdd, dvdd = run_env("vdd", "dvdd")
        w = read_wrdata(run_file("startup.txt"),
                        ["avdd", "rdy", "ib1", "v1p", "v1n", "v2p", "v2n", "clk"])
        t = w["t"]
        check_end(t, T_STOP, "startup.txt")
        up = edge_times(t, w["avdd"], 0.9 * vdd, rising=True)
        if up.size == 0:
            raise MeasError("AVDD never reaches 90%")
        t90 = up[0]
        rdy_up = edge_times(t, w["rdy"], dvdd / 2, rising=True)
        rdy_dn = edge_times(t, w["rdy"], dvdd / 2, rising=False)
        if rdy_up.size == 0 or (rdy_dn.size and rdy_dn[-1] > rdy_up[-1]):
            raise MeasError("RDY is not high at the end")
        t_rdy = max(rdy_up[-1] - t90, 0.0)
        ts = edge_times(t, w["clk"], dvdd / 2, rising=True) - CM_SAMPLE_LEAD
        ts = ts[ts > t90]
        ib1 = sample_at(t, w["ib1"], ts)
        cm1 = sample_at(t, (w["v1p"] + w["v1n"]) / 2, ts)
        cm2 = sample_at(t, (w["v2p"] + w["v2n"]) / 2, ts)
        t_bias = sampled_settle(ts, ib1, t90, 5e-3, HOLD_CYCLES)
        t_i1 = sampled_settle(ts, cm1, t90, 10e-3, HOLD_CYCLES)
        t_i2 = sampled_settle(ts, cm2, t90, 10e-3, HOLD_CYCLES)
    except MeasError as exc:
        print(f"startup_post: {exc}", file=sys.stderr)
        return 1
    print(f"t_rdy_us = {t_rdy * 1e6:.3f}")
    print(f"t_bias_us = {t_bias * 1e6:.3f}")
    print(f"t_int1_us = {t_i1 * 1e6:.3f}")
    print(f"t_int2_us = {t_i2 * 1e6:.3f}")
    print(f"t_ready_us = {max(t_rdy, t_bias, t_i1, t_i2) * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
