"""Process variation and the corner shift of each transistor."""

from __future__ import annotations

import math

import numpy as np

MEAN_PV_MV = 0.0
SIGMA_PV_MV = 10.0

STATISTICS = ("summed", "stacked", "process", "mean", "fresh")


def _check_sigma(name: str, value: float) -> float:
    value = float(value)
    if not (math.isfinite(value) and value >= 0):
        raise ValueError(f"{name} {value} mV must be finite and not negative")
    return value


def corner_shift(mean_bti_mv: float, sigma_bti_mv: float, statistic: str,
                 mean_pv: float = MEAN_PV_MV, sigma_pv: float = SIGMA_PV_MV) -> float:
    """Threshold shift in mV of one transistor at a corner."""
    if statistic not in STATISTICS:
        raise ValueError(f"unknown statistic {statistic!r} (known: {', '.join(STATISTICS)})")
    sigma_bti_mv = _check_sigma("BTI sigma", sigma_bti_mv)
    sigma_pv = _check_sigma("process sigma", sigma_pv)
    mean_bti_mv = float(mean_bti_mv)
    mean_pv = float(mean_pv)
    mean = mean_bti_mv + mean_pv

    if statistic == "summed":
        return mean + 3.0 * math.hypot(sigma_bti_mv, sigma_pv)
    if statistic == "stacked":
        return (mean_bti_mv + 3.0 * sigma_bti_mv) + (mean_pv + 3.0 * sigma_pv)
    if statistic == "process":
        return mean + 3.0 * sigma_pv
    if statistic == "mean":
        return mean_bti_mv
    return 0.0


def sample_process(count: int, rng: np.random.Generator,
                   mean_pv: float = MEAN_PV_MV, sigma_pv: float = SIGMA_PV_MV) -> np.ndarray:
    """Process shifts in mV of count transistors."""
    sigma_pv = _check_sigma("process sigma", sigma_pv)
    if int(count) != count or count < 0:
        raise ValueError(f"sample count {count} must be a whole number of at least 0")
    return rng.normal(float(mean_pv), sigma_pv, int(count))
