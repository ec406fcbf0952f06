"""Corner names and the per-transistor shifts they stand for."""

from __future__ import annotations

import re
from dataclasses import dataclass

from . import bti, variation
from ..kit.kit import FRESH_CORNER
from ..kit.netlist import Netlist

_AGED = re.compile(r"^(?P<base>[a-z]{2}_\d{3}C_\dv\d{2})_(?P<time>[^_\s]+)_in(?P<duty>\d{2,3})_(?P<statistic>summed|stacked|process|mean)$")


class CornerError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    base: str
    stress_time: str = ""
    input_duty: float = 0.0
    statistic: str = "fresh"

    @property
    def aged(self) -> bool:
        return self.statistic != "fresh"

    @property
    def stress_s(self) -> float:
        return bti.parse_stress_time(self.stress_time)


def parse(name: str) -> Corner:
    if name == FRESH_CORNER:
        return Corner(name, name)
    match = _AGED.match(name)
    if not match:
        raise CornerError(
            f"corner {name!r} is neither {FRESH_CORNER} nor {FRESH_CORNER}_TIME_inDUTY_STATISTIC "
            "(for example tt_025C_1v80_10y_in50_summed)"
        )
    if match["base"] != FRESH_CORNER:
        raise CornerError(f"corner {name!r}: only {FRESH_CORNER} is characterised")
    duty_text = match["duty"]
    duty = int(duty_text) / 100.0
    if duty > 1.0 or (len(duty_text) == 3 and duty_text != "100"):
        raise CornerError(f"corner {name!r}: input duty in{duty_text} lies outside in00 to in100")
    try:
        bti.parse_stress_time(match["time"])
    except ValueError as error:
        raise CornerError(f"corner {name!r}: {error}") from error
    return Corner(name, match["base"], match["time"], duty, match["statistic"])


@dataclass(frozen=True)
class DeviceShift:
    device: str
    kind: str
    width_nm: float
    length_nm: float
    stress_duty: float
    mean_bti_mv: float
    sigma_bti_mv: float
    shift_mv: float


def device_shifts(netlist: Netlist, corner: Corner, stress_duties: dict[str, float],
                  params: bti.BtiParams = bti.BtiParams()) -> list[DeviceShift]:
    if not corner.aged:
        return [DeviceShift(device.name, device.kind, device.width_nm, device.length_nm, 0.0, 0.0, 0.0, 0.0)
                for device in netlist.devices]
    return shifts_at(netlist, stress_duties, corner.stress_s, corner.statistic, params)


def shifts_at(netlist: Netlist, stress_duties: dict[str, float], stress_s: float, statistic: str,
              params: bti.BtiParams = bti.BtiParams()) -> list[DeviceShift]:
    """Every device's shift after a stress time at a statistic, from its own stress duty."""
    shifts = []
    for device in netlist.devices:
        duty = stress_duties[device.name]
        mean, sigma = bti.moments(device.width_nm, device.length_nm, duty, stress_s, params)
        shifts.append(DeviceShift(device.name, device.kind, device.width_nm, device.length_nm,
                                  duty, mean, sigma, variation.corner_shift(mean, sigma, statistic)))
    return shifts
