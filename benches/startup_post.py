"""Start-up figures from the startup bench's wrdata file.

Reads $SIGNOFF_DIR/startup.txt (wrdata startup.txt v(avdd) v(rdy) v(xdut.ib1) v(xdut.v1p)
v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)) and prints, from the instant AVDD reaches 90% of its
final value: t_rdy_us (RDY's last rise through DVDD/2), t_bias_us (the IB1 pin within 5 mV
of its final value for good), t_int1_us and t_int2_us (each integrator's output common mode
within 10 mV of its final value for good), t_ready_us (the latest of these).
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from meas import (run_env, run_file, MeasError, read_wrdata, edge_times, settle_time)  # noqa: E402


def main():
    try:
        vdd, dvdd = run_env("vdd", "dvdd")
        w = read_wrdata(run_file("startup.txt"),
                        ["avdd", "rdy", "ib1", "v1p", "v1n", "v2p", "v2n"])
        t = w["t"]
        up = edge_times(t, w["avdd"], 0.9 * vdd, rising=True)
        if up.size == 0:
            raise MeasError("AVDD never reaches 90%")
        t90 = up[0]
        rdy_up = edge_times(t, w["rdy"], dvdd / 2, rising=True)
        rdy_dn = edge_times(t, w["rdy"], dvdd / 2, rising=False)
        if rdy_up.size == 0 or (rdy_dn.size and rdy_dn[-1] > rdy_up[-1]):
            raise MeasError("RDY is not high at the end")
        t_rdy = max(rdy_up[-1] - t90, 0.0)
        tend = t[-1]
        t_bias = settle_time(t, w["ib1"], t90, tend, 5e-3)
        t_i1 = settle_time(t, (w["v1p"] + w["v1n"]) / 2, t90, tend, 10e-3)
        t_i2 = settle_time(t, (w["v2p"] + w["v2n"]) / 2, t90, tend, 10e-3)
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
