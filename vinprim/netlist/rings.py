"""Guard ring schematics"""

import hdl21 as h

from vinprim.primitives.params import RINGS, GuardRing


def ring(name: str, params: GuardRing) -> h.Module:
    """A ring holds no device, so its schematic is its one port."""
    module = h.Module(name=name)
    module.add(h.Port(name=params.net))
    return module


CELLS = {name: (lambda name=name: ring(name, RINGS[name])) for name in RINGS}
