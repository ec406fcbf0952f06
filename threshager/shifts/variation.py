"""Process variation and the corner shift of each transistor."""

from __future__ import annotations

import math

import numpy as np

from . import bti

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


# exact tail of the BTI shift plus the process shift

_PANEL_SHARE_OF_SIGMA = 0.25
_MOST_PANELS = 20_000


def _summed_cdf(width_nm: float, length_nm: float, duty: float, t_s: float, params=None,
                mean_pv: float = MEAN_PV_MV, sigma_pv: float = SIGMA_PV_MV):
    """P(BTI shift + process shift <= z) as a function of z in mV, by numerical convolution, and the
    BTI shift in mV beyond which its CDF counts as 1.

    The exact CDF of the compound BTI shift is integrated against the process density,
    P(Z <= z) = integral of F_BTI(x) * phi((z - mean_pv - x) / sigma_pv) / sigma_pv over x >= 0,
    on Gauss-Legendre panels of a quarter process sigma up to where F_BTI reaches 1 - 1e-12.
    """
    params = bti.DEFAULT_PARAMS if params is None else params
    sigma_pv = _check_sigma("process sigma", sigma_pv)
    if sigma_pv == 0:
        raise ValueError("process sigma 0 mV leaves nothing to convolve; use the exact BTI quantile")
    mean_pv = float(mean_pv)
    top = bti.exact_quantile(1.0 - 1e-12, width_nm, length_nm, duty, t_s, params)
    top = max(top, bti.step_mean_mv(width_nm, length_nm, params))
    panels = math.ceil(top / (_PANEL_SHARE_OF_SIGMA * sigma_pv))
    if panels > _MOST_PANELS:
        raise ValueError(f"process sigma {sigma_pv} mV is too narrow for a {top:.3g} mV BTI tail "
                         f"({panels} panels, at most {_MOST_PANELS})")
    x, weight = bti.panel_nodes(0.0, top, panels)
    weighted_cdf = weight * bti.exact_cdf(x, width_nm, length_nm, duty, t_s, params)

    def cdf(z_mv: float) -> float:
        offset = (float(z_mv) - mean_pv - x) / sigma_pv
        inside = float(np.sum(weighted_cdf * np.exp(-0.5 * offset * offset))) / (sigma_pv * math.sqrt(2.0 * math.pi))
        return inside + bti.normal_cdf((float(z_mv) - mean_pv - top) / sigma_pv)

    return cdf, top


def summed_quantile(probability: float, width_nm: float, length_nm: float, duty: float, t_s: float, params=None,
                    mean_pv: float = MEAN_PV_MV, sigma_pv: float = SIGMA_PV_MV) -> float:
    """Shift in mV below which the BTI shift plus the process shift lies with the given probability."""
    if not 0.0 < probability < 1.0:
        raise ValueError(f"probability {probability} must lie strictly between 0 and 1")
    cdf, top = _summed_cdf(width_nm, length_nm, duty, t_s, params, mean_pv, sigma_pv)

    # bracket, then bisect
    low = float(mean_pv) - 10.0 * sigma_pv
    high = top + float(mean_pv) + 10.0 * sigma_pv
    if not cdf(low) < probability <= cdf(high):
        raise ValueError(f"probability {probability} lies outside the convolved CDF's range "
                         f"[{cdf(low):.3g}, {cdf(high):.3g}]")
    return bti.bisect(cdf, probability, low, high, 1e-6)
