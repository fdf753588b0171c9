"""Current mirror schematics"""

import hdl21 as h

from vinprim.netlist.devices import add_row_devices
from vinprim.primitives.params import MIRRORS, Mirror, ports

# Instance names by drain, as the comparator names its bias mirror
NAMES = {"in": "M8", "out": "M7"}


def mirror(name: str, params: Mirror) -> h.Module:
    """The input diode, the output device, and each end dummy as its own one-finger device."""
    module = h.Module(name=name)
    for port in ports(params):
        module.add(h.Port(name=port))
    add_row_devices(module, params, "vss", {("in", "in"): NAMES["in"], ("out", "in"): NAMES["out"]})
    return module


CELLS = {name: (lambda name=name: mirror(name, MIRRORS[name])) for name in MIRRORS}
