"""Column periphery layouts"""


def build(name: str, params):
    raise ValueError(f"periphery: no column layout for {name!r}")
