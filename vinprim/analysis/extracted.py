"""Extracted netlist reader"""

import math
from dataclasses import dataclass, field

# Kit models, MOS terminals d g s b and resistor terminals r0 r1 b
MOS_MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
RESISTOR_PREFIX = "sky130_fd_pr__res_"


class NetlistError(ValueError):
    """The netlist cannot be read or lacks what was asked for."""


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    terminals: tuple[str, ...]
    parameters: dict = field(default_factory=dict, compare=False)

    @property
    def is_mos(self) -> bool:
        return self.model in MOS_MODELS

    @property
    def is_resistor(self) -> bool:
        return self.model.startswith(RESISTOR_PREFIX)

    @property
    def drain(self) -> str:
        return self.terminals[0]

    @property
    def gate(self) -> str:
        return self.terminals[1]

    @property
    def source(self) -> str:
        return self.terminals[2]


@dataclass
class Subcircuit:
    name: str
    ports: tuple[str, ...]
    devices: list[Device]
    nets: set[str]
    capacitors: list[tuple[str, str, float]] = field(default_factory=list)

    def node(self, net: str, instance: str = "xdut") -> str:
        """The ngspice name of a net seen from the top level of a deck that instantiates this cell."""
        if net in self.ports:
            return net
        if net not in self.nets:
            raise NetlistError(f"{self.name}: no net named {net}")
        return f"{instance}.{net}"


def on_net(node: str, net: str) -> bool:
    """True for the net itself and for every piece that the extraction split off it (NET__...)."""
    return node == net or node.startswith(net + "__")


def _logical_lines(text: str) -> list[str]:
    lines: list[str] = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line comes before any element")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_subcircuit(text: str, name: str) -> Subcircuit:
    """Read one flat .subckt: its ports, its X devices and every net named on an element line."""
    ports = None
    devices: list[Device] = []
    nets: set[str] = set()
    capacitors: list[tuple[str, str, float]] = []
    closed = False
    for line in _logical_lines(text):
        fields = line.split()
        head = fields[0].lower()
        if ports is None:
            if head == ".subckt" and len(fields) >= 2 and fields[1] == name:
                ports = tuple(word for word in fields[2:] if "=" not in word)
                nets.update(ports)
            continue
        if head == ".ends":
            closed = True
            break
        if head.startswith("."):
            raise NetlistError(f"{name}: unexpected line inside the subcircuit: {line}")
        if head[0] == "x":
            words = [word for word in fields[1:] if "=" not in word]
            if len(words) < 2:
                raise NetlistError(f"{name}: cannot read device line: {line}")
            parameters = {}
            for word in fields[1:]:
                if "=" in word:
                    key, _, value = word.partition("=")
                    parameters[key.lower()] = value
            device = Device(fields[0], words[-1], tuple(words[:-1]), parameters)
            if device.is_mos and len(device.terminals) != 4:
                raise NetlistError(f"{name}: {device.name} has {len(device.terminals)} terminals, a MOS needs 4")
            if device.is_resistor and len(device.terminals) != 3:
                raise NetlistError(f"{name}: {device.name} has {len(device.terminals)} terminals, a resistor needs 3")
            devices.append(device)
            nets.update(device.terminals)
        elif head[0] in "rc" and len(fields) == 4:
            nets.update(fields[1:3])
            if head[0] == "c":
                capacitors.append((fields[1], fields[2], _farads(name, line, fields[3])))
        else:
            raise NetlistError(f"{name}: cannot read element line: {line}")
    if ports is None:
        raise NetlistError(f"no .subckt {name} in the netlist")
    if not closed:
        raise NetlistError(f"{name}: the subcircuit has no .ends")
    return Subcircuit(name, ports, devices, nets, capacitors)


def _farads(name: str, line: str, text: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise NetlistError(f"{name}: cannot read the capacitance of: {line}") from None
    if not math.isfinite(value) or value < 0:
        raise NetlistError(f"{name}: capacitance out of range in: {line}")
    return value


def cross_fingers(cell: Subcircuit, drain: str, gate: str, model: str = "sky130_fd_pr__nfet_01v8") -> list[Device]:
    """MOS fingers with the gate on one net and one diffusion (either side) on the other.

    Magic names drain and source by position, not by bias, so both
    diffusions are searched. A finger with both diffusions on the drain net
    carries no current and is left out.
    """
    found = []
    for device in cell.devices:
        if device.model != model or not on_net(device.gate, gate):
            continue
        if on_net(device.drain, drain) != on_net(device.source, drain):
            found.append(device)
    return found


def diffusion_on(cell: Subcircuit, net: str) -> list[Device]:
    """MOS fingers with exactly one diffusion on the net."""
    return [device for device in cell.devices
            if device.is_mos and on_net(device.drain, net) != on_net(device.source, net)]


def loads(cell: Subcircuit, net: str, supply: str) -> list[Device]:
    """Resistor segments with one end on the net and the other on the supply."""
    found = []
    for device in cell.devices:
        if not device.is_resistor:
            continue
        first, second = device.terminals[:2]
        if (on_net(first, net) and on_net(second, supply)) or (on_net(first, supply) and on_net(second, net)):
            found.append(device)
    return found


def touching(cell: Subcircuit, net: str) -> list[Device]:
    """Resistor segments with an end on the net."""
    return [device for device in cell.devices
            if device.is_resistor and any(on_net(node, net) for node in device.terminals[:2])]


def wiring(cell: Subcircuit, net: str, other: str | None = None) -> float:
    """Extracted capacitance from the pieces of one net to those of another, or to every other net."""
    total = 0.0
    for first, second, value in cell.capacitors:
        for end, far in ((first, second), (second, first)):
            if on_net(end, net) and not on_net(far, net) and (other is None or on_net(far, other)):
                total += value
    return total
