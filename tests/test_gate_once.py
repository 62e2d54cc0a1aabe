# =============================================================================
# test_gate_once.py  netlist that counts the gate capacitance once
# =============================================================================

import math
import pathlib

import numpy as np
import pytest

from measure import gate_once, postamp
from tables import write_table

CASES = pathlib.Path(__file__).resolve().parent / "cases"
CELLS = (CASES / "gate_once_cells.spice").read_text()


def cell_lines(text, name="postamp"):
    start = text.index(f".subckt {name} ")
    end = text.index(f".ends {name}", start)
    return text[start:end].splitlines()


def capacitors(lines):
    return {line.split()[0] for line in lines if line.startswith("C")}


# ---------------------------------------------------------------- rewrite

def test_every_mos_goes_to_pre_layout_1():
    text, summary = gate_once.counted_once(CELLS)
    mos = [line for line in cell_lines(text) if "sg13_lv_nmos" in line]
    assert len(mos) == 2 and summary["devices"] == 2
    assert all(line.split().count("pre_layout=1") == 1 and "pre_layout=0" not in line for line in mos)
    assert all(line.split()[-1] == "pre_layout=1" for line in mos)
    assert "m=36" in mos[1]


def test_own_gate_couplings_go_in_either_order():
    text, summary = gate_once.counted_once(CELLS)
    # C0 is gate to own drain, C1 own source to gate, C4 IGM to VSS of the tail
    assert capacitors(cell_lines(text)) == {"C2", "C3", "C5"}
    assert summary["removed"] == 3
    assert summary["removed_fF"] == pytest.approx(16.0, rel=1e-9)


def test_other_cells_are_left_alone():
    text, _ = gate_once.counted_once(CELLS)
    assert cell_lines(text, "bias") == cell_lines(CELLS, "bias")
    assert "XN1 IGM IGM VSS VSS sg13_lv_nmos w=8u l=2u\n" in text


def test_a_device_without_pre_layout_gets_it():
    text, _ = gate_once.counted_once(CELLS.replace(" pre_layout=0 m=2", " m=2"))
    assert "w=8u l=0.13u m=2 pre_layout=1" in text


@pytest.mark.parametrize("spoil", [
    lambda text: text.replace(".subckt postamp", ".subckt other"),
    lambda text: text.replace("sg13_lv_nmos", "other_nmos", 2),
    lambda text: text.replace("C3 s2_n s2_t 7e-15", "C3 s2_n s2_t seven"),
    lambda text: text.replace("C3 s2_n s2_t 7e-15", "C3 s2_n 7e-15"),
    lambda text: text.replace("X2 VDD", "+ X2 VDD"),
])
def test_a_netlist_it_cannot_read_fails(spoil):
    with pytest.raises(ValueError):
        gate_once.counted_once(spoil(CELLS))


# ---------------------------------------------------------------- figures

FREQUENCY = np.logspace(5, math.log10(2e10), 214)


def write_ac(folder, pole_hz):
    s = 1j * FREQUENCY
    response = 300.0 * (s / 1e6) / (1 + s / 1e6) / (1 + s / pole_hz)
    write_table(folder / postamp.AC_TABLE, [("frequency", FREQUENCY), ("v(outp)", 0.5 * response),
                                            ("v(outn)", -0.5 * response)])
    write_table(folder / postamp.OP_TABLE, [("i(vsupa)", np.array([-3.4e-3])), ("i(vsubi)", np.array([-1.2e-4])),
                                            ("i(vsurs)", np.array([-5e-4]))])


@pytest.mark.parametrize("pole_hz", [300e6, 700e6])
def test_bandwidth_of_a_known_response(tmp_path, pole_hz):
    write_ac(tmp_path, pole_hz)
    figures, _ = gate_once.measure(tmp_path)
    assert figures["bw_mhz"] == pytest.approx(pole_hz / 1e6, rel=0.02)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(300), abs=0.05)


def test_missing_table_fails(tmp_path):
    write_ac(tmp_path, 700e6)
    (tmp_path / postamp.AC_TABLE).unlink()
    with pytest.raises(OSError):
        gate_once.measure(tmp_path)
