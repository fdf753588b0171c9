"""Column periphery parameters"""

from dataclasses import dataclass

from vinprim import tech

# Port order of each cell, which the layout labels and the schematic share
PRECHARGE_PORTS = ("bl", "bl_b", "clk", "vdd", "vss")
WRITE_DRIVER_PORTS = ("bl", "bl_b", "wen", "din_q", "vdd", "vss")
OUTPUT_BUFFER_PORTS = ("q", "dout", "vdd", "vss")

# Column pitch and the met2 lines that the array's column 0 carries, as x from its centre
COLUMN_WIDTH = 1.85
BITLINE_X = -0.725
BITLINE_B_X = -0.385
VSS_X = 0.0
LINE_WIDTH = 0.14

# Width and length limits in um, as (least, most), and the most fingers of the buffer's second
# stage. The least values are difftap.2 and poly.1a. The most bound the range that was checked:
# 176 cells, every corner of these limits and 120 random sizes on the grid, passed signoff's drc
# on both decks and its lvs. A length above 0.2 um widens the gate pitch, and the precharge's and
# write driver's two-finger rows then leave the column.
WIDTH_LIMITS = (tech.rule("difftap.2"), 2.0)
PITCH_LENGTH_LIMITS = (tech.rule("poly.1a"), 0.2)
LENGTH_LIMITS = (tech.rule("poly.1a"), 0.5)
MOST_FINGERS = 4


def _check_kit(kit: str) -> None:
    if kit != tech.KIT:
        raise ValueError(f"kit: {kit!r} is not supported, only {tech.KIT!r}")


def _check_size(name: str, value, limits: tuple[float, float]) -> None:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not tech.on_grid(value):
        raise ValueError(f"{name}: {value!r} um is off the {tech.GRID} um grid")
    least, most = limits
    if value < least - 1e-9:
        raise ValueError(f"{name}: {value} um is below {least} um")
    if value > most + 1e-9:
        raise ValueError(f"{name}: {value} um is above {most} um, the largest the cell draws")


def _check_length(value, limits: tuple[float, float]) -> None:
    """A gate is centred on its finger, so its length takes two grid steps at a time."""
    _check_size("length", value, limits)
    if not tech.on_grid(value / 2):
        raise ValueError(f"length: {value} um is not a multiple of {2 * tech.GRID} um, so a centred gate "
                         "would leave the grid")


def _check_fingers(name: str, value) -> None:
    if isinstance(value, bool) or not isinstance(value, int) or not 1 <= value <= MOST_FINGERS:
        raise ValueError(f"{name}: {value!r} must be a whole number from 1 to {MOST_FINGERS}")


@dataclass(frozen=True)
class Precharge:
    """Three pfets on clk: PU1 from vdd to bl, PU2 from vdd to bl_b, and EQ from bl to bl_b.

    PU1 and PU2 share one two-finger row and EQ has a row of its own.

    Sizes, from ngspice runs at ss_1v60_125 with 60 fF on each line, one
    line starting at 0 V and a 0.1 ns clock fall. The chosen sizes were run
    on the generated schematic, the others on a hand-written copy of it.

    * pull_up_width 1.26 um brings the low line to within 10 mV of vdd
      1.23 ns after clk falls, against 1.53 ns at 1.0 um and 1.81 ns at
      0.84 um. The margin inside the 2 ns is kept for the route's resistance
      and a slower clock edge across eight columns.
    * equaliser_width 0.42 um. The pull-ups bring both lines to vdd on their
      own, and the split left 2 ns after the edge is 0.01 mV, so EQ only
      shares charge early on. At 0.84 um it took 47 ps off the figure above.
    * length 0.15 um, the least, for the most current in the column's width.
    """

    pull_up_width: float = 1.26
    equaliser_width: float = 0.42
    length: float = 0.15
    kit: str = tech.KIT

    def __post_init__(self):
        _check_kit(self.kit)
        for name in ("pull_up_width", "equaliser_width"):
            _check_size(name, getattr(self, name), WIDTH_LIMITS)
        _check_length(self.length, PITCH_LENGTH_LIMITS)

    @property
    def ports(self) -> tuple[str, ...]:
        return PRECHARGE_PORTS


@dataclass(frozen=True)
class WriteDriver:
    """Two nfet stacks and the inverter that gives din_b, the complement of din_q.

    WL (gate wen) and DL (gate din_b) pull bl to vss through node xl, so a 0
    is written. WR (gate wen) and DR (gate din_q) pull bl_b to vss through
    node xr, so a 1 is written. NI and PI form the inverter. The wen device
    sits next to the bitline, so a line that is not written sees only its
    drain while wen is low.

    Sizes, from ngspice runs at ss_1v60_125 with 60 fF on the line, a 0.1 ns
    wen edge and a bitcell pull-up (0.42 x 0.3 um) held on through an access
    device (0.42 x 0.15 um), so the cell never gives way. The chosen sizes
    were run on the generated schematic, the others on a hand-written copy.

    * stack_width 1.26 um for all four stack devices, which take the line
      below 0.1 V 0.77 ns after wen rises, against 1.11 ns at 1.0 um and
      1.67 ns at 0.84 um. Both devices of a stack share one row, so they
      share one width.
    * inverter widths 0.42 um, the least. din_q settles while the port clock
      is low, nanoseconds before wen rises, and the inverter turns over in
      36 ps falling and 45 ps rising at ss_1v60_125.
    * length 0.15 um, the least.
    """

    stack_width: float = 1.26
    inverter_n_width: float = 0.42
    inverter_p_width: float = 0.42
    length: float = 0.15
    kit: str = tech.KIT

    def __post_init__(self):
        _check_kit(self.kit)
        for name in ("stack_width", "inverter_n_width", "inverter_p_width"):
            _check_size(name, getattr(self, name), WIDTH_LIMITS)
        _check_length(self.length, PITCH_LENGTH_LIMITS)

    @property
    def ports(self) -> tuple[str, ...]:
        return WRITE_DRIVER_PORTS


@dataclass(frozen=True)
class OutputBuffer:
    """Two inverters from a comparator's q to dout: N1 and P1 give qb, N2 and P2 drive dout.

    Widths are a finger's. Sizes, from ngspice runs at ss_1v60_125 with
    10 fF on dout. The chosen sizes were run on the generated schematic, the
    others on a hand-written copy.

    * first stage 0.42 um n and 0.84 um p, which loads q with about 2 fF.
    * second stage two fingers of 0.42 um n and 0.84 um p, a fan-out of two
      from the first. q to dout takes 118 ps rising and 127 ps falling, with a
      10 to 90 % edge of 108 ps. With one finger of each it took 137 and
      148 ps, with an edge of 191 ps.
    * length 0.15 um, the least.
    """

    first_n_width: float = 0.42
    first_p_width: float = 0.84
    second_n_width: float = 0.42
    second_p_width: float = 0.84
    second_fingers: int = 2
    length: float = 0.15
    kit: str = tech.KIT

    def __post_init__(self):
        _check_kit(self.kit)
        for name in ("first_n_width", "first_p_width", "second_n_width", "second_p_width"):
            _check_size(name, getattr(self, name), WIDTH_LIMITS)
        _check_fingers("second_fingers", self.second_fingers)
        _check_length(self.length, LENGTH_LIMITS)

    @property
    def ports(self) -> tuple[str, ...]:
        return OUTPUT_BUFFER_PORTS


# Signed-off cells of the column periphery, by name
CELLS: dict = {
    "regfile_precharge": Precharge(),
    "regfile_write_driver": WriteDriver(),
    "regfile_output_buffer": OutputBuffer(),
}
