"""Primitive cells by parameter class"""

import klayout.db as db

from vinprim.layout import bitcell, mirrors, pairs, resistors, rings
from vinprim.primitives.params import (BitcellTile, CommonCentroidPair, CrossCoupledPair, GuardRing,
                                       InterdigitatedPair, Mirror, ResistorArray)

BUILDERS = {
    InterdigitatedPair: pairs.build,
    CommonCentroidPair: pairs.build,
    CrossCoupledPair: pairs.build,
    Mirror: mirrors.build,
    ResistorArray: resistors.build,
    GuardRing: rings.build,
    BitcellTile: bitcell.build,
}


def build(name: str, params, layout: db.Layout | None = None) -> tuple[db.Layout, db.Cell]:
    """The signed-off cell of any primitive, from its parameter object."""
    if type(params) not in BUILDERS:
        raise ValueError(f"params: no primitive generator for {type(params).__name__}")
    return BUILDERS[type(params)](name, params, layout)
