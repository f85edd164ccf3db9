"""benches/coef_post.py's model figure: the loop with int2's measured coefficients."""

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "benches"))

from coef_post import loop_dc_error  # noqa: E402
from model.modulator import ModelError  # noqa: E402


def test_right_coefficients_convert_within_microvolts():
    assert loop_dc_error(0.2, 0.1, 0.1) < 1e-6
    assert loop_dc_error(0.1999, 0.0999, 0.0999) < 1e-6


def test_a_wrong_dac_sign_is_far_off():
    # c2 < 0 (Cff's DAC connection uncrossed): int2 feeds y back with the wrong sign
    assert loop_dc_error(0.2, 0.1, -0.1) > 0.1
    assert loop_dc_error(-0.2, 0.1, 0.1) > 0.1


def test_the_figure_grows_with_the_coefficient_error_in_both_directions():
    assert loop_dc_error(0.4, 0.1, 0.1) > 10 * loop_dc_error(0.2, 0.1, 0.1)
    assert loop_dc_error(0.2, 0.1, 0.1) < loop_dc_error(0.2, 0.1, 0.2)


@pytest.mark.parametrize("bad", [(math.nan, 0.1, 0.1), (0.2, math.inf, 0.1)])
def test_garbled_coefficients_raise(bad):
    with pytest.raises((ModelError, ValueError)):
        loop_dc_error(*bad)
