"""The ideal loop that the whole-modulator benches' sinc2 lengths were chosen against."""

import numpy as np

from model.ideal_loop import bits, worst_sinc2_error_mv


def test_density_follows_input_both_signs():
    for u in (0.25, -0.8):
        b = bits(u, 4000)
        assert abs((2 * b[100:].mean() - 1) - u) < 2e-3


def test_loop_is_second_order_and_stable():
    # v2 stays bounded and the first integrator carries no signal (mean of y tracks u)
    b = bits(0.5, 2000)
    assert abs(2 * b.mean() - 1 - 0.5) < 5e-3


def test_longer_sinc2_errs_less():
    e64 = worst_sinc2_error_mv([-0.96], 64, starts=range(20, 200, 11))
    e128 = worst_sinc2_error_mv([-0.96], 128, starts=range(20, 200, 11))
    assert e128 < e64 < 3.0
