"""The stable input range for the datasheet (design review R16, R19), outside CI: the whole
modulator on transistors at a few DC inputs near and beyond full scale, at one corner.

Writes a configuration that includes signoff/anchorzero.toml and adds the bench stable_range
(benches/stable_range.sp, read by benches/range_post.py), runs it once per input with
`signoff sim ... --at vin=...`, and prints a table of each run's figures from its post.log.
A run whose post script printed no figures is listed as failed, never left out.

    python3 benches/stable_range.py [--corner tt] [--vin 1.1,-1.1,...] [--ncyc 90] [-j 2]
                                    [--out DIR]

--v1lim and --v2lim (V) are the levels where the clamps hold an overdriven OTA1 and OTA2 at
the corner (clamp_load's vclamp1 and vclamp2; 1.566 and 1.488 V at tt): a held peak at or
above them counts as pinned to the clamp.
"""

import argparse
import glob
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIGS = ["est_mv", "err_mv", "density", "density_expected", "v1_peak_held_mv",
        "v2_peak_held_mv", "longest_run", "junction_fwd_mv", "converts", "inside",
        "overload_reset"]


def config(v1lim, v2lim):
    return f'''# written by benches/stable_range.py: the stable-range runs, outside CI
include = "signoff/anchorzero.toml"

[[bench]]
name = "stable_range"
deck = "benches/stable_range.sp"
post = "python3 benches/range_post.py --first 4 --start 8 --span 6 --n-ovl 64 --v1lim {v1lim} --v2lim {v2lim}"
as_printed = ["junction_fwd_mv"]
minutes = 60
'''


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--vin", default="1.1,-1.1,1.15,-1.15,1.2,-1.2")
    ap.add_argument("--ncyc", type=int, default=90)
    ap.add_argument("--v1lim", type=float, default=1.566)
    ap.add_argument("--v2lim", type=float, default=1.488)
    ap.add_argument("-j", type=int, default=2)
    ap.add_argument("--out", default=os.path.join("build", "stable_range"))
    args = ap.parse_args()
    os.chdir(ROOT)
    os.makedirs(args.out, exist_ok=True)
    cfg = os.path.join(args.out, "stable_range.toml")
    with open(cfg, "w") as fh:
        fh.write(config(args.v1lim, args.v2lim))
    runs = os.path.join(args.out, "runs")
    cmd = ["signoff", "sim", cfg, "stable_range", "--corner", args.corner, "--at",
           f"vin={args.vin}", "--at", f"ncyc={args.ncyc}", "-j", str(args.j), "--out", runs]
    print(" ".join(cmd), flush=True)
    done = subprocess.run(cmd)
    print(f"| vin (V) | {' | '.join(FIGS)} |")
    print("|---" * (len(FIGS) + 1) + "|")
    failed = 0
    for vin in args.vin.split(","):
        found = glob.glob(os.path.join(runs, "spec", "stable_range",
                                       f"{args.corner}_*vin_{vin}", "post.log"))
        log = found[0] if len(found) == 1 else os.path.join(runs, f"(no single run of {vin})")
        vals = {}
        try:
            with open(log) as fh:
                for line in fh:
                    m = re.match(r"\s*(\w+) = (\S+)\s*$", line)
                    if m:
                        vals[m.group(1)] = m.group(2)
        except OSError:
            pass
        if not all(f in vals for f in FIGS):
            failed += 1
            print(f"| {vin} | failed: no figures in {log} |")
            continue
        print(f"| {vin} | {' | '.join(vals[f] for f in FIGS)} |")
    return 1 if (failed or done.returncode not in (0,)) else 0


if __name__ == "__main__":
    sys.exit(main())
