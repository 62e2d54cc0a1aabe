# =============================================================================
# test_cdl.py  schematic to CDL for the kit's KLayout LVS
# =============================================================================

import pytest

from layout.cdl import convert
from tests.test_results_table import ROOT

CASE = (ROOT / "tests" / "cases" / "cdl_cell.spice").read_text()


def lines(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line[0] in "MRC"}


def test_devices_become_m_r_and_c_lines():
    out = lines(convert(CASE, "cell"))
    assert sorted(out) == ["CCc", "MMn", "MMp", "RRb"]
    assert out["MMn"] == ["MMn", "OUT", "IN", "VSS", "VSS", "sg13_lv_nmos", "w=4u", "l=0.5u", "ng=2"]
    assert out["RRb"] == ["RRb", "IN", "VSS", "VSS", "rppd", "w=0.5u", "l=20u"]
    assert out["CCc"] == ["CCc", "OUT", "VSS", "cap_cmim", "w=9u", "l=9u"]


def test_continuation_keeps_fingers_and_multiplier():
    words = lines(convert(CASE, "cell"))["MMp"]
    assert words[1:5] == ["OUT", "IN", "VDD", "VDD"]
    assert "ng=4" in words and "m=2" in words
    assert not any(word.startswith(("as=", "ps=")) for word in words)


def test_only_the_named_subcircuit_is_written():
    text = convert(CASE, "cell")
    assert text.splitlines()[0] == ".SUBCKT cell VDD VSS IN OUT"
    assert text.splitlines()[-1] == ".ENDS cell"
    assert "RRa" not in text
    assert "RRa" in convert(CASE, "other")


@pytest.mark.parametrize("line", [
    "XCw OUT VSS cparasitic c=5f",
    "XMq OUT IN VSS sg13_lv_nmos w=1u l=1u",
    "XRq IN VSS rppd w=1u l=1u",
    "XMq OUT IN VSS VSS sg13_lv_nmos l=1u",
])
def test_unknown_or_short_device_fails(line):
    text = CASE.replace(".ends cell", line + "\n.ends cell")
    with pytest.raises(ValueError):
        convert(text, "cell")


def test_missing_subcircuit_fails():
    with pytest.raises(ValueError):
        convert(CASE, "nokit")


def test_unterminated_subcircuit_fails():
    with pytest.raises(ValueError):
        convert(CASE.replace(".ends cell", ""), "cell")
