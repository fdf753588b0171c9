"""Comparator schematic"""

import hdl21 as h
import sky130_hdl21 as sky130
from sky130_hdl21 import primitives

from vinprim.netlist.devices import nfet, pfet
from vinprim.netlist.output_stage import output_stage
from vinprim.sizes import COMPARATOR, ComparatorSizes, Resistor

PORTS = ("vdd", "vss", "clk", "inp", "inn", "q", "qb")
NETS = ("outp", "outn", "dp", "dn", "sp", "sl", "tail", "bias", "clkb", "iso")

RESISTOR_MODULES = {
    0.35: primitives.PP_PREC_0p35,
    0.69: primitives.PP_PREC_0p69,
    1.41: primitives.PP_PREC_1p41,
    2.85: primitives.PP_PREC_2p85,
    5.73: primitives.PP_PREC_5p73,
}


def resistor_segment(size: Resistor) -> h.Instantiable:
    if size.width not in RESISTOR_MODULES:
        raise ValueError(f"res_high_po width {size.width} um is not one of {sorted(RESISTOR_MODULES)}")
    return RESISTOR_MODULES[size.width](sky130.Sky130PrecResParams(l=size.segment_length, m=1))


def _add_chain(module: h.Module, name: str, size: Resistor, top: h.Signal, bottom: h.Signal) -> None:
    # Repeat the segment in series instead of using m, so every segment is its own instance
    if size.segments < 1:
        raise ValueError(f"{name}: a resistor needs at least one segment")
    nodes = [top]
    for index in range(1, size.segments):
        nodes.append(module.add(h.Signal(name=f"{name.lower()}_{index}")))
    nodes.append(bottom)
    for index in range(size.segments):
        segment = resistor_segment(size)(p=nodes[index], n=nodes[index + 1], b=module.vss)
        module.add(segment, name=f"{name}_{index + 1}")


def comparator(sizes: ComparatorSizes = COMPARATOR) -> h.Module:
    module = h.Module(name="comparator")

    # ports, then inner nets
    for name in PORTS:
        module.add(h.Port(name=name))
    for name in NETS:
        module.add(h.Signal(name=name))
    m = module

    # input pair and isolation switches
    m.add(nfet(sizes.input_pair)(d=m.dn, g=m.inp, s=m.sp, b=m.vss), name="M1")
    m.add(nfet(sizes.input_pair)(d=m.dp, g=m.inn, s=m.sp, b=m.vss), name="M2")
    m.add(pfet(sizes.isolation)(d=m.dn, g=m.iso, s=m.outn, b=m.vdd), name="M9")
    m.add(pfet(sizes.isolation)(d=m.dp, g=m.iso, s=m.outp, b=m.vdd), name="M10")

    # latch and loads
    m.add(nfet(sizes.cross_pair)(d=m.outp, g=m.outn, s=m.sl, b=m.vss), name="M3")
    m.add(nfet(sizes.cross_pair)(d=m.outn, g=m.outp, s=m.sl, b=m.vss), name="M4")
    _add_chain(m, "RL1", sizes.load, m.vdd, m.outp)
    _add_chain(m, "RL2", sizes.load, m.vdd, m.outn)

    # clocked switches and tail
    m.add(nfet(sizes.track)(d=m.sp, g=m.clkb, s=m.tail, b=m.vss), name="M5")
    m.add(nfet(sizes.latch)(d=m.sl, g=m.clk, s=m.tail, b=m.vss), name="M6")
    m.add(nfet(sizes.tail)(d=m.tail, g=m.bias, s=m.vss, b=m.vss), name="M7")

    # bias branch
    m.add(nfet(sizes.bias)(d=m.bias, g=m.bias, s=m.vss, b=m.vss), name="M8")
    _add_chain(m, "RB", sizes.reference, m.vdd, m.bias)

    # clock inverter
    m.add(nfet(sizes.inverter_n)(d=m.clkb, g=m.clk, s=m.vss, b=m.vss), name="M11")
    m.add(pfet(sizes.inverter_p)(d=m.clkb, g=m.clk, s=m.vdd, b=m.vdd), name="M12")

    # isolation driver, so the switches reconnect only after outp and outn have recovered
    m.add(nfet(sizes.isolation_driver_n)(d=m.iso, g=m.clkb, s=m.vss, b=m.vss), name="M13")
    m.add(pfet(sizes.isolation_driver_p)(d=m.iso, g=m.clkb, s=m.vdd, b=m.vdd), name="M14")

    # output stage
    stage = output_stage(sizes.output)(vdd=m.vdd, vss=m.vss, clkb=m.clkb, outp=m.outp, outn=m.outn, q=m.q, qb=m.qb)
    m.add(stage, name="output")

    return module
