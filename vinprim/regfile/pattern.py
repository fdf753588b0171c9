"""Register file test pattern"""

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from vinprim.analysis.waves import load_columns

# One 100 MHz clock drives both ports. Each cycle's clock is low for its first half and rises
# at its middle, and every input changes 0.3 ns after the rising edge that samples it.
PERIOD = 10e-9
INPUT_DELAY = 0.3e-9
BITS = 8

# Each cycle's operation on port A and on port B: ("write", row, word), ("read", row) or None.
# Rows 0 and 7 take alternating and complementary words, both ports read one row in one cycle,
# and one port writes while the other reads another word, both ways round. No cycle reads or
# writes a word that the other port writes, as the access rules forbid.
PATTERN = (
    (("write", 0, 0x55), ("write", 7, 0xAA)),
    (("read", 0), ("read", 7)),
    (("read", 7), ("read", 0)),
    (("write", 0, 0xAA), ("read", 7)),
    (("read", 0), ("write", 7, 0x55)),
    (("read", 0), ("read", 0)),
    (("read", 7), ("read", 7)),
    (("write", 7, 0xAA), ("read", 0)),
    (("read", 7), ("write", 0, 0x55)),
    (("read", 7), ("read", 7)),
    (("read", 0), ("read", 0)),
    (("write", 0, 0xFF), ("write", 7, 0x00)),
    (("read", 7), ("read", 0)),
    (("read", 0), ("read", 7)),
    (("write", 7, 0xFF), ("read", 0)),
    (("read", 7), ("read", 7)),
)
PORTS = "ab"


class PatternError(ValueError):
    """The pattern or its record cannot be judged."""


@dataclass(frozen=True)
class Read:
    cycle: int
    port: str
    row: int
    word: int


def rising_edge(cycle: int, period: float = PERIOD) -> float:
    return cycle * period + period / 2


def reads(pattern=PATTERN) -> list[Read]:
    """Every read with the word that the writes of earlier cycles left in its row."""
    memory, found = {}, []
    for cycle, operations in enumerate(pattern):
        rows = [operation[1] for operation in operations if operation]
        if len(rows) == 2 and rows[0] == rows[1] and any(operation[0] == "write" for operation in operations if operation):
            raise PatternError(f"cycle {cycle} writes a word that the other port reaches too")
        for port, operation in zip(PORTS, operations):
            if operation and operation[0] == "read":
                if operation[1] not in memory:
                    raise PatternError(f"cycle {cycle} reads row {operation[1]} before any write")
                found.append(Read(cycle, port, operation[1], memory[operation[1]]))
        for operation in operations:
            if operation and operation[0] == "write":
                memory[operation[1]] = operation[2]
    return found


def input_changes(port: str, pattern=PATTERN) -> dict[str, list[tuple[int, int]]]:
    """Each input of one port as (cycle, level) pairs: addr_0..addr_2, we and din_0..din_7.

    The level of cycle k is applied 0.3 ns after edge k - 1, from time 0 for cycle 0, and held
    until 0.3 ns after edge k.
    """
    index = PORTS.index(port)
    names = [f"addr_{bit}" for bit in range(3)] + ["we"] + [f"din_{bit}" for bit in range(BITS)]
    steps = {name: [] for name in names}
    for cycle, operations in enumerate(pattern):
        operation = operations[index]
        row = operation[1] if operation else 0
        write = bool(operation) and operation[0] == "write"
        word = operation[2] if write else 0
        values = [(row >> bit) & 1 for bit in range(3)] + [int(write)] + [(word >> bit) & 1 for bit in range(BITS)]
        for name, value in zip(names, values):
            steps[name].append((cycle, value))
    return steps


def change_time(cycle: int, period: float = PERIOD) -> float:
    """When the inputs of a cycle are applied."""
    return 0.0 if cycle == 0 else rising_edge(cycle - 1, period) + INPUT_DELAY


def inputs(port: str, pattern=PATTERN, period: float = PERIOD) -> dict[str, list[tuple[float, int]]]:
    """Each input of one port as (time, level) steps."""
    return {name: [(change_time(cycle, period), value) for cycle, value in steps]
            for name, steps in input_changes(port, pattern).items()}


def pwl(steps: list[tuple[float, int]], ramp: float = 50e-12) -> str:
    """A PWL source of vdd-level steps, each ramping over 50 ps from its time."""
    points = [f"0 {{vdd * {steps[0][1]}}}"]
    level = steps[0][1]
    for time, value in steps[1:]:
        if value != level:
            points.append(f"{time:.4e} {{vdd * {level}}} {time + ramp:.4e} {{vdd * {value}}}")
            level = value
    return "pwl(" + " ".join(points) + ")"


def pwl_in_periods(steps: list[tuple[int, int]], period: str = "period", ramp: float = 50e-12) -> str:
    """A PWL source of vdd-level steps by cycle, its times written in the deck parameter period."""
    points = [f"0 {{vdd * {steps[0][1]}}}"]
    level = steps[0][1]
    for cycle, value in steps[1:]:
        if value != level:
            start = f"({cycle - 0.5:g} * {period} + {INPUT_DELAY:g})"
            points.append(f"{{{start}}} {{vdd * {level}}} {{{start} + {ramp:g}}} {{vdd * {value}}}")
            level = value
    return "pwl(" + " ".join(points) + ")"


# Reading a record

def crossing_up(time: np.ndarray, signal: np.ndarray, level: float, start: float, stop: float) -> float:
    """The first time in [start, stop) at which signal rises through level."""
    inside = np.nonzero((time >= start) & (time < stop))[0]
    if inside.size < 2:
        raise PatternError(f"no record between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    for index in inside[:-1]:
        if signal[index] < level <= signal[index + 1]:
            first, second = signal[index], signal[index + 1]
            return float(time[index] + (level - first) / (second - first) * (time[index + 1] - time[index]))
    raise PatternError(f"no rising edge between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")


def judge(waves: dict[str, np.ndarray], vdd: float, tau: float, columns: list[int], early_constants: float = 5.0,
          pattern=PATTERN, period: float = PERIOD) -> dict:
    """Wrong bits, the least signed split at the sense edge and the least split five time constants before it.

    waves holds time, sensea, senseb, and for each column c and port p the comparator inputs
    bl{p}_{c} and bl{p}_b_{c} and the read output dout{p}_{c}. A split is the line that the
    stored bit must leave high minus the line that must fall, so a missing or reversed split
    reads 0 or less.
    """
    time = waves["time"]
    if tau <= 0:
        raise PatternError(f"preamplifier time constant of {tau:.3g} s")
    wrong, splits, early, details = 0, [], [], []
    for read in reads(pattern):
        start = rising_edge(read.cycle, period)
        sense = crossing_up(time, waves[f"sense{read.port}"], vdd / 2, start, start + period / 2)
        before = sense - early_constants * tau
        if before < time[0] or sense > time[-1]:
            raise PatternError(f"cycle {read.cycle}: the record does not cover {early_constants:g} time constants "
                               "before the sense edge")
        due = rising_edge(read.cycle + 1, period) - INPUT_DELAY
        if due > time[-1]:
            raise PatternError(f"cycle {read.cycle}: the record ends before the read output is due")
        for column in columns:
            bit = (read.word >> column) & 1
            high, low = (f"bl{read.port}_{column}", f"bl{read.port}_b_{column}")
            if not bit:
                high, low = low, high
            split = float(np.interp(sense, time, waves[high] - waves[low]))
            split_early = float(np.interp(before, time, waves[high] - waves[low]))
            output = float(np.interp(due, time, waves[f"dout{read.port}_{column}"]))
            right = (output > vdd / 2) == bool(bit)
            wrong += not right
            splits.append(split)
            early.append(split_early)
            details.append((read.cycle, read.port, column, bit, split, split_early, output))
    if not splits:
        raise PatternError("the pattern holds no read")
    return {"errors": wrong, "min_split": min(splits), "min_early_split": min(early), "details": details}


# Post scripts of the pattern benches

# Preamplifier time constant of the extracted comparator at each corner, from the preamp
# bench (signoff sim signoff/comparator.toml preamp on commit 6832d9b, and on
# signoff/crossings.toml for the two skewed corners)
PREAMP_TAU_PS = {
    "tt_1v80_27": 103.9,
    "ss_1v60_125": 136.2,
    "ss_1v60_n40": 136.9,
    "ff_1v95_n40": 77.5,
    "ff_1v95_125": 86.4,
    "sf_1v95_125": 103.3,
    "fs_1v60_125": 116.6,
}
CLOCK_MHZ = 1e-6 / PERIOD

# How far a clock edge of the record may lie from where the period puts it
EDGE_TOLERANCE = 0.1e-9


def corner_tau(corner: str) -> float:
    """The time constant of a corner, past the suffixes that signoff adds to a run's name (_vdd_1.4)."""
    base = next((name for name in PREAMP_TAU_PS if corner == name or corner.startswith(name + "_")), None)
    if base is None:
        raise PatternError(f"no preamplifier time constant for {corner or 'no corner'}")
    return PREAMP_TAU_PS[base] * 1e-12


def clock_period(text: str | None) -> float:
    """The period of a clock given in MHz, 100 MHz when none is given."""
    if text is None or text == "":
        return PERIOD
    try:
        megahertz = float(text)
    except ValueError:
        raise PatternError(f"clock of {text!r} MHz is not a number") from None
    if not 1.0 <= megahertz <= 1000.0:
        raise PatternError(f"clock of {text} MHz is outside 1 to 1000 MHz")
    return 1e-6 / megahertz


def check_clock(time: np.ndarray, clock: np.ndarray, vdd: float, period: float) -> None:
    """Refuse a record whose first two rising clock edges are not where the period puts them."""
    for cycle in (0, 1):
        edge = rising_edge(cycle, period)
        try:
            found = crossing_up(time, clock, vdd / 2, edge - period / 4, edge + period / 4)
        except PatternError:
            raise PatternError(f"no clock edge {cycle} near {edge * 1e9:.3f} ns, where a {1e-6 / period:g} MHz "
                               "clock puts it") from None
        if abs(found - edge) > EDGE_TOLERANCE:
            raise PatternError(f"clock edge {cycle} at {found * 1e9:.3f} ns, not at {edge * 1e9:.3f} ns "
                               f"as a {1e-6 / period:g} MHz clock puts it")


def post(bench: str, path: Path, corner: str, clock_mhz: str | None, lines: tuple[str, ...],
         columns: list[int]) -> int:
    """Judge a pattern record and print its figures as bench.errors, min_split_mv and min_early_split_mv."""
    print(f"{bench}: reading {path} at {corner or 'no corner'}", flush=True)
    try:
        tau = corner_tau(corner)
        period = clock_period(clock_mhz)
        raw = load_columns(path, ("time",) + tuple(f"v({name})" for name in lines), PatternError)
        waves = {"time": raw["time"], **{name: raw[f"v({name})"] for name in lines}}
        vdd = float(waves["clk"].max())
        check_clock(waves["time"], waves["clk"], vdd, period)
        result = judge(waves, vdd, tau, columns, period=period)
    except PatternError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1

    # Print each read, then the figures
    print(f"{bench}: {1e-6 / period:g} MHz clock, preamplifier time constant {tau * 1e12:.1f} ps")
    for cycle, port, column, bit, split, early, output in result["details"]:
        print(f"{bench}: cycle {cycle:2d} port {port} column {column} bit {bit}: split {split * 1e3:8.2f} mV, "
              f"early {early * 1e3:8.2f} mV, dout {output:.3f} V")
    print(f"errors = {result['errors']}")
    print(f"min_split_mv = {result['min_split'] * 1e3:.3f}")
    print(f"min_early_split_mv = {result['min_early_split'] * 1e3:.3f}")
    return 0
