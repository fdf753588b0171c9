"""Output stage schematic"""

import hdl21 as h

from vinprim.netlist.devices import nfet, pfet
from vinprim.sizes import OUTPUT_STAGE, OutputStageSizes

PORTS = ("vdd", "vss", "clkb", "outp", "outn", "q", "qb")
NETS = ("clkd", "sb", "rb", "xs", "xr", "foot", "ns", "nr")


def output_stage(sizes: OutputStageSizes = OUTPUT_STAGE) -> h.Module:
    module = h.Module(name="output_stage")
    for name in PORTS:
        module.add(h.Port(name=name))
    for name in NETS:
        module.add(h.Signal(name=name))
    m = module

    # second clock inverter, clkb to clkd
    m.add(nfet(sizes.delay_n)(d=m.clkd, g=m.clkb, s=m.vss, b=m.vss), name="MD1")
    m.add(pfet(sizes.delay_p)(d=m.clkd, g=m.clkb, s=m.vdd, b=m.vdd), name="MD2")

    # StrongARM latch; outp above outn pulls sb low
    m.add(nfet(sizes.tail)(d=m.foot, g=m.clkd, s=m.vss, b=m.vss), name="MS1")
    m.add(nfet(sizes.input_pair)(d=m.xs, g=m.outp, s=m.foot, b=m.vss), name="MS2")
    m.add(nfet(sizes.input_pair)(d=m.xr, g=m.outn, s=m.foot, b=m.vss), name="MS3")
    m.add(nfet(sizes.latch_n)(d=m.sb, g=m.rb, s=m.xs, b=m.vss), name="MS4")
    m.add(nfet(sizes.latch_n)(d=m.rb, g=m.sb, s=m.xr, b=m.vss), name="MS5")
    m.add(pfet(sizes.latch_p)(d=m.sb, g=m.rb, s=m.vdd, b=m.vdd), name="MS6")
    m.add(pfet(sizes.latch_p)(d=m.rb, g=m.sb, s=m.vdd, b=m.vdd), name="MS7")
    m.add(pfet(sizes.reset)(d=m.sb, g=m.clkd, s=m.vdd, b=m.vdd), name="MS8")
    m.add(pfet(sizes.reset)(d=m.rb, g=m.clkd, s=m.vdd, b=m.vdd), name="MS9")

    # NAND2 set-reset latch, q = nand(sb, qb) and qb = nand(rb, q)
    m.add(nfet(sizes.nand_n)(d=m.q, g=m.sb, s=m.ns, b=m.vss), name="MN1")
    m.add(nfet(sizes.nand_n)(d=m.ns, g=m.qb, s=m.vss, b=m.vss), name="MN2")
    m.add(pfet(sizes.nand_p)(d=m.q, g=m.sb, s=m.vdd, b=m.vdd), name="MN3")
    m.add(pfet(sizes.nand_p)(d=m.q, g=m.qb, s=m.vdd, b=m.vdd), name="MN4")
    m.add(nfet(sizes.nand_n)(d=m.qb, g=m.rb, s=m.nr, b=m.vss), name="MN5")
    m.add(nfet(sizes.nand_n)(d=m.nr, g=m.q, s=m.vss, b=m.vss), name="MN6")
    m.add(pfet(sizes.nand_p)(d=m.qb, g=m.rb, s=m.vdd, b=m.vdd), name="MN7")
    m.add(pfet(sizes.nand_p)(d=m.qb, g=m.q, s=m.vdd, b=m.vdd), name="MN8")

    return module
