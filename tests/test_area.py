"""Area estimate tests"""

from pathlib import Path

import pytest

from noa_design import area

CASES = Path(__file__).parent / "cases"


def subcircuits(*names):
    return area.read_subcircuits((CASES / name).read_text() for name in names)


# Sum a known hierarchy
def test_block_area_known():
    print("area: two leaves of 26 + 600 + 200 um2")
    blocks = subcircuits("area_small.spice")
    assert area.block_area(blocks, "leaf") == pytest.approx(20 + 6 + 600 + 200)
    assert area.block_area(blocks, "top") == pytest.approx(2 * 826)


def test_repeated_leaf_accepted():
    print("area: the same leaf read twice counts once")
    blocks = subcircuits("area_small.spice", "area_small.spice")
    assert area.block_area(blocks, "top") == pytest.approx(2 * 826)


def test_differing_leaf_fails():
    print("area: a leaf defined twice, differently, must fail")
    text = (CASES / "area_small.spice").read_text()
    with pytest.raises(ValueError, match="differently"):
        area.read_subcircuits([text, text.replace("w=10u", "w=20u")])


def test_unknown_model_fails():
    print("area: a device with no area rule must fail")
    with pytest.raises(ValueError, match="unknown model"):
        area.block_area(subcircuits("area_unknown_model.spice"), "top")


def test_missing_block_fails():
    print("area: a missing subcircuit must fail")
    with pytest.raises(ValueError, match="missing"):
        area.block_area(subcircuits("area_small.spice"), "noa_vitals")


def test_garbled_size_fails():
    print("area: a garbled size must fail")
    with pytest.raises(ValueError, match="unreadable"):
        area.read_size("10x")


def test_bare_area_read_as_square_metres():
    print("area: a bare 2.5e-11 diffusion area is 25 um2, a bare 20e-6 length 20 um")
    assert area.read_size("2.5e-11", 2) == pytest.approx(25)
    assert area.read_size("20e-6") == pytest.approx(20)


# Read the drawn area
def test_drawn_core_area(tmp_path):
    print("area: the core's figure from a report")
    report = tmp_path / "report.json"
    report.write_text('{"figures": {"noa_diffamp.area_um2": 42137.783}}')
    assert area.drawn_core_area(report) == pytest.approx(42137.783)


def test_drawn_core_area_missing_fails(tmp_path):
    print("area: a report without the core's figure must fail")
    report = tmp_path / "report.json"
    report.write_text('{"figures": {}}')
    with pytest.raises(ValueError, match="no figure"):
        area.drawn_core_area(report)
