"""Tail block placement of the clock inverter and the isolation driver"""

import dataclasses

import pytest

from vinprim import tech
from vinprim.layout import comparator
from vinprim.layout.wiring import STRIP_WIDTH
from vinprim.sizes import COMPARATOR, Mos

JOIN = STRIP_WIDTH + tech.rule("m1.2")


def tail_block(track_fingers: int):
    print(f"drawing the comparator with a track switch of {track_fingers} fingers")
    sizes = dataclasses.replace(COMPARATOR, track=Mos(finger_width=1.25, length=0.15, fingers=track_fingers))
    generator = comparator.ComparatorLayout(sizes)
    generator.build()
    return generator.placed


@pytest.mark.parametrize("fingers", [4, 8])
def test_inverter_vss_column_meets_the_mirror(fingers):
    # Four fingers place the inverter by the mirror's column, eight by the switch row
    placed = tail_block(fingers)
    inverter, mirror = placed["inverter_n"], placed["mirror"]
    right = inverter.column(len(inverter.row.diffusion_nets) - 1)
    left = mirror.column(0)
    print(f"inverter's vss column at {right:.3f} um, mirror's at {left:.3f} um")
    assert 0 <= left - right < JOIN


@pytest.mark.parametrize("fingers", [4, 8])
def test_driver_mirrors_the_inverter(fingers):
    placed = tail_block(fingers)
    inverter, driver = placed["inverter_n"], placed["driver_n"]
    assert driver.x == pytest.approx(-(inverter.x + inverter.row.width), abs=tech.GRID)


def test_wide_switch_row_keeps_the_inverter_clear():
    # Twelve fingers push the inverter past the mirror's column, so the switch row sets it
    placed = tail_block(12)
    inverter, switches = placed["inverter_n"], placed["switches"]
    gap = switches.x - (inverter.x + inverter.row.width)
    print(f"gap between the inverter and the switch row {gap:.3f} um")
    assert gap == pytest.approx(comparator.INVERTER_GAP, abs=tech.GRID)
