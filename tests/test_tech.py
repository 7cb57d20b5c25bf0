"""Grid and rule tests."""

import math

import pytest

from regsyn import tech


def test_snap_rounds_to_the_5nm_grid():
    assert tech.snap(1.0) == 1000
    assert tech.snap(0.123) == 125
    assert tech.snap(0.1219) == 120
    assert tech.snap(-0.0126) == -15


def test_snap_refuses_a_number_that_is_not_finite():
    with pytest.raises(ValueError):
        tech.snap(math.nan)
    with pytest.raises(ValueError):
        tech.snap(math.inf)


def test_snap_down_and_up_take_the_grid_point_on_their_side():
    for value, down, up in ((290, 290, 290), (291, 290, 295), (294, 290, 295), (-1, -5, 0), (-5.5, -10, -5)):
        print(f"{value} nm: down {tech.snap_down(value)}, up {tech.snap_up(value)}")
        assert tech.snap_down(value) == down
        assert tech.snap_up(value) == up


def test_on_grid_just_past_a_grid_point():
    assert tech.on_grid(290)
    assert not tech.on_grid(291)
    assert not tech.on_grid(289)


def test_every_rule_is_on_the_grid():
    tech.check_rules()
    for name, value in tech.RULES.items():
        if not name.endswith("_area"):
            assert value % tech.GRID == 0, name


def test_an_off_grid_rule_is_refused(monkeypatch):
    monkeypatch.setitem(tech.RULES, "li_width", 171)
    with pytest.raises(ValueError, match="li_width"):
        tech.check_rules()
