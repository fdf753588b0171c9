"""Kit transistors for the schematics"""

import hdl21 as h
import sky130_hdl21 as sky130
from sky130_hdl21 import primitives

from vinprim.sizes import Mos


def _mos_params(size: Mos) -> sky130.MosParams:
    # The kit's w is the sum over fingers, and nf does not multiply it
    return sky130.MosParams(w=size.width, l=size.length, nf=size.fingers, m=1)


def nfet(size: Mos) -> h.Instantiable:
    return primitives.NMOS_1p8V_STD(_mos_params(size))


def pfet(size: Mos) -> h.Instantiable:
    return primitives.PMOS_1p8V_STD(_mos_params(size))
