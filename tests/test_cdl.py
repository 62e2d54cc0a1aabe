# =============================================================================
# test_cdl.py  primitive device lines for the kit's LVS
# =============================================================================

import pathlib

import pytest

from layout import cdl

CASE = pathlib.Path(__file__).resolve().parent / "cases" / "cdl_cell.spice"


def test_devices_become_primitive_lines():
    lines = cdl.cdl(CASE).splitlines()
    assert lines[0] == ".subckt pair VDD VSS INP INN OUTP OUTN"
    assert lines[1:4] == ["MM1A OUTN INP tail VSS sg13_lv_nmos w=32u l=0.13u ng=4",
                          "RR1P VDD OUTP VSS rppd w=2u l=5.97u",
                          "CCN1 INP OUTP cap_cmim w=5.5u l=5.5u"]
    assert lines[-1] == ".ends pair"


def test_unknown_model_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(CASE.read_text().replace("rppd", "rhigh"))
    with pytest.raises(ValueError):
        cdl.cdl(path)


def test_two_subcircuits_fail(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(CASE.read_text() * 2)
    with pytest.raises(ValueError):
        cdl.cdl(path)


# ---------------------------------------------------------------- as the kit extracts the layout

DRAWN = {"dummies": [["M", 16.0, 0.13, 2], ["R", 1.0, 5.97]], "halves": ["XR1P"],
         "lengths": {"XR1P": 5.95}}


def test_layout_form_of_the_cell():
    lines = cdl.cdl(CASE, DRAWN, (12.5, 30.0)).splitlines()
    assert lines[1] == "MM1A OUTN INP tail sub! sg13_lv_nmos w=32u l=0.13u ng=4"
    assert lines[2:4] == ["RR1P_1 VDD OUTP sub! rppd w=1u l=5.95u",
                          "RR1P_2 VDD OUTP sub! rppd w=1u l=5.95u"]
    assert lines[4] == "CCN1 INP OUTP cap_cmim w=5.5u l=5.5u"
    assert lines[5:7] == ["MDUMMY1 VSS VSS VSS sub! sg13_lv_nmos w=16u l=0.13u ng=2",
                          "RDUMMY2 VSS VSS sub! rppd w=1u l=5.97u"]
    assert lines[7] == "RTAP VSS sub! ptap1 A=12.5p P=30u"


def test_cap_over_the_area_limit_becomes_squares(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(CASE.read_text().replace("w=5.5e-6 l=5.5e-6", "w=116e-6 l=116e-6"))
    caps = [line for line in cdl.cdl(path, DRAWN, (1.0, 4.0)).splitlines() if line.startswith("C")]
    assert caps == ["CCN1_%d INP OUTP cap_cmim w=66.975u l=66.975u" % index for index in (1, 2, 3)]


def test_layout_form_needs_the_tap():
    with pytest.raises(ValueError, match="tap"):
        cdl.cdl(CASE, DRAWN)


def test_bodies_on_two_nets_fail(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(CASE.read_text().replace("OUTP   VSS  rppd", "OUTP   VDD  rppd"))
    with pytest.raises(ValueError, match="2 nets"):
        cdl.cdl(path, DRAWN, (1.0, 4.0))


def tap_gds(path, nwell=False):
    gdstk = pytest.importorskip("gdstk")
    library = gdstk.Library("cell")
    cell = library.new_cell("pair")
    for layer in ((1, 0), (14, 0), (40, 0)):
        cell.add(gdstk.rectangle((0, 0), (10, 2), layer=layer[0], datatype=layer[1]))
    if nwell:
        cell.add(gdstk.rectangle((6, -1), (12, 3), layer=31, datatype=0))
    library.write_gds(str(path))
    return path


@pytest.mark.parametrize("nwell, area, perimeter", [(False, 20.0, 24.0), (True, 12.0, 16.0)])
def test_tie_size_of_a_drawn_tap(tmp_path, nwell, area, perimeter):
    pytest.importorskip("klayout.db")
    size = cdl.tie_size(str(tap_gds(tmp_path / "tap.gds", nwell)), "pair")
    assert size == pytest.approx((area, perimeter), abs=1e-6)


def test_tie_size_without_tap_or_cell_fails(tmp_path):
    pytest.importorskip("klayout.db")
    path = tap_gds(tmp_path / "tap.gds")
    with pytest.raises(ValueError, match="no cell"):
        cdl.tie_size(str(path), "other")
    gdstk = pytest.importorskip("gdstk")
    library = gdstk.Library("cell")
    library.new_cell("pair").add(gdstk.rectangle((0, 0), (1, 1), layer=8, datatype=0))
    library.write_gds(str(tmp_path / "bare.gds"))
    with pytest.raises(ValueError, match="no substrate tap"):
        cdl.tie_size(str(tmp_path / "bare.gds"), "pair")
