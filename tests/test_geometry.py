import pytest

from sahmir.geometry import Box, bounding, centered, nm_to_um, um


@pytest.mark.parametrize("value, nanometres", [
    (0.005, 5),
    ("10", 10_000),
    (0.13, 130),
    ("1.5", 1500),
    (0, 0),
])
def test_um_converts(value, nanometres):
    assert um(value) == nanometres


@pytest.mark.parametrize("value", [0.0012, 0.003, "0.0101"])
def test_um_refuses_off_grid(value):
    with pytest.raises(ValueError, match="nanometres|grid"):
        um(value)


@pytest.mark.parametrize("value", ["ten", None, "nan", "inf", "", float("nan"), True, "1_000", " 2 ", "2u"])
def test_um_refuses_garbled_input(value):
    with pytest.raises(ValueError):
        um(value)


@pytest.mark.parametrize("nanometres, text", [(10_000, "10"), (150, "0.15"), (1500, "1.5"), (130, "0.13"), (0, "0")])
def test_nm_to_um(nanometres, text):
    assert nm_to_um(nanometres) == text


def test_box_refuses_negative_size():
    with pytest.raises(ValueError, match="negative size"):
        Box(10, 0, 0, 10)
    with pytest.raises(ValueError, match="negative size"):
        Box(0, 10, 10, 0)


@pytest.mark.parametrize("corners, field", [
    ((0.0, 0, 10, 10), "left"),
    ((0, 0, "10", 10), "right"),
    ((0, None, 10, 10), "bottom"),
])
def test_box_refuses_non_integer(corners, field):
    with pytest.raises(TypeError, match=field):
        Box(*corners)


def test_box_refuses_bool():
    with pytest.raises(TypeError):
        Box(0, 0, True, 10)


def test_box_size_and_center():
    box = Box(0, 0, 100, 50)
    assert (box.width, box.height) == (100, 50)
    assert box.center == (50, 25)
    assert Box(-10, -10, 5, 5).center == (-3, -3)


def test_box_moved():
    assert Box(0, 0, 100, 50).moved(5, -10) == Box(5, -10, 105, 40)


def test_box_enlarged():
    box = Box(0, 0, 100, 50)
    assert box.enlarged(10) == Box(-10, -10, 110, 60)
    assert box.enlarged(10, 20) == Box(-10, -20, 110, 70)
    assert box.enlarged(-20) == Box(20, 20, 80, 30)


def test_box_union():
    assert Box(0, 0, 100, 50).union(Box(50, -20, 200, 10)) == Box(0, -20, 200, 50)


def test_box_contains():
    outer = Box(0, 0, 100, 100)
    assert outer.contains(Box(10, 10, 90, 90))
    assert outer.contains(outer)
    assert not outer.contains(Box(50, 50, 150, 90))
    assert not Box(10, 10, 90, 90).contains(outer)


def test_box_on_grid():
    assert Box(0, 0, 5, 10).on_grid()
    assert not Box(0, 0, 7, 10).on_grid()


def test_centered():
    assert centered(0, 0, 300, 200) == Box(-150, -100, 150, 100)


def test_bounding_takes_the_extremes_in_any_order():
    low, high = Box(0, 10, 50, 20), Box(30, -5, 80, 15)
    assert bounding([low, high]) == bounding([high, low]) == Box(0, -5, 80, 20)
    assert bounding(iter([low])) == low


def test_bounding_refuses_nothing():
    with pytest.raises(ValueError, match="no box to bound"):
        bounding([])
