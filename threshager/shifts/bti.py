"""Statistical BTI defect model: threshold shift of one transistor against stress time."""

from __future__ import annotations

import math
import re
from dataclasses import dataclass

import numpy as np

# the model's refusal of sizes below 100 nm lives with the netlist reader, where sizes are read
from ..kit.netlist import MIN_SIZE_NM, check_size  # noqa: F401

YEAR_S = 3.156e7


@dataclass(frozen=True)
class BtiParams:
    density_per_nm2: float = 4e-3
    step_mv_nm2: float = 9e3
    log10_tau_mean: float = 0.0
    log10_tau_sd: float = 3.0
    log10_tau_min: float = -9.0
    log10_tau_max: float = 9.0
    capture_stressed_ratio: float = 0.01
    emission_stressed_ratio: float = 100.0
    capture_relaxed_ratio: float = 100.0

    def __post_init__(self) -> None:
        for name in ("density_per_nm2", "step_mv_nm2", "log10_tau_sd", "capture_stressed_ratio",
                     "emission_stressed_ratio", "capture_relaxed_ratio"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value > 0):
                raise ValueError(f"BTI parameter {name} = {value} must be finite and positive")
        if not self.log10_tau_min < self.log10_tau_max:
            raise ValueError(f"BTI tau range [{self.log10_tau_min}, {self.log10_tau_max}] is empty")


DEFAULT_PARAMS = BtiParams()

_STRESS_TIME = re.compile(r"((?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([sy])", re.ASCII)


def parse_stress_time(text: str) -> float:
    """Stress time in seconds from text such as "1e5s" or "10y"."""
    match = _STRESS_TIME.fullmatch(text.strip()) if isinstance(text, str) else None
    if match is None:
        raise ValueError(f"stress time {text!r} is not a number followed by s or y (as in 1e5s or 10y)")
    seconds = float(match.group(1)) * (YEAR_S if match.group(2) == "y" else 1.0)
    if not (math.isfinite(seconds) and seconds > 0):
        raise ValueError(f"stress time {text!r} must be finite and above zero")
    return seconds


# input checks

def check_duty(duty: float) -> float:
    duty = float(duty)
    if not 0.0 <= duty <= 1.0:
        raise ValueError(f"device stress duty {duty} must lie in [0, 1]")
    return duty


def check_time(t_s: float) -> float:
    t_s = float(t_s)
    if not (math.isfinite(t_s) and t_s > 0):
        raise ValueError(f"stress time {t_s} s must be finite and above zero")
    return t_s


# occupancy of one defect

def _occupancy(t_s: float, duty: float, tau_el_s, params: BtiParams) -> np.ndarray:
    # every rate scales as 1/tau_el, so the saturation level and the rate factor are shared by all defects
    capture = duty / params.capture_stressed_ratio + (1.0 - duty) / params.capture_relaxed_ratio
    emission = duty / params.emission_stressed_ratio + (1.0 - duty)
    saturation = capture / (capture + emission)
    return saturation * -np.expm1(-(t_s * (capture + emission)) / np.asarray(tau_el_s, dtype=float))


def occupancy(t_s: float, duty: float, tau_el_s, params: BtiParams = DEFAULT_PARAMS) -> np.ndarray:
    t_s = check_time(t_s)
    duty = check_duty(duty)
    tau_el_s = np.asarray(tau_el_s, dtype=float)
    if not np.all(np.isfinite(tau_el_s) & (tau_el_s > 0)):
        raise ValueError("emission times must be finite and positive")
    return _occupancy(t_s, duty, tau_el_s, params)


# mean over the tau distribution

_PANELS_PER_DECADE = 10
_NODES, _WEIGHTS = np.polynomial.legendre.leggauss(8)


def normal_cdf(z: float) -> float:
    return 0.5 * (1.0 + math.erf(z / math.sqrt(2.0)))


def panel_nodes(low: float, high: float, panels: int) -> tuple[np.ndarray, np.ndarray]:
    """Nodes and weights of composite Gauss-Legendre quadrature on equal panels of [low, high]."""
    edges = np.linspace(low, high, panels + 1)
    half = 0.5 * (edges[1:] - edges[:-1])
    centre = 0.5 * (edges[1:] + edges[:-1])
    return (centre[:, None] + half[:, None] * _NODES[None, :]).ravel(), (half[:, None] * _WEIGHTS[None, :]).ravel()


def mean_occupancy(t_s: float, duty: float, params: BtiParams = DEFAULT_PARAMS) -> float:
    t_s = check_time(t_s)
    duty = check_duty(duty)
    low, high = params.log10_tau_min, params.log10_tau_max
    mean, sd = params.log10_tau_mean, params.log10_tau_sd

    x, weight = panel_nodes(low, high, max(1, math.ceil((high - low) * _PANELS_PER_DECADE)))

    # truncated normal density, renormalised
    mass = normal_cdf((high - mean) / sd) - normal_cdf((low - mean) / sd)
    density = np.exp(-0.5 * ((x - mean) / sd) ** 2) / (sd * math.sqrt(2.0 * math.pi) * mass)

    return float(np.sum(weight * density * _occupancy(t_s, duty, 10.0 ** x, params)))


# exact moments

def step_mean_mv(width_nm: float, length_nm: float, params: BtiParams = DEFAULT_PARAMS) -> float:
    check_size(width_nm, length_nm)
    return params.step_mv_nm2 / (float(width_nm) * float(length_nm))


def moments(width_nm: float, length_nm: float, duty: float, t_s: float,
            params: BtiParams = DEFAULT_PARAMS) -> tuple[float, float]:
    """Mean and standard deviation of the shift in mV."""
    eta = step_mean_mv(width_nm, length_nm, params)
    mean = params.step_mv_nm2 * params.density_per_nm2 * mean_occupancy(t_s, duty, params)
    return mean, math.sqrt(2.0 * eta * mean)


# defect-level sampling

_DEFECTS_PER_CHUNK = 1_000_000


def _log10_tau(count: int, rng: np.random.Generator, params: BtiParams) -> np.ndarray:
    # Rejection from the untruncated normal. At the default +-3 sd cut only 0.27% of draws are redrawn.
    values = rng.normal(params.log10_tau_mean, params.log10_tau_sd, count)
    outside = np.flatnonzero((values < params.log10_tau_min) | (values > params.log10_tau_max))
    while outside.size:
        values[outside] = rng.normal(params.log10_tau_mean, params.log10_tau_sd, outside.size)
        keep = (values[outside] < params.log10_tau_min) | (values[outside] > params.log10_tau_max)
        outside = outside[keep]
    return values


def sample(width_nm: float, length_nm: float, duty: float, t_s: float, count: int,
           rng: np.random.Generator, params: BtiParams = DEFAULT_PARAMS) -> np.ndarray:
    """Threshold shifts in mV of count independent devices."""
    eta = step_mean_mv(width_nm, length_nm, params)
    duty = check_duty(duty)
    t_s = check_time(t_s)
    if int(count) != count or count < 0:
        raise ValueError(f"sample count {count} must be a whole number of at least 0")
    count = int(count)
    defect_mean = float(width_nm) * float(length_nm) * params.density_per_nm2

    shifts = np.empty(count)
    chunk = max(1, int(_DEFECTS_PER_CHUNK / max(defect_mean, 1.0)))
    for start in range(0, count, chunk):
        devices = min(chunk, count - start)
        defects = rng.poisson(defect_mean, devices)
        owner = np.repeat(np.arange(devices), defects)

        tau = 10.0 ** _log10_tau(owner.size, rng, params)
        occupied = rng.random(owner.size) < _occupancy(t_s, duty, tau, params)

        # steps drawn only for occupied defects, since a step is independent of its occupancy
        steps = rng.exponential(eta, int(occupied.sum()))
        shifts[start:start + devices] = np.bincount(owner[occupied], weights=steps, minlength=devices)
    return shifts


@dataclass(frozen=True)
class Defects:
    """The defects of count devices of one size and duty, drawn once: each defect's device, emission time, step
    and a uniform number that decides its occupancy, so that one draw gives the shifts at any stress time."""

    count: int
    duty: float
    owner: np.ndarray
    tau_el_s: np.ndarray
    steps_mv: np.ndarray
    uniform: np.ndarray
    params: BtiParams

    def shifts(self, t_s: float) -> np.ndarray:
        """Threshold shifts in mV of the count devices at a stress time: the steps of the occupied defects."""
        occupied = self.uniform < _occupancy(check_time(t_s), self.duty, self.tau_el_s, self.params)
        return np.bincount(self.owner[occupied], weights=self.steps_mv[occupied], minlength=self.count)


def draw_defects(width_nm: float, length_nm: float, duty: float, count: int, rng: np.random.Generator,
                 params: BtiParams = DEFAULT_PARAMS) -> Defects:
    """The defects of count devices: a Poisson number each with mean W*L*D, an emission time drawn log-normally
    within the range of the parameters, an exponential step of mean s/(W*L) and a uniform number for the
    occupancy, which Defects.shifts compares with the capture probability at a stress time."""
    eta = step_mean_mv(width_nm, length_nm, params)
    duty = check_duty(duty)
    if int(count) != count or count < 0:
        raise ValueError(f"sample count {count} must be a whole number of at least 0")
    count = int(count)
    defects = rng.poisson(float(width_nm) * float(length_nm) * params.density_per_nm2, count)
    owner = np.repeat(np.arange(count), defects)
    tau = 10.0 ** _log10_tau(owner.size, rng, params)
    return Defects(count, duty, owner, tau, rng.exponential(eta, owner.size), rng.random(owner.size), params)


# exact compound Poisson-exponential distribution

def _log_factorials(top: int) -> np.ndarray:
    return np.array([math.lgamma(k + 1.0) for k in range(top + 1)])


def _occupied_mean(width_nm, length_nm, duty, t_s, params) -> float:
    check_size(width_nm, length_nm)
    return float(width_nm) * float(length_nm) * params.density_per_nm2 * mean_occupancy(t_s, duty, params)


def _compound_cdf(x_mv: float, occupied_mean: float, eta: float, log_factorial: np.ndarray) -> float:
    if x_mv < 0:
        return 0.0
    if occupied_mean == 0:
        return 1.0
    if x_mv == 0:
        return math.exp(-occupied_mean)

    # The gamma CDF of k steps at x equals P(Poisson(x / eta) >= k), so both sums stay in logs.
    y = x_mv / eta
    top_k = int(occupied_mean + 40.0 * math.sqrt(occupied_mean) + 50.0)
    top_j = max(top_k, int(y + 40.0 * math.sqrt(y) + 50.0))
    if top_j + 1 > log_factorial.size:
        log_factorial = _log_factorials(top_j)
    j = np.arange(top_j + 1)
    log_pmf_y = j * math.log(y) - y - log_factorial[:top_j + 1]
    log_tail_y = np.logaddexp.accumulate(log_pmf_y[::-1])[::-1]

    k = j[:top_k + 1]
    log_pmf_k = k * math.log(occupied_mean) - occupied_mean - log_factorial[:top_k + 1]
    return float(min(1.0, np.exp(log_pmf_k + log_tail_y[:top_k + 1]).sum()))


def exact_cdf(x_mv, width_nm: float, length_nm: float, duty: float, t_s: float,
              params: BtiParams = DEFAULT_PARAMS):
    """P(shift <= x_mv) of the compound Poisson-exponential shift."""
    eta = step_mean_mv(width_nm, length_nm, params)
    occupied_mean = _occupied_mean(width_nm, length_nm, duty, t_s, params)
    values = np.asarray(x_mv, dtype=float)
    log_factorial = _log_factorials(int(occupied_mean + 40.0 * math.sqrt(occupied_mean) + 50.0))
    result = np.array([_compound_cdf(x, occupied_mean, eta, log_factorial) for x in values.ravel()])
    return float(result[0]) if values.ndim == 0 else result.reshape(values.shape)


def exact_quantile(probability: float, width_nm: float, length_nm: float, duty: float, t_s: float,
                   params: BtiParams = DEFAULT_PARAMS) -> float:
    """Shift in mV at which the exact CDF reaches probability."""
    if not 0.0 < probability < 1.0:
        raise ValueError(f"probability {probability} must lie strictly between 0 and 1")
    eta = step_mean_mv(width_nm, length_nm, params)
    occupied_mean = _occupied_mean(width_nm, length_nm, duty, t_s, params)
    log_factorial = _log_factorials(int(occupied_mean + 40.0 * math.sqrt(occupied_mean) + 50.0))

    def cdf(x: float) -> float:
        return _compound_cdf(x, occupied_mean, eta, log_factorial)

    if probability <= cdf(0.0):
        return 0.0

    # bracket, then bisect
    low = 0.0
    high = eta * (occupied_mean + 10.0 * math.sqrt(occupied_mean) + 10.0)
    while cdf(high) < probability:
        low, high = high, 2.0 * high
    return bisect(cdf, probability, low, high, 1e-9 * high)


def bisect(cdf, probability: float, low: float, high: float, width: float) -> float:
    """The point where a rising cdf reaches probability, between low and high, to within width."""
    while high - low > width:
        middle = 0.5 * (low + high)
        if cdf(middle) < probability:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)
