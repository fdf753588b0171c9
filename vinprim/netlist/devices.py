"""Kit transistors for the schematics"""

import hdl21 as h
import sky130_hdl21 as sky130
from sky130_hdl21 import primitives

from vinprim.primitives.params import fingers_by_device
from vinprim.sizes import Mos


def _mos_params(size: Mos) -> sky130.MosParams:
    # The kit's w is the sum over fingers, and nf does not multiply it
    return sky130.MosParams(w=size.width, l=size.length, nf=size.fingers, m=1)


def nfet(size: Mos) -> h.Instantiable:
    if size.low_vt:
        return primitives.NMOS_1p8V_LOW(_mos_params(size))
    return primitives.NMOS_1p8V_STD(_mos_params(size))


def pfet(size: Mos) -> h.Instantiable:
    # Refuse a low-threshold pfet, which needs L >= 0.35 um and which the layout does not draw
    if size.low_vt:
        raise ValueError("pfet: low_vt is for nfets only")
    return primitives.PMOS_1p8V_STD(_mos_params(size))


def add_row_devices(module: h.Module, params, source: str, names: dict[tuple[str, str], str]) -> None:
    """Add a primitive's devices, one instance a device with its fingers in nf and each end dummy on its own.

    The module's ports name the nets, vss is the body, and names gives each
    instance's name by (drain, gate).
    """
    signals = {port.name: port for port in module.ports.values()}
    vss = signals["vss"]
    dummies = 0
    for (low, gate, high), fingers in sorted(fingers_by_device(params).items()):
        if low == gate == high:
            # Add each dummy finger with every terminal on its own net
            for _ in range(fingers):
                dummies += 1
                net = signals[low]
                module.add(nfet(Mos(params.finger_width, params.length, 1))(d=net, g=net, s=net, b=vss),
                           name=f"MD{dummies}")
            continue
        drain = low if low != source else high
        size = Mos(finger_width=params.finger_width, length=params.length, fingers=fingers)
        module.add(nfet(size)(d=signals[drain], g=signals[gate], s=signals[source], b=vss),
                   name=names[(drain, gate)])
