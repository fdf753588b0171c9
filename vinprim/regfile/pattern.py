"""Register file test pattern"""

from dataclasses import dataclass

import numpy as np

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


def rising_edge(cycle: int) -> float:
    return cycle * PERIOD + PERIOD / 2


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


def inputs(port: str, pattern=PATTERN) -> dict[str, list[tuple[float, int]]]:
    """Each input of one port as (time, level) steps: addr_0..addr_2, we and din_0..din_7.

    The value of cycle k is applied 0.3 ns after edge k - 1 and held until 0.3 ns after edge k.
    """
    index = PORTS.index(port)
    names = [f"addr_{bit}" for bit in range(3)] + ["we"] + [f"din_{bit}" for bit in range(BITS)]
    steps = {name: [] for name in names}
    for cycle, operations in enumerate(pattern):
        start = 0.0 if cycle == 0 else rising_edge(cycle - 1) + INPUT_DELAY
        operation = operations[index]
        row = operation[1] if operation else 0
        write = bool(operation) and operation[0] == "write"
        word = operation[2] if write else 0
        values = [(row >> bit) & 1 for bit in range(3)] + [int(write)] + [(word >> bit) & 1 for bit in range(BITS)]
        for name, value in zip(names, values):
            steps[name].append((start, value))
    return steps


def pwl(steps: list[tuple[float, int]], ramp: float = 50e-12) -> str:
    """A PWL source of vdd-level steps, each ramping over 50 ps from its time."""
    points = [f"0 {{vdd * {steps[0][1]}}}"]
    level = steps[0][1]
    for time, value in steps[1:]:
        if value != level:
            points.append(f"{time:.4e} {{vdd * {level}}} {time + ramp:.4e} {{vdd * {value}}}")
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
          pattern=PATTERN) -> dict:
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
        start = rising_edge(read.cycle)
        sense = crossing_up(time, waves[f"sense{read.port}"], vdd / 2, start, start + PERIOD / 2)
        before = sense - early_constants * tau
        if before < time[0] or sense > time[-1]:
            raise PatternError(f"cycle {read.cycle}: the record does not cover {early_constants:g} time constants "
                               "before the sense edge")
        due = rising_edge(read.cycle + 1) - INPUT_DELAY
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
