"""Pair primitive schematics"""

import hdl21 as h

from vinprim.netlist.devices import nfet
from vinprim.primitives.params import SIZES, CrossCoupledPair, fingers_by_device, ports
from vinprim.sizes import Mos

# Instance names by (drain, gate), as the comparator names the same devices
NAMES = {("dn", "inp"): "M1", ("dp", "inn"): "M2", ("outp", "outn"): "M3", ("outn", "outp"): "M4"}


def pair(name: str, params) -> h.Module:
    """The devices of a pair primitive, each end dummy its own one-finger device."""
    module = h.Module(name=name)
    for port in ports(params):
        module.add(h.Port(name=port))
    signals = {port: getattr(module, port) for port in ports(params)}
    vss = signals["vss"]

    dummies = 0
    for (low, gate, high), fingers in sorted(fingers_by_device(params).items()):
        if low == gate == high:
            # Add each dummy finger with every terminal on its own net
            for _ in range(fingers):
                dummies += 1
                size = Mos(finger_width=params.finger_width, length=params.length, fingers=1)
                net = signals[low]
                module.add(nfet(size)(d=net, g=net, s=net, b=vss), name=f"MD{dummies}")
            continue
        drain = low if low != "s" else high
        size = Mos(finger_width=params.finger_width, length=params.length, fingers=fingers)
        module.add(nfet(size)(d=signals[drain], g=signals[gate], s=signals["s"], b=vss),
                   name=NAMES[(drain, gate)])
    return module


def generator(name: str):
    return lambda: pair(name, SIZES[name])


CELLS = {name: generator(name) for name in SIZES}
