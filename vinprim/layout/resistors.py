"""Resistor array layouts"""

import klayout.db as db

from vinprim import devices, tech
from vinprim.devices import Canvas
from vinprim.layout.cores import Core, Pin, build_cell
from vinprim.layout.wiring import STRIP_WIDTH, TRACK_PITCH, TRACK_WIDTH, VIA_PAD, VIA_REACH, Wiring
from vinprim.primitives.params import ResistorArray

R = tech.rule

# Space between neighbouring segments
GAP = 0.6
# Space from the array to the inside of its ring, which keeps the array's psdm 0.38 um (psd.2)
# from the ring's
ARRAY_RING_MARGIN = 0.45
# Distance from the end of a head to the first join track, and a track's reach past its strips
TRACK_FIRST = 0.45
TRACK_END = 0.3
# Height of a met1 bridge between neighbouring heads
BRIDGE = 1.0


def joins(pattern: str) -> dict[str, list[tuple[int, int, str]]]:
    """For each resistor, (segment, segment, side) of every series join, in row order.

    Position 0 is the left dummy. The first join of a chain is at the bottom,
    and the sides alternate from there.
    """
    result = {}
    for letter in sorted(set(pattern)):
        positions = [index + 1 for index, each in enumerate(pattern) if each == letter]
        result[letter] = [(first, second, "bottom" if index % 2 == 0 else "top")
                          for index, (first, second) in enumerate(zip(positions, positions[1:]))]
    return result


def ends(pattern: str, letter: str) -> tuple[tuple[int, str], tuple[int, str]]:
    """The free head at each end of a chain, as (segment, side)."""
    positions = [index + 1 for index, each in enumerate(pattern) if each == letter]
    links = len(positions) - 1
    last_side = "top" if links % 2 else "bottom"
    return (positions[0], "top"), (positions[-1], last_side)


def levels(spans: list[tuple[float, float]]) -> list[int]:
    """The lowest level for each span that clears every span already on it."""
    ends_at: dict[int, float] = {}
    result = [0] * len(spans)
    for index in sorted(range(len(spans)), key=lambda i: spans[i][0]):
        left, right = spans[index]
        level = 0
        while level in ends_at and ends_at[level] + R("m2.2") > left - 1e-9:
            level += 1
        result[index] = level
        ends_at[level] = right
    return result


def positions(widths: list[float]) -> list[float]:
    """Centres of segments of the given widths, GAP apart edge to edge, the row centred on x = 0."""
    total = sum(widths) + GAP * (len(widths) - 1)
    xs, edge = [], -total / 2
    for width in widths:
        xs.append(tech.snap(edge + width / 2))
        edge += width + GAP
    return xs


def head_heights(length: float) -> dict[str, float]:
    """Heights of the middles of a segment's two heads, its body centred on y = 0."""
    head = devices.resistor_head()
    return {"top": tech.snap(length / 2 + head / 2), "bottom": tech.snap(-length / 2 - head / 2)}


def half_height(params: ResistorArray) -> float:
    """Half the poly height of the array's tallest segment, from its centre line."""
    return max(params.shape(letter)[1] for letter in set(params.pattern)) / 2 + devices.resistor_head()


def array_core(layout: db.Layout, name: str, params: ResistorArray) -> Core:
    """Segments side by side about x = 0, joined in series on met2 tracks above and below the heads.

    Each segment's body is centred on y = 0, and the pins sit on the free
    heads of each chain.
    """
    canvas = Canvas(layout, name)
    wiring = Wiring(canvas)
    # Draw one segment cell a shape, the first shape from the left under the array's own name
    letters = [params.pattern[0]] + list(params.pattern) + [params.pattern[-1]]
    segments = {}
    for letter in letters:
        shape = params.shape(letter)
        if shape not in segments:
            suffix = "" if not segments else f"_{letter.lower()}"
            segments[shape] = devices.res_high_po(layout, f"{name}_segment{suffix}", *shape, params.kit,
                                                  markers=False)
    segment_of = [segments[params.shape(letter)] for letter in letters]
    count = len(letters)
    xs = positions([segment.width for segment in segment_of])
    for x, segment in zip(xs, segment_of):
        canvas.place(segment.cell, x, 0.0)
    reach = half_height(params)
    devices.resistor_markers(canvas, xs[0] - segment_of[0].width / 2, -reach, xs[-1] + segment_of[-1].width / 2,
                             reach)
    heads = [head_heights(segment.length) for segment in segment_of]

    # Join neighbouring segments of one resistor by a met1 bridge between their heads, because a
    # track's two vias and strips add about 15 ohm a join, which moves the ratio of the two chains
    links = [(letter, first, second, side) for letter, items in joins(params.pattern).items()
             for first, second, side in items]
    for _, first, second, side in links:
        if second == first + 1:
            y = heads[first][side]
            canvas.box("met1", xs[first], y - BRIDGE / 2, xs[second], y + BRIDGE / 2)
    links = [link for link in links if link[2] != link[1] + 1]

    # Join the others on met2, each on its own level outside the heads on its side
    for side in ("top", "bottom"):
        on_side = [link for link in links if link[3] == side]
        spans = [(xs[first] - TRACK_END, xs[second] + TRACK_END) for _, first, second, _ in on_side]
        sign = 1 if side == "top" else -1
        for (letter, first, second, _), level, (left, right) in zip(on_side, levels(spans), spans):
            y = tech.snap(sign * (reach + TRACK_FIRST + level * TRACK_PITCH))
            net = f"{letter.lower()}_{first}"
            wiring.track(net, y, tech.snap(left), tech.snap(right))
            for position in (first, second):
                x, head = xs[position], heads[position][side]
                canvas.box("met1", x - STRIP_WIDTH / 2, min(y - VIA_REACH, head),
                           x + STRIP_WIDTH / 2, max(y + VIA_REACH, head))
                wiring.via1(x, y)

    # Pin the free heads of each chain on met2 above a via. A pin on the head's own met1 sat
    # 0.8 ohm from the segment against about 11 ohm for each join, which moved a long chain's
    # ratio to a short one by up to 0.5 percent.
    pins = {}
    for letter in sorted(set(params.pattern)):
        for number, (position, side) in enumerate(ends(params.pattern, letter), start=1):
            net = f"{letter.lower()}{number}"
            x, y = xs[position], heads[position][side]
            wiring.via1(x, y)
            canvas.centered("met2", x, y, TRACK_WIDTH, VIA_PAD)
            pins[net] = Pin(net, "met2", x, y)

    # Strap each dummy's heads on met2, so it has both ends on vss
    ties = []
    for position in (0, count - 1):
        x, head = xs[position], heads[position]
        for y in head.values():
            wiring.via1(x, y)
        canvas.box("met2", x - STRIP_WIDTH / 2, head["bottom"] - VIA_REACH, x + STRIP_WIDTH / 2,
                   head["top"] + VIA_REACH)
        ties.append((x, 0.0))
    return Core(canvas.cell, params, pins, ties)


def build(name: str, params: ResistorArray, layout: db.Layout | None = None) -> tuple[db.Layout, db.Cell]:
    """The signed-off cell: the array core inside its p-tap ring."""
    return build_cell(name, params, array_core, layout, margin=ARRAY_RING_MARGIN)
