"""Pair primitive schematics"""

import hdl21 as h

from vinprim.netlist.devices import add_row_devices
from vinprim.primitives.params import SIZES, ports

# Instance names by (drain, gate), as the comparator names the same devices
NAMES = {("dn", "inp"): "M1", ("dp", "inn"): "M2", ("outp", "outn"): "M3", ("outn", "outp"): "M4"}


def pair(name: str, params) -> h.Module:
    """The devices of a pair primitive, each end dummy its own one-finger device."""
    module = h.Module(name=name)
    for port in ports(params):
        module.add(h.Port(name=port))
    add_row_devices(module, params, "s", NAMES)
    return module


def generator(name: str):
    return lambda: pair(name, SIZES[name])


CELLS = {name: generator(name) for name in SIZES}
