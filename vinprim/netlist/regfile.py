"""Register file block schematic"""

import hdl21 as h

from vinprim.netlist.bitcell import tile
from vinprim.netlist.comparator import comparator
from vinprim.netlist.periphery_column import output_buffer, precharge, write_driver
from vinprim.netlist.periphery_logic import decoder, delay_chain, input_latches, write_enable
from vinprim.periphery import column, logic
from vinprim.primitives.params import BITCELL, BitcellTile
from vinprim.regfile.block import CELLS as PARAMS, PORTS, RegisterFile
from vinprim.sizes import COMPARATOR

# Each port's clock, by port
CLOCKS = {"a": "clka", "b": "clkb_port"}


def parts(name: str, params: RegisterFile) -> dict[str, h.Module]:
    """The block's cells, each made once and named under the block's name, as the layout names them."""
    return {
        "tile": tile(f"{name}_tile", BitcellTile(BITCELL, rows=params.rows, columns=params.columns)),
        "latches": input_latches(f"{name}_port_latches", logic.CELLS["regfile_input_latches"]),
        "decoder": decoder(f"{name}_port_decoder", logic.CELLS["regfile_decoder"]),
        "write_enable": write_enable(f"{name}_port_write_enable", logic.CELLS["regfile_write_enable"]),
        "delay_chain": delay_chain(f"{name}_port_delay_chain", logic.CELLS["regfile_delay_chain"]),
        "precharge": precharge(f"{name}_column_precharge", params.precharge),
        "write_driver": write_driver(f"{name}_column_write_driver", params.write_driver),
        "buffer": output_buffer(f"{name}_column_buffer", column.CELLS["regfile_output_buffer"]),
        "comparator": comparator(COMPARATOR),
    }


def register_file(name: str, params: RegisterFile) -> h.Module:
    """The tile on both ports' bitlines and wordlines, with each port's logic and column cells."""
    m = h.Module(name=name)
    for port in params.ports:
        m.add(h.Port(name=port))
    signals = {port.name: port for port in m.ports.values()}
    vdd, vss = m.vdd, m.vss
    cells = parts(name, params)

    def net(text: str) -> h.Signal:
        return signals[text] if text in signals else m.add(h.Signal(name=text))

    # Add the tile on the block's bitlines and the decoders' wordlines
    connections = {f"{line}_{index}": net(f"{line}_{index}") for index in range(params.columns)
                   for line in ("bla", "bla_b", "blb_b", "blb")}
    connections.update({f"wl{port}_{row}": net(f"wl{port}_{row}") for port in PORTS for row in range(params.rows)})
    m.add(cells["tile"](**connections, vdd=vdd, vss=vss), name="tile")

    for port in PORTS:
        clock = signals[CLOCKS[port]]
        sense = signals[f"sense{port}"]
        wen = net(f"wen_{port}")

        # Add the input latches, decoder, write enable and sense delay
        latch_nets = {f"addr_{bit}": signals[f"addr{port}_{bit}"] for bit in range(3)}
        latch_nets.update({f"addr_q_{bit}": net(f"addr_q_{port}{bit}") for bit in range(3)})
        latch_nets.update({f"din_{bit}": signals[f"din{port}_{bit}"] for bit in range(params.columns)})
        latch_nets.update({f"din_q_{bit}": net(f"din_q_{port}{bit}") for bit in range(params.columns)})
        m.add(cells["latches"](**latch_nets, we=signals[f"we{port}"], we_q=net(f"we_q_{port}"), clk=clock,
                               vdd=vdd, vss=vss), name=f"latches_{port}")
        decoder_nets = {f"addr_q_{bit}": net(f"addr_q_{port}{bit}") for bit in range(3)}
        decoder_nets.update({f"wl_{row}": net(f"wl{port}_{row}") for row in range(params.rows)})
        m.add(cells["decoder"](**decoder_nets, clk=clock, vdd=vdd, vss=vss), name=f"decoder_{port}")
        m.add(cells["write_enable"](we_q=net(f"we_q_{port}"), clk=clock, wen=wen, vdd=vdd, vss=vss),
              name=f"write_enable_{port}")
        m.add(cells["delay_chain"](clk=clock, sense=sense, vdd=vdd, vss=vss), name=f"delay_chain_{port}")

        # Add each column's precharge, write driver, comparator and output buffer
        for index in range(params.columns):
            bl, bl_b = signals[f"bl{port}_{index}"], signals[f"bl{port}_b_{index}"]
            q = net(f"q_{port}{index}")
            m.add(cells["precharge"](bl=bl, bl_b=bl_b, clk=clock, vdd=vdd, vss=vss),
                  name=f"precharge_{port}{index}")
            m.add(cells["write_driver"](bl=bl, bl_b=bl_b, wen=wen, din_q=net(f"din_q_{port}{index}"), vdd=vdd,
                                        vss=vss), name=f"write_driver_{port}{index}")
            m.add(cells["comparator"](vdd=vdd, vss=vss, clk=sense, inp=bl, inn=bl_b, q=q,
                                      qb=net(f"qb_{port}{index}")), name=f"comparator_{port}{index}")
            m.add(cells["buffer"](q=q, dout=signals[f"dout{port}_{index}"], vdd=vdd, vss=vss),
                  name=f"output_buffer_{port}{index}")
    return m


def generator(name: str, params: RegisterFile):
    return lambda: register_file(name, params)


# Hdl21 generator of each cell, by name
CELLS: dict = {name: generator(name, params) for name, params in PARAMS.items()}
