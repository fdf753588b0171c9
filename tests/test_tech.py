"""Rule table tests"""

import pytest

from vinprim import tech


def test_rule_values_by_kit_name():
    print("looking up poly.1a and licon.5a")
    assert tech.rule("poly.1a") == 0.15
    assert tech.rule("licon.5a") == 0.04


def test_rule_for_another_kit_fails():
    print("looking up poly.1a for nokit")
    with pytest.raises(ValueError, match="kit"):
        tech.rule("poly.1a", kit="nokit")


def test_layer_for_another_kit_fails():
    with pytest.raises(ValueError, match="kit"):
        tech.layer("poly", kit="nokit")


def test_unknown_rule_fails():
    with pytest.raises(ValueError, match="poly.99"):
        tech.rule("poly.99")


def test_unknown_layer_fails():
    with pytest.raises(ValueError, match="polysilicon"):
        tech.layer("polysilicon")


def test_grid():
    print("checking the 5 nm grid")
    assert tech.on_grid(0.155)
    assert not tech.on_grid(0.152)
    assert tech.snap(0.1524) == 0.15
