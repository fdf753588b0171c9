"""Register file block parameters"""

from dataclasses import dataclass, field

from vinprim import tech
from vinprim.periphery.column import Precharge, WriteDriver
from vinprim.periphery.logic import DATA_BITS, ROWS

PORTS = "ab"


def _check_count(name: str, value, wanted: int, reason: str) -> None:
    if isinstance(value, bool) or not isinstance(value, int):
        raise ValueError(f"{name}: {value!r} must be a whole number")
    if value != wanted:
        raise ValueError(f"{name}: {value} is not {wanted}, {reason}")


@dataclass(frozen=True)
class RegisterFile:
    """The 8x8 dual-port register file.

    The bitcell tile sits in the middle with port A's periphery below and
    to the left of it, and port B's the same turned half a turn about the
    array's centre. Each port has one row of eight comparators, port A's
    below the array and port B's above it.

    Rows and columns are fixed by the port logic, whose decoder takes three
    address bits and whose latches hold eight data bits.
    """

    rows: int = ROWS
    columns: int = DATA_BITS
    precharge: Precharge = field(default_factory=Precharge)
    write_driver: WriteDriver = field(default_factory=WriteDriver)
    kit: str = tech.KIT

    def __post_init__(self):
        if self.kit != tech.KIT:
            raise ValueError(f"kit: {self.kit!r} is not supported, only {tech.KIT!r}")
        _check_count("rows", self.rows, ROWS, "the rows that the 3-to-8 decoder drives")
        _check_count("columns", self.columns, DATA_BITS, "the data bits of the input latches")
        if not isinstance(self.precharge, Precharge):
            raise ValueError(f"precharge: {self.precharge!r} is not a Precharge")
        if not isinstance(self.write_driver, WriteDriver):
            raise ValueError(f"write_driver: {self.write_driver!r} is not a WriteDriver")

    @property
    def bitlines(self) -> tuple[str, ...]:
        """The comparator input nets, four a column."""
        return tuple(f"{line}_{column}" for column in range(self.columns)
                     for line in ("bla", "bla_b", "blb", "blb_b"))

    @property
    def ports(self) -> tuple[str, ...]:
        """The layout's labels and the schematic's port order."""
        def bits(stem: str, count: int) -> tuple[str, ...]:
            return tuple(f"{stem}{port}_{bit}" for port in PORTS for bit in range(count))

        return self.bitlines + ("clka", "clkb_port", "wea", "web") + bits("addr", 3) + \
            bits("din", self.columns) + bits("dout", self.columns) + ("sensea", "senseb", "vdd", "vss")


# Signed-off cells of the register file, by name
CELLS: dict = {"regfile": RegisterFile()}
