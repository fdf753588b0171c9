"""Primitive parameters"""

from dataclasses import dataclass

from vinprim import tech
from vinprim.rows import devices_of, unit_sequence

KINDS = ("nfet_01v8",)

# Port order of each kind, which the schematic and the benches share
PAIR_PORTS = ("inp", "inn", "dp", "dn", "s", "vss")
CROSS_PORTS = ("outp", "outn", "s", "vss")


def _check_kit(kit: str) -> None:
    if kit != tech.KIT:
        raise ValueError(f"kit: {kit!r} is not supported, only {tech.KIT!r}")


def _check_grid(name: str, value) -> None:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not tech.on_grid(value):
        raise ValueError(f"{name}: {value!r} um is off the {tech.GRID} um grid")


def _check_common(finger_width: float, length: float, fingers: int, groups: int, kit: str) -> None:
    _check_kit(kit)
    for name, value in (("finger_width", finger_width), ("length", length)):
        _check_grid(name, value)
    if finger_width < tech.rule("difftap.2") - 1e-9:
        raise ValueError(f"finger_width: {finger_width} um is below {tech.rule('difftap.2')} um (difftap.2)")
    if length < tech.rule("poly.1a") - 1e-9:
        raise ValueError(f"length: {length} um is below {tech.rule('poly.1a')} um (poly.1a)")
    for name, value in (("fingers", fingers), ("groups", groups)):
        if not isinstance(value, int) or isinstance(value, bool) or value < 1:
            raise ValueError(f"{name}: {value!r} must be a whole number of at least 1")


def _interleaved(first: tuple[str, str], second: tuple[str, str], fingers: int, groups: int) -> list:
    """Units of two devices alternating, first, second, first and so on."""
    size = fingers // groups
    units = []
    for _ in range(groups):
        units.append((first[0], first[1], size))
        units.append((second[0], second[1], size))
    return units


@dataclass(frozen=True)
class _InterleavedPair:
    """Two devices on one diffusion, their finger groups alternating, A first, on the source s."""

    finger_width: float
    length: float
    fingers: int
    groups: int
    kit: str = tech.KIT

    # (gate, drain) of devices A and B
    DEVICES = ((), ())

    def __post_init__(self):
        _check_common(self.finger_width, self.length, self.fingers, self.groups, self.kit)
        if self.fingers % self.groups or (self.fingers // self.groups) % 2:
            raise ValueError(f"groups: {self.fingers} fingers in {self.groups} groups must give an even count a group")

    @property
    def width(self) -> float:
        return round(self.finger_width * self.fingers, 4)

    def rows(self) -> list[tuple[list[str], list[str]]]:
        return [unit_sequence(_interleaved(*self.DEVICES, self.fingers, self.groups), "s")]


@dataclass(frozen=True)
class InterdigitatedPair(_InterleavedPair):
    """A differential pair on one diffusion, its devices' finger groups alternating.

    Device A has its gate on inp and its drain on dn, device B its gate on
    inn and its drain on dp, and both share the source s.
    """

    DEVICES = (("inp", "dn"), ("inn", "dp"))


@dataclass(frozen=True)
class CommonCentroidPair:
    """A differential pair in two rows, each row the other with A and B swapped.

    With one group a row, the lower row is BA and the upper AB. With an even
    count the lower row is its own mirror image (ABBA for two) and the upper
    row swaps it (BAAB), so both devices share a centroid at the centre.
    """

    finger_width: float
    length: float
    fingers: int
    groups: int
    kit: str = tech.KIT

    def __post_init__(self):
        _check_common(self.finger_width, self.length, self.fingers, self.groups, self.kit)
        if self.groups != 1 and self.groups % 2:
            raise ValueError(f"groups: {self.groups} must be 1 or even, so each row keeps the centroid")
        per_row = self.fingers // 2
        if self.fingers % 2 or per_row % self.groups or (per_row // self.groups) % 2:
            raise ValueError(f"groups: {self.fingers} fingers over two rows of {self.groups} groups "
                             "must give an even count a group")

    @property
    def width(self) -> float:
        return round(self.finger_width * self.fingers, 4)

    def pattern(self) -> str:
        """The lower row's order of groups, A on inp and B on inn."""
        if self.groups == 1:
            return "BA"
        half = "".join("AB"[i % 2] for i in range(self.groups))
        return half + half[::-1]

    def rows(self) -> list[tuple[list[str], list[str]]]:
        size = self.fingers // 2 // self.groups
        device = {"A": ("inp", "dn"), "B": ("inn", "dp")}
        swap = {"A": "B", "B": "A"}
        lower = [(*device[letter], size) for letter in self.pattern()]
        upper = [(*device[swap[letter]], size) for letter in self.pattern()]
        return [unit_sequence(lower, "s"), unit_sequence(upper, "s")]


@dataclass(frozen=True)
class CrossCoupledPair(_InterleavedPair):
    """Two devices on one diffusion, each gate on the other's drain.

    Device A (M4 in the comparator) drains outn with its gate on outp, and
    device B (M3) drains outp with its gate on outn. Their finger groups
    alternate, A first.
    """

    DEVICES = (("outp", "outn"), ("outn", "outp"))


@dataclass(frozen=True)
class GuardRing:
    """A closed, contacted tap ring around an opening given by the caller.

    A p-tap ring sits on vss. An n-tap ring sits in an n-well that also
    covers the opening, and sits on vdd.
    """

    kind: str
    inner_width: float
    inner_height: float
    kit: str = tech.KIT

    def __post_init__(self):
        _check_kit(self.kit)
        if self.kind not in ("ptap", "ntap"):
            raise ValueError(f"kind: unknown ring {self.kind!r}, expected 'ptap' or 'ntap'")
        least = tech.rule("nwell.1") if self.kind == "ntap" else tech.rule("difftap.3")
        for name in ("inner_width", "inner_height"):
            value = getattr(self, name)
            _check_grid(name, value)
            if value < least - 1e-9:
                raise ValueError(f"{name}: {value} um is below the {least} um opening of a {self.kind} ring")

    @property
    def net(self) -> str:
        return "vss" if self.kind == "ptap" else "vdd"


@dataclass(frozen=True)
class Mirror:
    """An nfet current mirror of units on one diffusion, sources on vss.

    The pattern gives the order of input (I) and output (O) units, each of
    unit_fingers fingers. The input device is the diode on in, and the output
    device drains out with its gate on in. A pattern that is its own mirror
    image gives both devices one centroid.
    """

    finger_width: float
    length: float
    pattern: str
    unit_fingers: int = 2
    kit: str = tech.KIT

    def __post_init__(self):
        _check_common(self.finger_width, self.length, self.unit_fingers, 1, self.kit)
        if not isinstance(self.pattern, str) or set(self.pattern) != {"I", "O"}:
            raise ValueError(f"pattern: {self.pattern!r} must hold input (I) and output (O) units only, both")
        try:
            self.rows()
        except ValueError as error:
            raise ValueError(f"pattern: {self.pattern!r} does not fit one diffusion ({error})") from None

    @property
    def ratio(self) -> float:
        """Output over input current, as drawn."""
        return self.pattern.count("O") / self.pattern.count("I")

    @property
    def centred(self) -> bool:
        return self.pattern == self.pattern[::-1]

    def rows(self) -> list[tuple[list[str], list[str]]]:
        device = {"I": ("in", "in"), "O": ("in", "out")}
        return [unit_sequence([(*device[letter], self.unit_fingers) for letter in self.pattern], "vss")]


@dataclass(frozen=True)
class ResistorArray:
    """res_high_po segments in a row, a dummy at each end.

    The pattern gives the order of the segments of resistor A and resistor B
    between the dummies, so a mirror-symmetric pattern (ABBA) gives both a
    centroid at the centre. Each resistor's segments are joined in series
    in row order. A pattern of one letter is a single resistor.

    A and B share one segment shape. A further resistor, C or a later
    letter, takes a shape of its own from shapes, as (letter, width,
    segment_length), so a block can draw a resistor of another shape in the
    same row and share the two dummies. Each dummy takes the shape of the
    segment beside it.
    """

    width: float
    segment_length: float
    pattern: str
    kit: str = tech.KIT
    shapes: tuple = ()

    def __post_init__(self):
        _check_kit(self.kit)
        _check_resistor_shape("width", "segment_length", self.width, self.segment_length)
        if not isinstance(self.shapes, tuple):
            raise ValueError(f"shapes: {self.shapes!r} must be a tuple of (letter, width, segment_length)")
        others = []
        for shape in self.shapes:
            if not isinstance(shape, tuple) or len(shape) != 3:
                raise ValueError(f"shapes: {shape!r} is not (letter, width, segment_length)")
            letter, width, length = shape
            if not isinstance(letter, str) or len(letter) != 1 or not "C" <= letter <= "Z" or letter in others:
                raise ValueError(f"shapes: {letter!r} must be one capital letter from C on, given once")
            _check_resistor_shape("shapes", "shapes", width, length)
            others.append(letter)
        letters = {"A", "B", *others}
        if not isinstance(self.pattern, str) or not self.pattern or set(self.pattern) - letters \
                or "A" not in self.pattern:
            raise ValueError(f"pattern: {self.pattern!r} must be a string of {', '.join(sorted(letters))} "
                             "segments with at least one A")
        unused = [letter for letter in others if letter not in self.pattern]
        if unused:
            raise ValueError(f"shapes: {', '.join(unused)} has a shape but no segment in the pattern")

    @property
    def ratio(self) -> float:
        """Resistance of B over that of A, as drawn."""
        return self.pattern.count("B") / self.pattern.count("A")

    @property
    def resistors(self) -> tuple[str, ...]:
        return tuple(letter.lower() for letter in sorted(set(self.pattern)))

    def shape(self, letter: str) -> tuple[float, float]:
        """The (width, segment_length) of a resistor's segments."""
        for other, width, length in self.shapes:
            if other == letter:
                return width, length
        if letter not in "AB":
            raise ValueError(f"shape: no resistor {letter!r}")
        return self.width, self.segment_length

    def dummy_shapes(self) -> tuple[tuple[float, float], tuple[float, float]]:
        """The shapes of the left and right dummies, each that of its neighbour."""
        return self.shape(self.pattern[0]), self.shape(self.pattern[-1])


def _check_resistor_shape(width_name: str, length_name: str, width, length) -> None:
    if isinstance(width, bool) or not isinstance(width, (int, float)) \
            or not any(abs(width - w) < 1e-9 for w in tech.RES_HIGH_PO_WIDTHS):
        raise ValueError(f"{width_name}: {width} um is not a res_high_po width "
                         f"({', '.join(map(str, tech.RES_HIGH_PO_WIDTHS))})")
    _check_grid(length_name, length)
    if length < RESISTOR_LEAST_LENGTH - 1e-9:
        raise ValueError(f"{length_name}: {length} um is below {RESISTOR_LEAST_LENGTH} um")


# Shortest segment the array draws, the kit's res_high_po model range
RESISTOR_LEAST_LENGTH = 0.5


def fingers_by_device(params) -> dict[tuple[str, str, str], int]:
    """Fingers of each (drain, gate, source) over every row, sources and drains in sorted order."""
    counts: dict[tuple[str, str, str], int] = {}
    for row in params.rows():
        for drain, gate, source in devices_of(row):
            key = (min(drain, source), gate, max(drain, source))
            counts[key] = counts.get(key, 0) + 1
    return counts


# The three sizes of each kind. The medium pairs and cross-coupled pair are
# the comparator's own devices (vinprim.sizes.COMPARATOR); the large ones hold
# four times their gate area.
SIZES = {
    "pair_interdigitated_small": InterdigitatedPair(finger_width=0.42, length=0.15, fingers=4, groups=2),
    "pair_interdigitated_medium": InterdigitatedPair(finger_width=1.25, length=0.18, fingers=16, groups=8),
    "pair_interdigitated_large": InterdigitatedPair(finger_width=2.5, length=0.36, fingers=16, groups=8),
    "pair_common_centroid_small": CommonCentroidPair(finger_width=0.42, length=0.15, fingers=4, groups=1),
    "pair_common_centroid_medium": CommonCentroidPair(finger_width=1.25, length=0.18, fingers=16, groups=1),
    "pair_common_centroid_large": CommonCentroidPair(finger_width=2.5, length=0.36, fingers=16, groups=2),
    "cross_coupled_small": CrossCoupledPair(finger_width=0.42, length=0.15, fingers=4, groups=2),
    "cross_coupled_medium": CrossCoupledPair(finger_width=2.0, length=0.15, fingers=8, groups=1),
    "cross_coupled_large": CrossCoupledPair(finger_width=2.0, length=0.3, fingers=16, groups=4),
}


# Rings around the openings of a small, a medium and a large core
RINGS = {
    "ring_ptap_small": GuardRing("ptap", inner_width=2.0, inner_height=2.0),
    "ring_ptap_medium": GuardRing("ptap", inner_width=10.0, inner_height=6.0),
    "ring_ptap_large": GuardRing("ptap", inner_width=24.0, inner_height=14.0),
    "ring_nwell_small": GuardRing("ntap", inner_width=2.0, inner_height=2.0),
    "ring_nwell_medium": GuardRing("ntap", inner_width=10.0, inner_height=6.0),
    "ring_nwell_large": GuardRing("ntap", inner_width=24.0, inner_height=14.0),
}


# Mirrors at 1:1, 1:2 and the comparator's own 1:10 bias mirror (M8 and M7), whose
# diode sits at the end of the row as in the comparator
MIRRORS = {
    "mirror_small": Mirror(finger_width=1.0, length=0.5, pattern="IOOI", unit_fingers=4),
    "mirror_medium": Mirror(finger_width=2.0, length=1.0, pattern="OIOOIO"),
    "mirror_large": Mirror(finger_width=4.0, length=0.5, pattern="OOOOOOOOOOI", unit_fingers=1),
}

# Arrays at 1:1, 1:2 and 1:4. The small one is the comparator's two loads. The
# comparator's own array holds its loads (A is RL1, B is RL2) and its reference
# (C, on the reference's 0.69 um segments) in one row, so the three share two
# dummies; its ratio figure is that of the two loads.
ARRAYS = {
    "resistor_array_small": ResistorArray(width=1.41, segment_length=2.97, pattern="AB"),
    "resistor_array_medium": ResistorArray(width=0.69, segment_length=2.96, pattern="BABBAB"),
    "resistor_array_large": ResistorArray(width=1.41, segment_length=4.0, pattern="BBBBAABBBB"),
    "resistor_array_comparator": ResistorArray(width=1.41, segment_length=2.97, pattern="CCCBACCC",
                                               shapes=(("C", 0.69, 2.96),)),
}

# The comparator's reference, drawn by the array generator as one resistor with no ratio figure,
# because its 0.69 um segments against the 1.41 um loads make a ratio that moves with the corner
REFERENCE = ResistorArray(width=0.69, segment_length=2.96, pattern="AAAAAA")
SINGLE = {"resistor_reference": REFERENCE}


def ports(params) -> tuple[str, ...]:
    if isinstance(params, GuardRing):
        return (params.net,)
    if isinstance(params, Mirror):
        return ("in", "out", "vss")
    if isinstance(params, ResistorArray):
        return tuple(f"{r}{end}" for r in params.resistors for end in ("1", "2")) + ("vss",)
    return CROSS_PORTS if isinstance(params, CrossCoupledPair) else PAIR_PORTS


# Bitcell device limits in um, as (least, most). The least values are difftap.2 and poly.1a.
# The most bound the range that was checked: 218 tiles, every corner of these limits and 150
# random sizes on the grid, passed signoff's drc on both decks and its lvs.
BITCELL_LIMITS = {
    "pull_up_width": (tech.rule("difftap.2"), 1.0),
    "pull_up_length": (tech.rule("poly.1a"), 0.5),
    "pull_down_width": (tech.rule("difftap.2"), 2.0),
    "pull_down_length": (tech.rule("poly.1a"), 0.5),
    "access_width": (tech.rule("difftap.2"), 1.0),
    "access_length": (tech.rule("poly.1a"), 0.5),
}

BITCELL_PORTS = ("bla", "bla_b", "blb_b", "blb", "wla", "wlb", "vdd", "vss")


@dataclass(frozen=True)
class Bitcell:
    """The 8T dual-port bitcell, every device a single finger.

    PU1 and PU2 pull q and qb up to vdd, PD1 and PD2 pull them down to vss,
    AA1 and AA2 join bla to q and bla_b to qb on wla, and AB1 and AB2 join
    blb to q and blb_b to qb on wlb.
    """

    pull_up_width: float = 0.42
    pull_up_length: float = 0.15
    pull_down_width: float = 1.26
    pull_down_length: float = 0.15
    access_width: float = 0.42
    access_length: float = 0.15
    kit: str = tech.KIT

    def __post_init__(self):
        _check_kit(self.kit)
        for name, (least, most) in BITCELL_LIMITS.items():
            value = getattr(self, name)
            _check_grid(name, value)
            if value < least - 1e-9:
                raise ValueError(f"{name}: {value} um is below {least} um")
            if value > most + 1e-9:
                raise ValueError(f"{name}: {value} um is above {most} um, the largest the bitcell draws")


@dataclass(frozen=True)
class BitcellTile:
    """A grid of bitcells, odd columns mirrored in x and odd rows mirrored in y.

    Row 0 is at the bottom and column 0 at the left. A tap column on each
    side holds the well and substrate taps.
    """

    cell: Bitcell
    rows: int
    columns: int

    def __post_init__(self):
        if not isinstance(self.cell, Bitcell):
            raise ValueError(f"cell: {self.cell!r} is not a Bitcell")
        for name in ("rows", "columns"):
            value = getattr(self, name)
            if not isinstance(value, int) or isinstance(value, bool) or value < 1:
                raise ValueError(f"{name}: {value!r} must be a whole number of at least 1")

    @property
    def kit(self) -> str:
        return self.cell.kit

    @property
    def bits(self) -> int:
        return self.rows * self.columns


def bitcell_ports(tile: BitcellTile) -> tuple[str, ...]:
    """The tile's ports: each column's bitlines, then each row's wordlines, then the supplies."""
    columns = tuple(f"{line}_{column}" for column in range(tile.columns) for line in ("bla", "bla_b", "blb_b", "blb"))
    rows = tuple(f"{line}_{row}" for row in range(tile.rows) for line in ("wla", "wlb"))
    return columns + rows + ("vdd", "vss")


# Pull-ups 0.3 um long, so the write margin keeps eight sigma at fs_1v60_125
BITCELL = Bitcell(pull_up_width=0.42, pull_up_length=0.3, pull_down_width=1.26, pull_down_length=0.15,
                  access_width=0.42, access_length=0.15)

TILES = {
    "bitcell_tile_small": BitcellTile(BITCELL, rows=1, columns=2),
    "bitcell_tile_medium": BitcellTile(BITCELL, rows=2, columns=2),
    "bitcell_tile_large": BitcellTile(BITCELL, rows=4, columns=4),
}

# The register file's array, built on request and not by make views
REGFILE_TILES = {"bitcell_tile_regfile": BitcellTile(BITCELL, rows=8, columns=8)}
