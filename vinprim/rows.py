"""Finger row net sequences"""


def unit_sequence(units: list[tuple[str, str, int]], outer: str) -> tuple[list[str], list[str]]:
    """Diffusion and gate nets of a row of units on one diffusion.

    Each unit is (gate net, inner net, fingers). Its fingers alternate
    between the outer and the inner net, starting from the net the row has
    reached, so a unit with an odd count hands the inner net on to the next.
    A dummy finger at each end has every terminal on the net beside it.
    """
    diffusion = [outer, outer]
    gates = [outer]
    for gate, inner, fingers in units:
        if fingers < 1:
            raise ValueError(f"units: {fingers} fingers on {gate}")
        start = diffusion[-1]
        if start not in (outer, inner):
            raise ValueError(f"units: the row reaches {start}, which the unit on {gate} does not share")
        other = inner if start == outer else outer
        for i in range(fingers):
            gates.append(gate)
            diffusion.append(other if i % 2 == 0 else start)
    gates.append(diffusion[-1])
    diffusion.append(diffusion[-1])
    return diffusion, gates


def alternating(outer: str, inner: str, gate: str, fingers: int) -> tuple[list[str], list[str]]:
    """A plain transistor's row, outer net at the left end."""
    diffusion = [outer if i % 2 == 0 else inner for i in range(fingers + 1)]
    return diffusion, [gate] * fingers


def mirrored(nets: tuple[list[str], list[str]], swap: dict[str, str]) -> tuple[list[str], list[str]]:
    """The row that is the mirror image of another, with its nets swapped."""
    diffusion, gates = nets
    return [swap.get(n, n) for n in reversed(diffusion)], [swap.get(n, n) for n in reversed(gates)]


def devices_of(nets: tuple[list[str], list[str]]) -> list[tuple[str, str, str]]:
    """(drain, gate, source) of every finger, the left column taken as source."""
    diffusion, gates = nets
    return [(diffusion[i + 1], gate, diffusion[i]) for i, gate in enumerate(gates)]
