"""Hand arithmetic of the BTI model for the tests, worked without threshager.bti."""

import numpy as np


def mean_occupancy(duty: float, time_s: float) -> float:
    # midpoint sum over log10(tau_el) in steps of 1e-4 decade on [-9, 9]
    x = -9.0 + 1e-4 * (np.arange(180_000) + 0.5)
    weight = np.exp(-0.5 * (x / 3.0) ** 2)
    weight /= weight.sum()
    capture = duty / 0.01 + (1.0 - duty) / 100.0
    emission = duty / 100.0 + (1.0 - duty)
    occupied = capture / (capture + emission) * -np.expm1(-time_s * (capture + emission) / 10.0**x)
    return float(np.sum(weight * occupied))
