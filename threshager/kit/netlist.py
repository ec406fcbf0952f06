"""Reader and aged-netlist writer for the kit's extracted cell netlists."""

from __future__ import annotations

import math
from dataclasses import dataclass, field, replace
from pathlib import Path

UM_TO_NM = 1000.0
# the BTI model refuses smaller sizes, which are a um value read as nm
MIN_SIZE_NM = 100.0


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    width_nm: float
    length_nm: float
    params: tuple[tuple[str, str], ...] = ()

    @property
    def kind(self) -> str:
        return device_kind(self.model)

    def terminals(self) -> tuple[str, str, str, str]:
        return (self.drain, self.gate, self.source, self.body)


@dataclass
class Netlist:
    cell: str
    ports: list[str]
    devices: list[Device]
    capacitors: list[tuple[str, str, str, str]] = field(default_factory=list)
    comments: list[str] = field(default_factory=list)
    gate_offsets_v: dict[str, float] = field(default_factory=dict)

    def device(self, name: str) -> Device:
        for device in self.devices:
            if device.name == name:
                return device
        raise NetlistError(f"{self.cell}: no device {name}")

    def nets(self) -> set[str]:
        found = set(self.ports)
        for device in self.devices:
            found.update(device.terminals())
        for _, a, b, _ in self.capacitors:
            found.update((a, b))
        return found


def device_kind(model: str) -> str:
    base = model.rsplit("__", 1)[-1]
    if "nfet" in base:
        return "nmos"
    if "pfet" in base:
        return "pmos"
    raise NetlistError(f"model {model} is neither an nfet nor a pfet")


def _logical_lines(text: str) -> list[str]:
    lines: list[str] = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing to continue")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def _parse_params(words: list[str]) -> dict[str, str]:
    params: dict[str, str] = {}
    for word in words:
        if "=" not in word:
            raise NetlistError(f"expected name=value, found {word!r}")
        key, value = word.split("=", 1)
        params[key.lower()] = value
    return params


def _micrometres(value: str, what: str) -> float:
    try:
        number = float(value)
    except ValueError as error:
        raise NetlistError(f"{what} {value!r} is not a number") from error
    if not math.isfinite(number) or number <= 0:
        raise NetlistError(f"{what} {value!r} is not a positive size")
    return number


def parse(text: str, cell: str | None = None) -> Netlist:
    """Read one .subckt of an extracted netlist, with widths and lengths in nm."""
    subckt: Netlist | None = None
    done = False
    comments: list[str] = []
    sources: list[list[str]] = []
    for line in _logical_lines(text):
        if not line:
            continue
        if line.startswith("*"):
            comments.append(line)
            continue
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if subckt is not None and not done:
                raise NetlistError("nested .subckt")
            if len(words) < 2:
                raise NetlistError("a .subckt line without a name")
            if cell is None or words[1] == cell:
                if subckt is not None:
                    raise NetlistError(f"{words[1]} is defined twice")
                subckt = Netlist(words[1], words[2:], [], comments=comments)
                done = False
            continue
        if head == ".ends":
            if subckt is not None:
                done = True
            continue
        if subckt is None or done:
            continue
        if head.startswith("x"):
            subckt.devices.append(_parse_device(words))
        elif head.startswith("c"):
            if len(words) < 4:
                raise NetlistError(f"capacitor line too short: {line}")
            subckt.capacitors.append((words[0], words[1], words[2], " ".join(words[3:])))
        elif head.startswith("vbti_"):
            sources.append(words)
        else:
            raise NetlistError(f"unexpected line in {subckt.cell}: {line}")
    if subckt is None:
        raise NetlistError(f"no .subckt {cell or ''} found".replace("  ", " "))
    if not done:
        raise NetlistError(f"{subckt.cell} has no .ends")
    if not subckt.devices:
        raise NetlistError(f"{subckt.cell} has no transistors")
    _attach_gate_sources(subckt, sources)
    return subckt


def _attach_gate_sources(subckt: Netlist, sources: list[list[str]]) -> None:
    """Give each device behind a gate source its cell gate net back, and keep the source's offset."""
    by_name = {device.name: index for index, device in enumerate(subckt.devices)}
    for words in sources:
        if len(words) != 5 or words[3].lower() != "dc":
            raise NetlistError(f"gate source {' '.join(words)} is not 'Vbti_DEV NODE GATE DC VOLTS'")
        name = words[0][len("vbti_"):]
        if name not in by_name:
            raise NetlistError(f"gate source {words[0]} names no device of {subckt.cell}")
        index = by_name[name]
        device = subckt.devices[index]
        if device.gate != words[1]:
            raise NetlistError(f"gate source {words[0]} drives {words[1]}, but {name}'s gate is {device.gate}")
        try:
            volts = float(words[4])
        except ValueError as error:
            raise NetlistError(f"gate source {words[0]} has no number: {words[4]!r}") from error
        if name in subckt.gate_offsets_v:
            raise NetlistError(f"{name} has two gate sources")
        subckt.devices[index] = replace(device, gate=words[2])
        subckt.gate_offsets_v[name] = volts
    for device in subckt.devices:
        if device.gate.startswith("bti_") and device.name not in subckt.gate_offsets_v:
            raise NetlistError(f"{device.name}'s gate {device.gate} has no gate source")


def _parse_device(words: list[str]) -> Device:
    if len(words) < 6:
        raise NetlistError(f"transistor line too short: {' '.join(words)}")
    name, drain, gate, source, body, model = words[:6]
    params = _parse_params(words[6:])
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"{name} has no {key}=")
    width_um = _micrometres(params.pop("w"), f"{name} w")
    length_um = _micrometres(params.pop("l"), f"{name} l")
    device = Device(
        name=name,
        drain=drain,
        gate=gate,
        source=source,
        body=body,
        model=model,
        width_nm=round(width_um * UM_TO_NM, 6),
        length_nm=round(length_um * UM_TO_NM, 6),
        params=tuple(params.items()),
    )
    device_kind(model)
    check_size(device.width_nm, device.length_nm)
    return device


def check_size(width_nm: float, length_nm: float) -> None:
    for name, value in (("width", width_nm), ("length", length_nm)):
        value = float(value)
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} {value} nm is not a finite positive size")
        if value < MIN_SIZE_NM:
            raise ValueError(f"{name} {value:g} nm is below {MIN_SIZE_NM:g} nm; "
                             "the value looks like um where nm is expected")


def read(path: str | Path, cell: str | None = None) -> Netlist:
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist {path} not found")
    try:
        return parse(path.read_text(), cell)
    except NetlistError as error:
        raise NetlistError(f"{path}: {error}") from error


def _size_um(nm: float) -> str:
    return f"{nm / UM_TO_NM:.6g}"


def device_line(device: Device, gate: str | None = None) -> str:
    words = [device.name, device.drain, gate or device.gate, device.source, device.body, device.model]
    words += [f"{key}={value}" for key, value in device.params]
    words += [f"w={_size_um(device.width_nm)}", f"l={_size_um(device.length_nm)}"]
    return " ".join(words)


def bsim4_instance(stage: str, device: Device) -> str:
    """ngspice's name of the BSIM4 instance inside the kit's device subcircuit, in cell instance X<stage>.

    The kit's subcircuit of each device holds one M line named after the model,
    and ngspice names it by its path: m.<cell instance>.<device>.m<model>.
    """
    return f"m.x{stage}.{device.name}.m{device.model}".lower()


def gate_node(device: Device) -> str:
    return f"bti_{device.name}_g"


def gate_offset_v(device: Device, shift_mv: float) -> float:
    """Voltage of the series gate source that moves the threshold by shift_mv.

    A positive shift slows the device: the channel sees the gate lower by the
    shift for an NMOS and higher for a PMOS.
    """
    if device.kind == "nmos":
        return -shift_mv / 1000.0
    return shift_mv / 1000.0


def write(netlist: Netlist, shifts_mv: dict[str, float] | None = None, header: str = "") -> str:
    """SPICE text of the cell, with a DC source in series with each shifted gate."""
    shifts_mv = shifts_mv or {}
    unknown = set(shifts_mv) - {device.name for device in netlist.devices}
    if unknown:
        raise NetlistError(f"{netlist.cell}: shifts for unknown devices {sorted(unknown)}")
    taken = netlist.nets()
    lines = [f"* {line}" for line in header.splitlines()] if header else []
    lines.append(f".subckt {netlist.cell} {' '.join(netlist.ports)}")
    for device in netlist.devices:
        if device.name not in shifts_mv:
            lines.append(device_line(device))
            continue
        shift = shifts_mv[device.name]
        if not math.isfinite(shift):
            raise NetlistError(f"{netlist.cell} {device.name}: shift {shift} is not finite")
        node = gate_node(device)
        if node in taken:
            raise NetlistError(f"{netlist.cell}: node {node} already exists")
        lines.append(device_line(device, gate=node))
        lines.append(f"Vbti_{device.name} {node} {device.gate} DC {gate_offset_v(device, shift):.6g}")
    for name, a, b, value in netlist.capacitors:
        lines.append(f"{name} {a} {b} {value}")
    lines.append(f".ends {netlist.cell}")
    return "\n".join(lines) + "\n"


def read_gate_sources(text: str) -> dict[str, float]:
    """Threshold shift in mV carried by each gate source of an aged netlist."""
    body = parse(text)
    kinds = {device.name: device.kind for device in body.devices}
    return {
        name: (-volts if kinds[name] == "nmos" else volts) * 1000.0
        for name, volts in body.gate_offsets_v.items()
    }


@dataclass(frozen=True)
class DeviceGroup:
    kind: str
    gate: str
    channel: tuple[str, str]
    devices: tuple[str, ...]

    @property
    def name(self) -> str:
        return f"{self.kind[0]}_{self.gate}_{self.channel[0]}_{self.channel[1]}"


def device_groups(netlist: Netlist) -> list[DeviceGroup]:
    """Parallel fingers: same type, same gate net and same pair of channel nets."""
    groups: dict[tuple, list[str]] = {}
    for device in netlist.devices:
        key = (device.kind, device.gate, tuple(sorted((device.drain, device.source))))
        groups.setdefault(key, []).append(device.name)
    return [DeviceGroup(kind, gate, channel, tuple(names)) for (kind, gate, channel), names in groups.items()]


def stage_pairs(netlist: Netlist, groups: list[DeviceGroup], rails: set[str]) -> list[tuple[DeviceGroup, DeviceGroup]]:
    """Each PMOS group with each NMOS group of the same channel-connected stage, the pairs that contend."""
    parent: dict[str, str] = {}

    def root(net: str) -> str:
        while parent.setdefault(net, net) != net:
            net = parent[net]
        return net

    inner = {group.name: [net for net in group.channel if net not in rails] for group in groups}
    for nets in inner.values():
        for net in nets:
            parent[root(net)] = root(nets[0])
    stage = {}
    for group in groups:
        if not inner[group.name]:
            raise NetlistError(f"{netlist.cell}: group {group.name} joins two rails")
        stage[group.name] = root(inner[group.name][0])
    return [(first, second) for first in groups for second in groups
            if first.kind == "pmos" and second.kind == "nmos" and stage[first.name] == stage[second.name]]
