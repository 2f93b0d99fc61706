import pytest

from dalgrid import tech


def test_kit_loads_by_name():
    kit = tech.load("ihp-sg13g2")
    assert kit.gds("TopMetal1") == (126, 0)
    assert kit.gds("Metal3", "pin") == (30, 2)


def test_other_kit_refused():
    with pytest.raises(ValueError, match="unknown kit 'nokit'"):
        tech.load("nokit")


def test_unknown_layer_refused():
    with pytest.raises(KeyError, match="Poly9"):
        tech.load("ihp-sg13g2").gds("Poly9")


def test_bus_grid_on_platform_pitch():
    grid = tech.load("ihp-sg13g2").routing_grid("bus", vertical_offset=240, horizontal_pitch=210)
    assert grid.vgrid.phy2abs(240 + 3 * 480) == 3
    assert grid.hgrid.phy2abs(-1050) == -5
