"""Column periphery schematics"""

import hdl21 as h

from vinprim.netlist.devices import nfet, pfet
from vinprim.periphery.column import CELLS as PARAMS, OutputBuffer, Precharge, WriteDriver
from vinprim.sizes import Mos


def _module(name: str, ports: tuple[str, ...]) -> h.Module:
    module = h.Module(name=name)
    for port in ports:
        module.add(h.Port(name=port))
    return module


def precharge(name: str, params: Precharge) -> h.Module:
    """PU1 and PU2 pull bl and bl_b to vdd and EQ joins them, all three on while clk is low."""
    m = _module(name, params.ports)
    pull_up = Mos(params.pull_up_width, params.length)
    equaliser = Mos(params.equaliser_width, params.length)
    m.add(pfet(pull_up)(d=m.bl, g=m.clk, s=m.vdd, b=m.vdd), name="PU1")
    m.add(pfet(pull_up)(d=m.bl_b, g=m.clk, s=m.vdd, b=m.vdd), name="PU2")
    m.add(pfet(equaliser)(d=m.bl, g=m.clk, s=m.bl_b, b=m.vdd), name="EQ")
    return m


def write_driver(name: str, params: WriteDriver) -> h.Module:
    """Two stacks from the bitlines to vss, each a wen device over a data device, and din_q's inverter."""
    m = _module(name, params.ports)
    din_b = m.add(h.Signal(name="din_b"))
    xl = m.add(h.Signal(name="xl"))
    xr = m.add(h.Signal(name="xr"))
    stack = Mos(params.stack_width, params.length)

    # Add the inverter
    m.add(nfet(Mos(params.inverter_n_width, params.length))(d=din_b, g=m.din_q, s=m.vss, b=m.vss), name="NI")
    m.add(pfet(Mos(params.inverter_p_width, params.length))(d=din_b, g=m.din_q, s=m.vdd, b=m.vdd), name="PI")

    # Add the bl stack, which writes a 0, and the bl_b stack, which writes a 1
    m.add(nfet(stack)(d=m.bl, g=m.wen, s=xl, b=m.vss), name="WL")
    m.add(nfet(stack)(d=xl, g=din_b, s=m.vss, b=m.vss), name="DL")
    m.add(nfet(stack)(d=m.bl_b, g=m.wen, s=xr, b=m.vss), name="WR")
    m.add(nfet(stack)(d=xr, g=m.din_q, s=m.vss, b=m.vss), name="DR")
    return m


def output_buffer(name: str, params: OutputBuffer) -> h.Module:
    """Two inverters in a row, q to qb and qb to dout."""
    m = _module(name, params.ports)
    qb = m.add(h.Signal(name="qb"))
    second = params.second_fingers
    m.add(nfet(Mos(params.first_n_width, params.length))(d=qb, g=m.q, s=m.vss, b=m.vss), name="N1")
    m.add(pfet(Mos(params.first_p_width, params.length))(d=qb, g=m.q, s=m.vdd, b=m.vdd), name="P1")
    m.add(nfet(Mos(params.second_n_width, params.length, second))(d=m.dout, g=qb, s=m.vss, b=m.vss), name="N2")
    m.add(pfet(Mos(params.second_p_width, params.length, second))(d=m.dout, g=qb, s=m.vdd, b=m.vdd), name="P2")
    return m


GENERATORS = {Precharge: precharge, WriteDriver: write_driver, OutputBuffer: output_buffer}


def generator(name: str, params):
    return lambda: GENERATORS[type(params)](name, params)


# Hdl21 generator of each cell, by name
CELLS: dict = {name: generator(name, params) for name, params in PARAMS.items()}
