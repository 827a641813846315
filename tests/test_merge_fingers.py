# ============================================================================
# test_merge_fingers.py  Varactor fingers merged into RF-mode units
# ============================================================================
import pytest

from pudrin.merge_fingers import MergeError, device, merge, number
from pudrin.ngspice import ROOT

CASES = ROOT / "tests" / "cases"
EXTRACTED = (CASES / "magic_two_units.spice").read_text()
SCHEMATIC = (CASES / "schematic_two_units.spice").read_text()


def units_of(text):
    return [device(line) for line in text.splitlines() if device(line)]


def test_fingers_become_units_with_their_areas_shared():
    text, written = merge(EXTRACTED, SCHEMATIC)
    units = units_of(text)
    assert written == {(("p", "p"), "vmid", "vss", 300): 2}
    assert [name for name, _, _ in units] == ["xc1"]
    for _, nets, params in units:
        assert nets == ("p", "vmid", "p", "vss")
        assert (params["w"], params["l"], params["ng"], params["m"]) == ("2u", "0.3u", "2", "2")
        assert (params["rfmode"], params["pre_layout"]) == ("1", "0")
        assert number(params["as"]) == pytest.approx(0.75e-12)
        assert number(params["ad"]) == pytest.approx(0.55e-12)
        assert number(params["ps"]) == pytest.approx(7.04e-6)
        assert number(params["pd"]) == pytest.approx(4.09e-6)


def test_other_lines_kept_in_order():
    text, _ = merge(EXTRACTED, SCHEMATIC)
    lines = text.splitlines()
    assert [line for line in lines if not line.startswith("xc1 ")] == \
        [line for line in EXTRACTED.splitlines() if not line.startswith("X")]
    # the units stand where the first finger stood
    assert lines[2].startswith("xc1 ")


@pytest.mark.parametrize("extracted, schematic, says", [
    (EXTRACTED.replace("X3 p vmid", "*X3 p vmid"), SCHEMATIC, "3 fingers"),
    (EXTRACTED, SCHEMATIC.replace("m=2", "m=3"), "4 fingers"),
    (EXTRACTED.replace("w=1u l=0.3u pre_layout=0 rfmode=1\nX3", "w=0.9u l=0.3u pre_layout=0 rfmode=1\nX3"),
     SCHEMATIC, "w=0.9u"),
    (EXTRACTED.replace("X2 p vmid p vss", "X2 p p p vss"), SCHEMATIC, "no varactor"),
    (EXTRACTED, SCHEMATIC.replace("rfmode=1", "rfmode=0"), "no RF-mode varactor"),
    (EXTRACTED.replace("ps=7.00u", "ps=7.00u garbage"), SCHEMATIC, "unparsed"),
    (EXTRACTED.replace("as=0.744p", "as=0.7x4p"), SCHEMATIC, "not a number"),
    (EXTRACTED.replace("rfmode=1", "rfmode=0"), SCHEMATIC, "no extracted finger"),
])
def test_bad_inputs_fail(extracted, schematic, says):
    with pytest.raises(MergeError, match=says):
        merge(extracted, schematic)
