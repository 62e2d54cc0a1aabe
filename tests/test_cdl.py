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
