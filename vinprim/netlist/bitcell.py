"""Dual-port bitcell and tile schematics"""

import hdl21 as h

from vinprim.netlist.devices import nfet, pfet
from vinprim.primitives.params import BITCELL_PORTS, REGFILE_TILES, TILES, Bitcell, BitcellTile, bitcell_ports
from vinprim.sizes import Mos


def bitcell(params: Bitcell, name: str = "bitcell") -> h.Module:
    """The eight devices of one cell, each a single finger, storing on q and qb."""
    module = h.Module(name=name)
    for port in BITCELL_PORTS:
        module.add(h.Port(name=port))
    m = module
    q = m.add(h.Signal(name="q"))
    qb = m.add(h.Signal(name="qb"))

    pull_up = Mos(params.pull_up_width, params.pull_up_length)
    pull_down = Mos(params.pull_down_width, params.pull_down_length)
    access = Mos(params.access_width, params.access_length)

    # Add the cross-coupled inverters
    m.add(pfet(pull_up)(d=q, g=qb, s=m.vdd, b=m.vdd), name="PU1")
    m.add(pfet(pull_up)(d=qb, g=q, s=m.vdd, b=m.vdd), name="PU2")
    m.add(nfet(pull_down)(d=q, g=qb, s=m.vss, b=m.vss), name="PD1")
    m.add(nfet(pull_down)(d=qb, g=q, s=m.vss, b=m.vss), name="PD2")

    # Add the access pairs of ports A and B
    m.add(nfet(access)(d=m.bla, g=m.wla, s=q, b=m.vss), name="AA1")
    m.add(nfet(access)(d=m.bla_b, g=m.wla, s=qb, b=m.vss), name="AA2")
    m.add(nfet(access)(d=m.blb, g=m.wlb, s=q, b=m.vss), name="AB1")
    m.add(nfet(access)(d=m.blb_b, g=m.wlb, s=qb, b=m.vss), name="AB2")
    return module


def tile(name: str, params: BitcellTile) -> h.Module:
    """One bitcell instance a cell, named cell_r{row}_c{column}, on its column's bitlines and its row's wordlines."""
    module = h.Module(name=name)
    signals = {port: module.add(h.Port(name=port)) for port in bitcell_ports(params)}
    cell = bitcell(params.cell, name=f"{name}_bitcell")
    for row in range(params.rows):
        for column in range(params.columns):
            connections = {line: signals[f"{line}_{column}"] for line in ("bla", "bla_b", "blb_b", "blb")}
            connections.update({line: signals[f"{line}_{row}"] for line in ("wla", "wlb")})
            connections.update(vdd=signals["vdd"], vss=signals["vss"])
            module.add(cell(**connections), name=f"cell_r{row}_c{column}")
    return module


CELLS = {name: (lambda name=name, params=params: tile(name, params)) for name, params in TILES.items()}
REGFILE_CELLS = {name: (lambda name=name, params=params: tile(name, params)) for name, params in REGFILE_TILES.items()}
