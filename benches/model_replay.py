"""model_replay: the model replaying a transistor run's bitstream, against the first
integrator's output (a command bench; signoff runs it once a corner).

1. Block runs at this corner (benches/blockruns.py): int1_coef (a1 with its sign, on the
   extracted int1), ota1_offset (OTA1's offset, (Cs1 + Ctrim)/Cs1), trim_weights (the trim
   array at code 32) and ota1_swing (OTA1's gain against its output); parameters by
   benches/model_params.py (int1's settling keeps the model's estimate: at +0.3 V the steps
   of v1 settle far inside a cycle).
2. The whole modulator on transistors, int1's drawn leaves extracted (benches/model_replay.sp:
   +0.3 V DC, 14 cycles, RSTI released at 4.25 cycles), read cycle by cycle
   (meas.cycle_record: the bit at each CLK fall, v1 mid-P1 after it).
3. The model (model/modulator.py, run with y given, noise off: the circuit's transient has no
   noise) from v1 at the end of cycle 3 (int1 reset), driven by the input, trim code 32 and the
   circuit's bits of cycles 4 to the end; its v1 against the circuit's, cycle by cycle.
Prints v1_err_pct (the worst |v1_model - v1_circuit| in % of 1.2 V, the row's figure),
v1_err_mv, err_cycle (where), cycles (compared), v1_peak_mv (the circuit's largest |v1| over
them), v1_err_ideal_pct (the same replay with the plan's a1 = 1/2 and no offsets, for
comparison), and the parameters taken from the block runs. Writes replay.txt (cycle, bit,
v1 circuit, v1 model, V) into $SIGNOFF_DIR. Exits non-zero when a run or the model fails.
"""

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(HERE))
sys.path.insert(0, HERE)

import numpy as np  # noqa: E402

import blockruns as br  # noqa: E402
from model_params import block_params, ParamError  # noqa: E402
from meas import (MeasError, run_env, run_file, read_wrdata, cycle_record,  # noqa: E402
                  replay_error, check_end)
from model.modulator import ModelError, run, ideal_params  # noqa: E402

VIN = 0.3          # the deck's differential input, V
CODE = 32          # the deck's trim code (TRIM5 = 1)
K0 = 3             # the last cycle with int1 reset (RSTI released at 4.25 cycles)
NCYC = 14          # the deck's .param ncyc (tests/test_netlists.py holds the two equal)
TCK = 976.5625e-9  # s
FULL_SCALE = 1.2   # V
BLOCKS = ("int1_coef", "ota1_offset", "trim_weights", "ota1_swing")


def main():
    try:
        dvdd = run_env("dvdd")
        p, _ = block_params(BLOCKS)
        br.run_deck("benches/model_replay.sp", "modulator")
        w = read_wrdata(os.path.join(run_file("blocks"), "modulator", "mod.txt"),
                        ["clk", "bs", "v1p", "v1n"])
        check_end(w["t"], NCYC * TCK, "the modulator's mod.txt")
        bits, v1 = cycle_record(w["t"], w["clk"], w["bs"], w["v1p"], w["v1n"], dvdd)
        if bits.size < K0 + 9:
            raise MeasError(f"{bits.size} cycles read, the replay needs {K0 + 9}")
        y = bits[K0 + 1:]
        u = np.full(y.size, VIN)
        v1m = run(p, u, CODE, 1, y=y, v1_0=float(v1[K0]), noise=False)[1]
        pct, k = replay_error(v1m, v1[K0 + 1:], FULL_SCALE)
        v1i = run(ideal_params(), u, CODE, 1, y=y, v1_0=float(v1[K0]), noise=False)[1]
        pct_i, _ = replay_error(v1i, v1[K0 + 1:], FULL_SCALE)
        with open(run_file("replay.txt"), "w") as fh:
            for j in range(y.size):
                fh.write(f"{K0 + 1 + j} {y[j]} {v1[K0 + 1 + j]:.6f} {v1m[j]:.6f}\n")
    except (br.BlockRunError, ParamError, ModelError, MeasError, OSError) as exc:
        print(f"model_replay: {exc}", file=sys.stderr)
        return 1
    print(f"v1_err_pct = {pct:.4f}")
    print(f"v1_err_mv = {pct / 100 * FULL_SCALE * 1e3:.3f}")
    print(f"err_cycle = {K0 + 1 + k}")
    print(f"cycles = {y.size}")
    print(f"v1_peak_mv = {np.max(np.abs(v1[K0 + 1:])) * 1e3:.1f}")
    print(f"v1_err_ideal_pct = {pct_i:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
