"""Current mirror schematics"""

import hdl21 as h

from vinprim.netlist.devices import nfet
from vinprim.primitives.params import MIRRORS, Mirror, fingers_by_device, ports
from vinprim.sizes import Mos

# Instance names by drain, as the comparator names its bias mirror
NAMES = {"in": "M8", "out": "M7"}


def mirror(name: str, params: Mirror) -> h.Module:
    """The input diode, the output device, and each end dummy as its own one-finger device."""
    module = h.Module(name=name)
    for port in ports(params):
        module.add(h.Port(name=port))
    signals = {port: getattr(module, port) for port in ports(params)}
    vss = signals["vss"]
    dummies = 0
    for (low, gate, high), fingers in sorted(fingers_by_device(params).items()):
        if low == gate == high:
            for _ in range(fingers):
                dummies += 1
                size = Mos(finger_width=params.finger_width, length=params.length, fingers=1)
                net = signals[low]
                module.add(nfet(size)(d=net, g=net, s=net, b=vss), name=f"MD{dummies}")
            continue
        drain = low if low != "vss" else high
        size = Mos(finger_width=params.finger_width, length=params.length, fingers=fingers)
        module.add(nfet(size)(d=signals[drain], g=signals[gate], s=vss, b=vss), name=NAMES[drain])
    return module


CELLS = {name: (lambda name=name: mirror(name, MIRRORS[name])) for name in MIRRORS}
