"""Port logic parameters"""

from dataclasses import dataclass

from vinprim import tech

# Gate length of every port logic device
LENGTH = 0.15

# Bitcell row pitch and the height of wla above the lower edge of an unmirrored row. The
# decoder layout checks both against the bitcell's own plan.
ROW_PITCH = 5.345
WORDLINE_Y = 0.27

ADDRESS_BITS = 3
ROWS = 2 ** ADDRESS_BITS
DATA_BITS = 8

LATCH_PORTS = ("d", "clk", "q", "vdd", "vss")


def _check_kit(kit: str) -> None:
    if kit != tech.KIT:
        raise ValueError(f"kit: {kit!r} is not supported, only {tech.KIT!r}")


def _check_width(name: str, value, most: float) -> None:
    least = tech.rule("difftap.2")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not tech.on_grid(value):
        raise ValueError(f"{name}: {value!r} um is off the {tech.GRID} um grid")
    if value < least - 1e-9:
        raise ValueError(f"{name}: {value} um is below {least} um (difftap.2)")
    if value > most + 1e-9:
        raise ValueError(f"{name}: {value} um is above {most} um, the widest the cell draws")


def _check_count(name: str, value, least: int, most: int) -> None:
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise ValueError(f"{name}: {value!r} must be a whole number of at least {least}")
    if value > most:
        raise ValueError(f"{name}: {value} is above {most}, the most the cell draws")


def _check_widths(params, limits: dict[str, float]) -> None:
    _check_kit(params.kit)
    for name, most in limits.items():
        _check_width(name, getattr(params, name), most)


# Largest widths in um, the least being difftap.2. Cells at the least and at the most of every
# limit, and 240 more of random sizes on the grid, passed signoff's drc on both decks and its lvs.
LATCH_LIMITS = {"n_width": 1.0, "p_width": 2.0}


@dataclass(frozen=True)
class Latch:
    """A static D latch, transparent while clk is low and holding while it is high.

    A clock inverter makes clkb. A clocked inverter drives the storage node x
    from d while clk is low, a second one closes the loop from q while clk is
    high, and an output inverter drives q from x. All twelve devices are one
    finger on one n and one p diffusion.

    Every device is 0.42 um (n) or 0.84 um (p) wide. The latch settles in the
    5 ns low phase of the port clock, long before the sampling edge, so it
    needs no speed, and small gates load the port's inputs least. The pfets
    are twice as wide for the mobility ratio. Into 25 fF, about one address
    line of the decoder, d reaches q in 384 ps at ss_1v60_125 on the
    schematic (473 ps extracted), and the latch closes 43 ps after clk rises
    (63 ps), well before the inputs change 0.3 ns after the edge.
    """

    n_width: float = 0.42
    p_width: float = 0.84
    kit: str = tech.KIT

    def __post_init__(self):
        _check_widths(self, LATCH_LIMITS)


@dataclass(frozen=True)
class InputLatches:
    """The port's twelve latches on one clk: three address bits, write enable and eight data bits."""

    latch: Latch = Latch()

    def __post_init__(self):
        if not isinstance(self.latch, Latch):
            raise ValueError(f"latch: {self.latch!r} is not a Latch")

    @property
    def kit(self) -> str:
        return self.latch.kit

    @property
    def inputs(self) -> tuple[str, ...]:
        return tuple(f"addr_{bit}" for bit in range(ADDRESS_BITS)) + ("we",) + \
            tuple(f"din_{bit}" for bit in range(DATA_BITS))

    @property
    def outputs(self) -> tuple[str, ...]:
        return tuple(f"addr_q_{bit}" for bit in range(ADDRESS_BITS)) + ("we_q",) + \
            tuple(f"din_q_{bit}" for bit in range(DATA_BITS))


# The decoder's widest n and p diffusions must fit one row pitch beside the rails
DECODER_LIMITS = {"nand_n_width": 1.4, "nand_p_width": 2.3, "driver_n_width": 1.4, "driver_p_width": 2.3,
                  "inverter_n_width": 1.4, "inverter_p_width": 2.3}


@dataclass(frozen=True)
class Decoder:
    """A 3-to-8 decoder drawn at the bitcell row pitch, one row a word.

    Each row is a NAND4 of its three address literals and clk, with clk on
    the nfet nearest the output, followed by a wordline driver. Three
    inverters make the complement address lines.

    The wordline load is 16 access gates of 0.42 x 0.15 um and 14.8 um of
    met1. The driver pulls wl up through two 2 um pfet fingers (4 um) and
    down through two 1 um nfet fingers, so wl rises in 84 ps (10 to 90 %)
    at ss_1v60_125 on the schematic, 110 ps extracted. The NAND4's nfets
    are 1 um wide, so its stack of four still discharges the driver's 6 um
    of gate quickly when clk rises, and wl rises 170 ps after clk (227 ps
    extracted). The NAND4's pfets only restore its output while clk is low
    and stay at 0.84 um to keep the load on the address and clk lines
    small. The complement inverters (0.64 um n, 1.26 um p) drive four NAND
    gates and the height of the decoder in met2, also while clk is low.
    """

    nand_n_width: float = 1.0
    nand_p_width: float = 0.84
    driver_n_width: float = 1.0
    driver_p_width: float = 2.0
    driver_fingers: int = 2
    inverter_n_width: float = 0.64
    inverter_p_width: float = 1.26
    kit: str = tech.KIT

    def __post_init__(self):
        _check_widths(self, DECODER_LIMITS)
        _check_count("driver_fingers", self.driver_fingers, 1, 8)


WRITE_ENABLE_LIMITS = {"nand_n_width": 2.0, "nand_p_width": 4.0, "driver_n_width": 2.0, "driver_p_width": 4.0}


@dataclass(frozen=True)
class WriteEnable:
    """wen = clk and we_q, a NAND2 with clk on the nfet nearest the output and an inverting driver.

    wen drives the eight column write drivers, about 16 nfet gates of 1 um
    and 15 um of met1. The driver has four fingers of 1 um (n) and 2 um (p),
    twice the wordline driver for about twice its load, so wen rises as soon
    after clk as the wordline does: 175 ps at ss_1v60_125 on the schematic
    (214 ps extracted) against 170 ps. The NAND2's nfets are 1 um wide in
    their stack of two, and its 2 um pfets end wen 144 ps after clk falls.
    """

    nand_n_width: float = 1.0
    nand_p_width: float = 2.0
    driver_n_width: float = 1.0
    driver_p_width: float = 2.0
    driver_fingers: int = 4
    kit: str = tech.KIT

    def __post_init__(self):
        _check_widths(self, WRITE_ENABLE_LIMITS)
        _check_count("driver_fingers", self.driver_fingers, 1, 16)


DELAY_CHAIN_LIMITS = {"n_width": 2.0, "p_width": 4.0}


@dataclass(frozen=True)
class DelayChain:
    """The sense edge, the port clock through an even number of inverters.

    Every finger is 1 um (n) and 2 um (p) wide. The last stage drives the
    clk inputs of eight comparators, about 200 fF, so it has nine fingers
    (9 um n, 18 um p), and sense rises in 180 ps (10 to 90 %) at ss_1v60_125
    on the schematic. Each stage before it has a third of the fingers of the
    next, down to one, so the chain loads the port clock with one inverter
    of 3 um of gate. Four stages put sense 278 ps after clk at that corner
    (326 ps extracted), and each further pair of stages adds 63 ps.
    """

    stages: int = 4
    n_width: float = 1.0
    p_width: float = 2.0
    last_fingers: int = 9
    taper: int = 3
    kit: str = tech.KIT

    def __post_init__(self):
        _check_widths(self, DELAY_CHAIN_LIMITS)
        _check_count("stages", self.stages, 2, 32)
        if self.stages % 2:
            raise ValueError(f"stages: {self.stages} is odd, and the sense edge must follow clk")
        _check_count("last_fingers", self.last_fingers, 1, 16)
        _check_count("taper", self.taper, 1, 8)

    @property
    def fingers(self) -> tuple[int, ...]:
        """Fingers of each stage from clk on."""
        return tuple(max(1, self.last_fingers // self.taper ** (self.stages - 1 - stage))
                     for stage in range(self.stages))


def ports(params) -> tuple[str, ...]:
    """A cell's ports in the order of its schematic."""
    if isinstance(params, Latch):
        return LATCH_PORTS
    if isinstance(params, InputLatches):
        return params.inputs + ("clk",) + params.outputs + ("vdd", "vss")
    if isinstance(params, Decoder):
        return tuple(f"addr_q_{bit}" for bit in range(ADDRESS_BITS)) + ("clk",) + \
            tuple(f"wl_{row}" for row in range(ROWS)) + ("vdd", "vss")
    if isinstance(params, WriteEnable):
        return ("we_q", "clk", "wen", "vdd", "vss")
    if isinstance(params, DelayChain):
        return ("clk", "sense", "vdd", "vss")
    raise ValueError(f"params: {params!r} is no port logic cell")


# Signed-off cells of the port logic, by name
CELLS: dict = {
    "regfile_latch": Latch(),
    "regfile_input_latches": InputLatches(),
    "regfile_decoder": Decoder(),
    "regfile_write_enable": WriteEnable(),
    # 28 stages put 5 preamplifier time constants between a 60 mV split and the sense edge
    "regfile_delay_chain": DelayChain(stages=28),
}
