"""Stand-in runs of the benches"""

import re

# The same .spiceinit lines that signoff writes for this project
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def compose(deck: str, title: str, vdd: float, params: dict[str, float] | None = None) -> str:
    """Put the header that signoff would write in front of the deck's body."""
    lines = deck.splitlines()
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    header = [f"* {title}", ".temp 27", f".param vdd={vdd}"]
    header += [f".param {name}={value}" for name, value in (params or {}).items()]
    header.append(".include cells.spice")
    return "\n".join(header + body + [".end", ""])


def figures(text: str) -> dict[str, float]:
    """Every 'name = number' line of a run's output."""
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values
