"""Port logic layouts"""


def build(name: str, params):
    raise ValueError(f"periphery: no port logic layout for {name!r}")
