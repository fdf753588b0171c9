"""Resistor size check"""

import argparse
import re
import sys
from collections import defaultdict
from dataclasses import dataclass
from decimal import Decimal, InvalidOperation
from pathlib import Path

MODEL_PREFIX = "sky130_fd_pr__res_high_po"
LENGTH_TOLERANCE = Decimal("0.01")

_MODEL_WIDTH = re.compile(r"sky130_fd_pr__res_high_po_(\d+)p(\d+)", re.IGNORECASE)
_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([a-z]*)", re.IGNORECASE)
_SCALES = {"t": "1e12", "g": "1e9", "meg": "1e6", "k": "1e3", "m": "1e-3",
           "u": "1e-6", "n": "1e-9", "p": "1e-12", "f": "1e-15"}
_MICRONS_PER_METRE = Decimal("1e6")
_DEPTH_LIMIT = 64


class ResistorCheckError(ValueError):
    """A netlist is missing, garbled or holds a resistor line that cannot be read."""


@dataclass(frozen=True)
class Resistor:
    name: str
    nets: tuple[str, str, str]
    width: Decimal
    length: Decimal

    @property
    def shorted(self) -> bool:
        return net_root(self.nets[0]) == net_root(self.nets[1])

    def describe(self) -> str:
        return f"{self.name} (w {_microns(self.width)} um, l {_microns(self.length)} um, {self.nets[0]} to {self.nets[1]})"


@dataclass
class _Body:
    ports: tuple[str, ...]
    resistors: list[Resistor]
    instances: list[tuple[str, tuple[str, ...], str]]


@dataclass
class Matching:
    pairs: list[tuple[Resistor, Resistor]]
    extra: list[Resistor]
    missing: list[Resistor]


def net_root(net: str) -> str:
    """The net that an RC-extracted piece (NET__label6xt21) belongs to."""
    return net.split("__", 1)[0]


def _microns(value: Decimal) -> str:
    return f"{value.normalize():f}"


def _cards(text: str) -> list[tuple[int, str]]:
    cards: list[tuple[int, str]] = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not cards:
                raise ResistorCheckError(f"line {number}: a continuation line comes before any card")
            cards[-1] = (cards[-1][0], cards[-1][1] + " " + line[1:].strip())
        else:
            cards.append((number, line))
    return cards


def _length(number: int, key: str, text: str) -> Decimal:
    """A w or l value in um."""
    match = _NUMBER.fullmatch(text)
    if not match:
        raise ResistorCheckError(f"line {number}: cannot read {key}={text}")
    try:
        value = Decimal(match.group(1))
    except InvalidOperation:
        raise ResistorCheckError(f"line {number}: cannot read {key}={text}") from None

    # Scale a suffixed value from metres to um
    suffix = match.group(2).lower()
    if suffix:
        scale = next((name for name in ("meg", *_SCALES) if suffix.startswith(name)), None)
        if scale is None or suffix[len(scale):] not in ("", "m"):
            raise ResistorCheckError(f"line {number}: unknown unit in {key}={text}")
        value *= Decimal(_SCALES[scale]) * _MICRONS_PER_METRE

    # Read a bare value below 1 nm as metres, because no res_high_po is that small
    # and the kit's netlists otherwise write plain um.
    elif abs(value) < Decimal("1e-3"):
        value *= _MICRONS_PER_METRE

    if value <= 0:
        raise ResistorCheckError(f"line {number}: {key}={text} is not positive")
    return value


def _resistor(number: int, name: str, nets: list[str], model: str, parameters: dict[str, str]) -> list[Resistor]:
    if len(nets) != 3:
        raise ResistorCheckError(f"line {number}: {name} has {len(nets)} terminals, a res_high_po needs 3")

    # Take the width from the model name, and check any w= against it
    width = None
    match = _MODEL_WIDTH.fullmatch(model)
    if match:
        width = Decimal(f"{match.group(1)}.{match.group(2)}")
    elif model.lower() != MODEL_PREFIX:
        raise ResistorCheckError(f"line {number}: {name}: cannot read a width from the model {model}")
    if "w" in parameters:
        given = _length(number, "w", parameters["w"])
        if width is not None and given != width:
            raise ResistorCheckError(f"line {number}: {name}: w={parameters['w']} disagrees with the model {model}")
        width = given
    if width is None:
        raise ResistorCheckError(f"line {number}: {name}: no width, neither in the model name nor as w=")

    if "l" not in parameters:
        raise ResistorCheckError(f"line {number}: {name}: no l=")
    length = _length(number, "l", parameters["l"])

    # Expand m= into that many parallel copies, because the layout draws one instance
    # for each copy. The schematic writes m=1, and a layout line with m= is treated alike.
    count = parameters.get("m", "1")
    if not re.fullmatch(r"\d+", count) or int(count) < 1:
        raise ResistorCheckError(f"line {number}: {name}: m={count} is not a positive whole number")
    if int(count) == 1:
        return [Resistor(name, tuple(nets), width, length)]
    return [Resistor(f"{name}[{index}]", tuple(nets), width, length) for index in range(1, int(count) + 1)]


def _bodies(text: str) -> tuple[dict[str, _Body], dict[str, str]]:
    """Split the netlist into the top level (key "") and its subcircuits, keyed by lower-case name."""
    bodies = {"": _Body((), [], [])}
    names = {"": ""}
    current = ""
    for number, card in _cards(text):
        card = re.sub(r"\s*=\s*", "=", card)
        fields = card.split()
        head = fields[0].lower()

        # Open and close subcircuits
        if head == ".subckt":
            if current:
                raise ResistorCheckError(f"line {number}: .subckt inside .subckt {names[current]}")
            if len(fields) < 2:
                raise ResistorCheckError(f"line {number}: .subckt without a name")
            current = fields[1].lower()
            if current in bodies:
                raise ResistorCheckError(f"line {number}: .subckt {fields[1]} is defined twice")
            bodies[current] = _Body(tuple(word for word in fields[2:] if "=" not in word), [], [])
            names[current] = fields[1]
            continue
        if head == ".ends":
            if not current:
                raise ResistorCheckError(f"line {number}: .ends without .subckt")
            current = ""
            continue

        # Refuse a resistor written as anything but a subcircuit instance
        if head[0] != "x":
            if "res_high_po" in card.lower():
                raise ResistorCheckError(f"line {number}: res_high_po must be a subcircuit instance: {card}")
            continue

        words = [word for word in fields[1:] if "=" not in word]
        if not words:
            if "res_high_po" in card.lower():
                raise ResistorCheckError(f"line {number}: cannot read the resistor line: {card}")
            continue
        model = words[-1]
        if not model.lower().startswith(MODEL_PREFIX):
            if "res_high_po" in card.lower():
                raise ResistorCheckError(f"line {number}: cannot find the model of the resistor line: {card}")
            bodies[current].instances.append((fields[0], tuple(words[:-1]), model.lower()))
            continue

        # Read the resistor's parameters
        parameters: dict[str, str] = {}
        for word in fields[1:]:
            if "=" not in word:
                continue
            key, _, value = word.partition("=")
            key = key.lower()
            if not key or not value or key in parameters:
                raise ResistorCheckError(f"line {number}: cannot read {word!r} in: {card}")
            parameters[key] = value
        bodies[current].resistors.extend(_resistor(number, fields[0], words[:-1], model, parameters))

    if current:
        raise ResistorCheckError(f".subckt {names[current]} has no .ends, the netlist may be cut short")
    return bodies, names


def _flatten(bodies: dict[str, _Body], key: str, path: str, outer: dict[str, str], depth: int) -> list[Resistor]:
    if depth > _DEPTH_LIMIT:
        raise ResistorCheckError(f"subcircuits nest deeper than {_DEPTH_LIMIT}, there may be a loop")
    body = bodies[key]

    def net(name: str) -> str:
        return outer.get(name, path + name)

    found = [Resistor(path + resistor.name, tuple(net(name) for name in resistor.nets), resistor.width, resistor.length)
             for resistor in body.resistors]
    for name, nets, model in body.instances:
        if not model or model not in bodies:
            continue
        inner = bodies[model]
        if len(nets) != len(inner.ports):
            raise ResistorCheckError(f"{path}{name}: {len(nets)} nets for the {len(inner.ports)} ports of {model}")
        mapping = {port: net(node) for port, node in zip(inner.ports, nets)}
        found += _flatten(bodies, model, f"{path}{name}/", mapping, depth + 1)
    return found


def read_resistors(text: str, cell: str | None = None) -> list[Resistor]:
    """Return every res_high_po of the cell, flattened, with w and l in um.

    Without a cell name the top level is used when it places resistors or
    subcircuits, and otherwise the one subcircuit that no other places.
    """
    bodies, names = _bodies(text)

    # Find the top cell
    if cell is not None:
        if cell.lower() in bodies:
            top = cell.lower()
        elif len(bodies) == 1:
            top = ""
        else:
            raise ResistorCheckError(f"no .subckt {cell} in the netlist")
    else:
        placed = {model for body in bodies.values() for _, _, model in body.instances}
        root = bodies[""]
        if root.resistors or any(model in bodies for _, _, model in root.instances):
            top = ""
        else:
            tops = [key for key in bodies if key and key not in placed]
            if len(tops) != 1:
                raise ResistorCheckError(f"cannot tell the top cell among {', '.join(names[key] for key in tops) or 'none'}")
            top = tops[0]

    ports = {port: port for port in bodies[top].ports}
    return _flatten(bodies, top, "", ports, 0)


def split_dummies(resistors: list[Resistor]) -> tuple[list[Resistor], list[Resistor]]:
    """Separate the resistors with both ends on one net (shorted dummies) from the rest."""
    kept = [resistor for resistor in resistors if not resistor.shorted]
    dummies = [resistor for resistor in resistors if resistor.shorted]
    return kept, dummies


def _within(layout: Decimal, schematic: Decimal) -> bool:
    return abs(layout - schematic) <= LENGTH_TOLERANCE * schematic


def match_resistors(layout: list[Resistor], schematic: list[Resistor]) -> Matching:
    """Pair layout and schematic resistors one to one, equal in w and within tolerance in l.

    Shorted dummies are dropped on both sides first. Within one width the
    accepted window of l rises with the schematic's l, so pairing both sides
    in order of length finds the largest number of pairs.
    """
    groups: dict[Decimal, tuple[list[Resistor], list[Resistor]]] = defaultdict(lambda: ([], []))
    for resistor in split_dummies(layout)[0]:
        groups[resistor.width][0].append(resistor)
    for resistor in split_dummies(schematic)[0]:
        groups[resistor.width][1].append(resistor)

    result = Matching([], [], [])
    for width in sorted(groups):
        drawn = sorted(groups[width][0], key=lambda resistor: (resistor.length, resistor.name))
        wanted = sorted(groups[width][1], key=lambda resistor: (resistor.length, resistor.name))
        index = 0
        for target in wanted:
            while index < len(drawn) and drawn[index].length < target.length and not _within(drawn[index].length, target.length):
                result.extra.append(drawn[index])
                index += 1
            if index < len(drawn) and _within(drawn[index].length, target.length):
                result.pairs.append((drawn[index], target))
                index += 1
            else:
                result.missing.append(target)
        result.extra += drawn[index:]
    return result


def compare_resistors(layout: list[Resistor], schematic: list[Resistor]) -> list[str]:
    """Return the differences between layout and schematic resistors in plain words, none when they match."""
    matching = match_resistors(layout, schematic)
    problems = []
    limit = _microns(LENGTH_TOLERANCE * 100)

    # Report leftovers of one width as length errors
    extra = defaultdict(list)
    for resistor in matching.extra:
        extra[resistor.width].append(resistor)
    for target in matching.missing:
        if extra[target.width]:
            drawn = min(extra[target.width], key=lambda resistor: abs(resistor.length - target.length))
            extra[target.width].remove(drawn)
            error = (drawn.length - target.length) / target.length * 100
            problems.append(f"schematic {target.describe()} is nearest to layout {drawn.name} with l "
                            f"{_microns(drawn.length)} um, {error:+.2f} percent, outside the {limit} percent limit")
        else:
            problems.append(f"schematic {target.describe()} has no layout resistor of its width and length")

    for width in sorted(extra):
        for drawn in extra[width]:
            problems.append(f"layout {drawn.describe()} has no schematic resistor of its width and length")
    return problems


def _read(path: Path, cell: str) -> list[Resistor]:
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ResistorCheckError(f"{path}: missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ResistorCheckError(f"{path}: cannot read it ({error})") from None
    try:
        return read_resistors(text, cell)
    except ResistorCheckError as error:
        raise ResistorCheckError(f"{path}: {error}") from None


def _dropped(layout: list[Resistor], schematic: list[Resistor]) -> str:
    drawn = len(split_dummies(layout)[1])
    wanted = len(split_dummies(schematic)[1])
    if wanted:
        return f"{drawn} layout and {wanted} schematic shorted dummies dropped"
    return f"{drawn} shorted dumm{'y' if drawn == 1 else 'ies'} dropped"


def check_cell(extracted: Path, schematic: Path, cell: str) -> bool:
    """Print the check of one cell and return True when it passes."""
    try:
        drawn = _read(extracted, cell)
        wanted = _read(schematic, cell)
    except ResistorCheckError as error:
        print(f"resistor sizes: {cell}: {error}")
        return False

    # Refuse a cell without resistors to compare
    for path, resistors in ((extracted, drawn), (schematic, wanted)):
        if not resistors:
            print(f"resistor sizes: {cell}: no res_high_po in {path}")
            return False
    if not split_dummies(drawn)[0] and not split_dummies(wanted)[0]:
        print(f"resistor sizes: {cell}: every res_high_po is a shorted dummy, nothing to compare")
        return False

    matching = match_resistors(drawn, wanted)
    problems = compare_resistors(drawn, wanted)
    if problems:
        total = len(split_dummies(wanted)[0])
        print(f"resistor sizes: {cell}: {len(matching.pairs)} of {total} schematic resistors match, "
              f"{_dropped(drawn, wanted)}")
        for problem in problems:
            print(f"resistor sizes: {cell}: {problem}")
        return False
    print(f"resistor sizes: {cell}: {len(matching.pairs)} resistors match, {_dropped(drawn, wanted)}")
    return True


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="python -m vinprim.analysis.resistors",
        description="Compare the res_high_po sizes of extracted netlists with the schematic.")
    parser.add_argument("config", help="sign-off configuration name, as in signoff/NAME.toml")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--extracted-root", type=Path, default=Path("build/signoff"))
    parser.add_argument("--schematic-root", type=Path, default=Path("build/netlist"))
    args = parser.parse_args(argv)

    passed = True
    for cell in args.cells:
        extracted = args.extracted_root / args.config / "netlists" / f"{cell}.spice"
        schematic = args.schematic_root / f"{cell}.spice"
        passed = check_cell(extracted, schematic, cell) and passed

    print(f"resistor sizes: {'PASS' if passed else 'FAIL'}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
