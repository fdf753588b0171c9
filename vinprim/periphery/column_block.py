"""Register file column parameters"""

from dataclasses import dataclass, field

from vinprim import tech
from vinprim.periphery.column import Precharge, WriteDriver

# Rows of the column, as (least, most); the count must be even so that the tile ends on a
# wordline edge at both ends and the two ports see the same edge
ROW_LIMITS = (2, 8)


def _check_rows(value) -> None:
    least, most = ROW_LIMITS
    if isinstance(value, bool) or not isinstance(value, int):
        raise ValueError(f"rows: {value!r} must be a whole number")
    if not least <= value <= most:
        raise ValueError(f"rows: {value} is outside {least} to {most}")
    if value % 2:
        raise ValueError(f"rows: {value} is odd, and the tile must end on a wordline edge at both ends")


@dataclass(frozen=True)
class ColumnBlock:
    """One column of the register file with both ports.

    The bitcell tile (rows x 1, the project's BITCELL) sits in the middle.
    Below it are port A's precharge, write driver and comparator, and above
    it the same for port B, turned half a turn about the tile's centre so its
    bl and bl_b land on blb and blb_b. The comparator is the signed-off one
    (vinprim.sizes.COMPARATOR), because the routes meet its input risers
    where that layout puts them.

    The default was run through signoff's drc, lvs and pex. Two more cells
    passed drc on both decks and lvs: rows = 2, and rows = 4 with a
    precharge of 2.0 um pull-ups and a 1.26 um equaliser 0.2 um long and a
    write driver of 0.42 um stacks and a 0.65 and 1.0 um inverter 0.18 um
    long. No other size was run.
    """

    rows: int = 8
    precharge: Precharge = field(default_factory=Precharge)
    write_driver: WriteDriver = field(default_factory=WriteDriver)
    kit: str = tech.KIT

    def __post_init__(self):
        if self.kit != tech.KIT:
            raise ValueError(f"kit: {self.kit!r} is not supported, only {tech.KIT!r}")
        _check_rows(self.rows)
        if not isinstance(self.precharge, Precharge):
            raise ValueError(f"precharge: {self.precharge!r} is not a Precharge")
        if not isinstance(self.write_driver, WriteDriver):
            raise ValueError(f"write_driver: {self.write_driver!r} is not a WriteDriver")

    @property
    def ports(self) -> tuple[str, ...]:
        """The layout's labels and the schematic's port order."""
        wordlines = tuple(f"{line}_{row}" for line in ("wla", "wlb") for row in range(self.rows))
        return ("bla", "bla_b", "blb", "blb_b") + wordlines + (
            "clka", "clkb", "wena", "wenb", "dina", "dinb", "sensea", "senseb", "douta", "doutb", "vdd", "vss")


# Signed-off cells of the column block, by name
CELLS: dict = {"regfile_column": ColumnBlock()}
