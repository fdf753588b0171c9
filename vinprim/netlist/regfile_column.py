"""Register file column schematic"""

import hdl21 as h

from vinprim.netlist.bitcell import tile
from vinprim.netlist.comparator import comparator
from vinprim.netlist.periphery_column import precharge, write_driver
from vinprim.periphery.column_block import CELLS as PARAMS, ColumnBlock
from vinprim.primitives.params import BITCELL, BitcellTile
from vinprim.sizes import COMPARATOR


def column_block(name: str, params: ColumnBlock) -> h.Module:
    """The tile on both ports' bitlines, and each port's precharge, write driver and comparator."""
    m = h.Module(name=name)
    for port in params.ports:
        m.add(h.Port(name=port))
    signals = {port.name: port for port in m.ports.values()}

    # Add the tile, its one column on the block's bitlines
    array = tile(f"{name}_tile", BitcellTile(BITCELL, rows=params.rows, columns=1))
    connections = {f"{line}_0": signals[line] for line in ("bla", "bla_b", "blb_b", "blb")}
    connections.update({f"{line}_{row}": signals[f"{line}_{row}"] for line in ("wla", "wlb")
                        for row in range(params.rows)})
    m.add(array(**connections, vdd=m.vdd, vss=m.vss), name="tile")

    # Add each port's column cells and comparator, with the comparator's qb left inside
    pull_up = precharge(f"{name}_precharge", params.precharge)
    driver = write_driver(f"{name}_write_driver", params.write_driver)
    sense = comparator(COMPARATOR)
    for port in ("a", "b"):
        bl, bl_b = signals[f"bl{port}"], signals[f"bl{port}_b"]
        m.add(pull_up(bl=bl, bl_b=bl_b, clk=signals[f"clk{port}"], vdd=m.vdd, vss=m.vss), name=f"precharge_{port}")
        m.add(driver(bl=bl, bl_b=bl_b, wen=signals[f"wen{port}"], din_q=signals[f"din{port}"], vdd=m.vdd,
                     vss=m.vss), name=f"write_driver_{port}")
        qb = m.add(h.Signal(name=f"qb{port}"))
        m.add(sense(vdd=m.vdd, vss=m.vss, clk=signals[f"sense{port}"], inp=bl, inn=bl_b,
                    q=signals[f"dout{port}"], qb=qb), name=f"comparator_{port}")
    return m


def generator(name: str, params: ColumnBlock):
    return lambda: column_block(name, params)


# Hdl21 generator of each cell, by name
CELLS: dict = {name: generator(name, params) for name, params in PARAMS.items()}
