"""Measurement code of anchorzero-modulator: waveform reading, bitstream and trim figures.

Every function raises MeasError on an input that it cannot measure (missing, empty,
garbled or out of range); a figure is never made up from a bad input.
"""

from .errors import MeasError
from .wave import read_wrdata, sample_at, edge_times, check_end
from .bitstream import bits_from_levels, bit_density, sinc2_estimate, sinc2_weights
from .spectrum import sndr_db
from .offset import (offset_from_bits, trim_steps, slope_per_cycle, pair_gain,
                     trim_from_pairs, trim_offsets_from_ac)
from .settle import settle_time, sampled_settle
from .run import run_env, run_file
from .incremental import incremental_estimate, record_end
from .replay import cycle_record, replay_error

__all__ = [
    "MeasError", "read_wrdata", "sample_at", "edge_times", "check_end", "bits_from_levels",
    "bit_density", "sinc2_estimate", "sinc2_weights", "sndr_db", "offset_from_bits",
    "trim_steps", "slope_per_cycle", "pair_gain", "trim_from_pairs", "trim_offsets_from_ac",
    "settle_time",
    "sampled_settle",
    "run_env", "run_file",
    "incremental_estimate", "record_end",
    "cycle_record", "replay_error",
]
