"""Shares of OTA1's integrated input noise (10 Hz - 2 kHz) by device group, from the
ota1_noise bench's listing $SIGNOFF_DIR/ota1_noise_contrib.txt (ngspice `print all` of the
integrated-noise plot, written by the deck in the same run). The groups are found in the
run's own netlist of ota1 ($SIGNOFF_DIR/cells.spice) by what each device connects to, so
the same script serves the schematic and an extracted (fingered, renumbered) OTA1.

Prints share_sink_pct (the four NMOS sinks), share_pair_pct (input pair), share_src_pct
(folded PMOS sources), share_casc_pct (NMOS and PMOS cascodes), share_rest_pct (everything
else: OTA1's bias devices, the bias block, the bench's diode), and dev_noise_ok = 1 once
every device of the first four groups has made positive noise (meas.noise). Any failure
to read or measure exits non-zero.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from meas import MeasError, run_file  # noqa: E402
from meas.noise import noise_shares, ota_groups  # noqa: E402

ORDER = ("sink", "pair", "src", "casc")


def main():
    try:
        with open(run_file("cells.spice")) as f:
            groups = ota_groups(f.read(), inst="xota", subckt="ota1")
        with open(run_file("ota1_noise_contrib.txt")) as f:
            text = f.read()
        shares = noise_shares(text, groups)
    except (OSError, MeasError) as exc:
        print(f"ota1_noise_post: {exc}", file=sys.stderr)
        return 1
    for name in ORDER:
        print(f"share_{name}_pct = {shares[name]:.2f}")
    print(f"share_rest_pct = {max(0.0, 100.0 - sum(shares.values())):.2f}")
    print("dev_noise_ok = 1")
    return 0


if __name__ == "__main__":
    sys.exit(main())
