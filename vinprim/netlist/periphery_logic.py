"""Port logic schematics"""

import hdl21 as h

from vinprim.netlist.devices import nfet, pfet
from vinprim.periphery.logic import (ADDRESS_BITS, CELLS as PARAMS, LENGTH, ROWS, DelayChain, Decoder, InputLatches,
                                     Latch, WriteEnable, ports)
from vinprim.sizes import Mos


def _module(name: str, params) -> tuple[h.Module, dict]:
    module = h.Module(name=name)
    signals = {port: module.add(h.Port(name=port)) for port in ports(params)}
    return module, signals


def _signal(module: h.Module, name: str) -> h.Signal:
    return module.add(h.Signal(name=name))


def latch(name: str, params: Latch) -> h.Module:
    """The clock inverter, two clocked inverters around x and the output inverter, as the layout orders them."""
    module, s = _module(name, params)
    clkb, x = _signal(module, "clkb"), _signal(module, "x")
    input_n, input_p = _signal(module, "input_n"), _signal(module, "input_p")
    hold_n, hold_p = _signal(module, "hold_n"), _signal(module, "hold_p")
    n = nfet(Mos(params.n_width, LENGTH))
    p = pfet(Mos(params.p_width, LENGTH))
    vdd, vss = s["vdd"], s["vss"]

    # Clock inverter
    module.add(n(d=clkb, g=s["clk"], s=vss, b=vss), name="MC1")
    module.add(p(d=clkb, g=s["clk"], s=vdd, b=vdd), name="MC2")

    # Input clocked inverter, on while clk is low
    module.add(n(d=input_n, g=s["d"], s=vss, b=vss), name="MI1")
    module.add(n(d=x, g=clkb, s=input_n, b=vss), name="MI2")
    module.add(p(d=input_p, g=s["d"], s=vdd, b=vdd), name="MI3")
    module.add(p(d=x, g=s["clk"], s=input_p, b=vdd), name="MI4")

    # Feedback clocked inverter, on while clk is high
    module.add(n(d=x, g=s["clk"], s=hold_n, b=vss), name="MF1")
    module.add(n(d=hold_n, g=s["q"], s=vss, b=vss), name="MF2")
    module.add(p(d=x, g=clkb, s=hold_p, b=vdd), name="MF3")
    module.add(p(d=hold_p, g=s["q"], s=vdd, b=vdd), name="MF4")

    # Output inverter
    module.add(n(d=s["q"], g=x, s=vss, b=vss), name="MO1")
    module.add(p(d=s["q"], g=x, s=vdd, b=vdd), name="MO2")
    return module


def input_latches(name: str, params: InputLatches) -> h.Module:
    """One latch instance a bit, named after its input."""
    module, s = _module(name, params)
    cell = latch(f"{name}_latch", params.latch)
    for data, out in zip(params.inputs, params.outputs):
        module.add(cell(d=s[data], clk=s["clk"], q=s[out], vdd=s["vdd"], vss=s["vss"]), name=f"latch_{data}")
    return module


def _nand_driver(module: h.Module, inputs: list, output, vdd, vss, nand_n: Mos, nand_p: Mos, driver_n: Mos,
                 driver_p: Mos, prefix: str = "") -> None:
    """A NAND with its nfets in series from vss in input order, the last input nearest the output,
    and an inverting driver on the NAND's output."""
    nand = _signal(module, f"{prefix}nand")
    below = vss
    for index, net in enumerate(inputs):
        above = nand if index == len(inputs) - 1 else _signal(module, f"{prefix}stack_{index}")
        module.add(nfet(nand_n)(d=above, g=net, s=below, b=vss), name=f"{prefix}MN{index + 1}")
        module.add(pfet(nand_p)(d=nand, g=net, s=vdd, b=vdd), name=f"{prefix}MP{index + 1}")
        below = above
    module.add(nfet(driver_n)(d=output, g=nand, s=vss, b=vss), name=f"{prefix}MD1")
    module.add(pfet(driver_p)(d=output, g=nand, s=vdd, b=vdd), name=f"{prefix}MD2")


def decoder_row(name: str, params: Decoder) -> h.Module:
    """One row: the NAND4 of three address literals and clk, and the wordline driver."""
    module = h.Module(name=name)
    s = {port: module.add(h.Port(name=port)) for port in ("a0", "a1", "a2", "clk", "wl", "vdd", "vss")}
    _nand_driver(module, [s["a0"], s["a1"], s["a2"], s["clk"]], s["wl"], s["vdd"], s["vss"],
                 Mos(params.nand_n_width, LENGTH), Mos(params.nand_p_width, LENGTH),
                 Mos(params.driver_n_width, LENGTH, params.driver_fingers),
                 Mos(params.driver_p_width, LENGTH, params.driver_fingers))
    return module


def decoder(name: str, params: Decoder) -> h.Module:
    """Three complement inverters and one row instance a word, each on its address literals."""
    module, s = _module(name, params)
    vdd, vss = s["vdd"], s["vss"]
    complements = []
    for bit in range(ADDRESS_BITS):
        complement = _signal(module, f"addr_b_{bit}")
        module.add(nfet(Mos(params.inverter_n_width, LENGTH))(d=complement, g=s[f"addr_q_{bit}"], s=vss, b=vss),
                   name=f"MA{bit}N")
        module.add(pfet(Mos(params.inverter_p_width, LENGTH))(d=complement, g=s[f"addr_q_{bit}"], s=vdd, b=vdd),
                   name=f"MA{bit}P")
        complements.append(complement)
    row = decoder_row(f"{name}_row", params)
    for word in range(ROWS):
        literals = {f"a{bit}": s[f"addr_q_{bit}"] if (word >> bit) & 1 else complements[bit]
                    for bit in range(ADDRESS_BITS)}
        module.add(row(**literals, clk=s["clk"], wl=s[f"wl_{word}"], vdd=vdd, vss=vss), name=f"row_{word}")
    return module


def write_enable(name: str, params: WriteEnable) -> h.Module:
    module, s = _module(name, params)
    _nand_driver(module, [s["we_q"], s["clk"]], s["wen"], s["vdd"], s["vss"],
                 Mos(params.nand_n_width, LENGTH), Mos(params.nand_p_width, LENGTH),
                 Mos(params.driver_n_width, LENGTH, params.driver_fingers),
                 Mos(params.driver_p_width, LENGTH, params.driver_fingers))
    return module


def delay_chain(name: str, params: DelayChain) -> h.Module:
    """The stages from clk to sense, stage k driving node stage_k."""
    module, s = _module(name, params)
    vdd, vss = s["vdd"], s["vss"]
    previous = s["clk"]
    for stage, fingers in enumerate(params.fingers):
        last = stage == params.stages - 1
        output = s["sense"] if last else _signal(module, f"stage_{stage + 1}")
        module.add(nfet(Mos(params.n_width, LENGTH, fingers))(d=output, g=previous, s=vss, b=vss),
                   name=f"MS{stage + 1}N")
        module.add(pfet(Mos(params.p_width, LENGTH, fingers))(d=output, g=previous, s=vdd, b=vdd),
                   name=f"MS{stage + 1}P")
        previous = output
    return module


GENERATORS = {Latch: latch, InputLatches: input_latches, Decoder: decoder, WriteEnable: write_enable,
              DelayChain: delay_chain}


def generator(name: str, params):
    return lambda: GENERATORS[type(params)](name, params)


# Hdl21 generator of each cell, by name
CELLS: dict = {name: generator(name, params) for name, params in PARAMS.items()}
