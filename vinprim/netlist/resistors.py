"""Resistor array schematics"""

import hdl21 as h

from vinprim.netlist.comparator import resistor_segment
from vinprim.primitives.params import ARRAYS, SINGLE, ResistorArray, ports
from vinprim.sizes import Resistor


def array(name: str, params: ResistorArray) -> h.Module:
    """Each resistor as its segments in series, and the two dummies with both ends on vss."""
    module = h.Module(name=name)
    for port in ports(params):
        module.add(h.Port(name=port))
    vss = module.vss

    def segment(letter):
        width, length = params.shape(letter)
        return resistor_segment(Resistor(width=width, segment_length=length))

    for letter in params.resistors:
        count = params.pattern.count(letter.upper())
        nodes = [getattr(module, f"{letter}1")]
        for index in range(1, count):
            nodes.append(module.add(h.Signal(name=f"{letter}_{index}")))
        nodes.append(getattr(module, f"{letter}2"))
        for index in range(count):
            module.add(segment(letter.upper())(p=nodes[index], n=nodes[index + 1], b=vss),
                       name=f"R{letter.upper()}_{index + 1}")

    # Add the end dummies, each of its neighbour's shape
    for index, letter in ((1, params.pattern[0]), (2, params.pattern[-1])):
        module.add(segment(letter)(p=vss, n=vss, b=vss), name=f"RD{index}")
    return module


CELLS = {name: (lambda name=name, params=params: array(name, params)) for name, params in {**ARRAYS, **SINGLE}.items()}
