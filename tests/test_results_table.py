# =============================================================================
# test_results_table.py  README results table on a small values file
# =============================================================================

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "doc" / "results_table.py"
CASES = ROOT / "tests" / "cases"
CASE = CASES / "values_small.csv"


def table(values, *options):
    run = subprocess.run([sys.executable, str(SCRIPT), str(values), *options], cwd=ROOT,
                         capture_output=True, text=True)
    return run.returncode, run.stdout


def row(text, name):
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if cells[0] == name:
            return cells
    raise AssertionError(f"no row {name}")


def test_values_land_in_their_corner():
    code, text = table(CASE)
    assert code == 0
    gain = row(text, "postamp_gain")
    assert gain[2:4] == ["51.5", "50.5"]
    assert gain[4:6] == ["not run", "not run"]


def test_samples_give_their_range_in_either_order():
    # tt lists the high sample first and ss_hot the low one first.
    code, text = table(CASE)
    trip = row(text, "trip_level")
    assert trip[2] == "170 to 210"
    assert trip[3] == "160 to 200"


def test_typical_only_row_is_not_judged_elsewhere():
    code, text = table(CASE)
    power = row(text, "power")
    assert power[2] == "5.5"
    assert power[3:6] == ["-", "-", "-"]


def test_values_outside_the_limit_are_marked_on_either_side():
    # tt misses the trip window above with its first sample, ss_hot below with its second.
    code, text = table(CASES / "values_missed.csv")
    assert code == 0
    assert row(text, "postamp_gain")[2:4] == ["49.5 (missed)", "50.5"]
    assert row(text, "trip_level")[2:4] == ["190 to 230 (missed)", "140 to 190 (missed)"]
    assert row(text, "trip_level")[4] == "not run"


def test_corners_come_from_the_configuration():
    code, text = table(CASES / "values_crossed.csv", "--config", "tests/cases/crossed_small.toml")
    assert code == 0
    assert text.splitlines()[0] == "| Row | Limit | ss_bcs_1v08_125 | tt_1v32 | Netlist |"
    assert row(text, "x_postamp_gain")[2:4] == ["48.76 (missed)", "52.1"]


def test_locked_corner_is_unknown_to_a_crossed_configuration():
    assert table(CASE, "--config", "tests/cases/crossed_small.toml")[0] != 0


def test_row_without_values_is_not_built():
    code, text = table(CASE)
    assert row(text, "logic_reset")[-1] == "not built"


@pytest.mark.parametrize("content", ["", "row,where,value,unit,netlist\n",
                                     "row,where,value,unit,netlist\npower,tt,five,mW,schematic\n",
                                     "row,where,value,unit,netlist\npower,typical,5.5,mW,schematic\n",
                                     "row,where,value,unit,netlist\ntrip_level,tt sampel 1,190,mVpp,schematic\n",
                                     "row,where,value,unit,netlist\npowr,tt,5.5,mW,schematic\n"])
def test_empty_garbled_or_unknown_values_fail(tmp_path, content):
    values = tmp_path / "values.csv"
    values.write_text(content)
    assert table(values)[0] != 0


def test_missing_values_fail(tmp_path):
    assert table(tmp_path / "absent.csv")[0] != 0


def test_netlist_follows_the_bench():
    code, text = table(CASE)
    assert row(text, "postamp_gain")[-1] == "extracted"
    assert row(text, "trip_level")[-1] == "extracted"
    assert row(text, "power")[-1] == "transistors, post-amplifier, RSSI and comparator extracted"


def test_netlist_option_names_every_built_row():
    code, text = table(CASE, "--netlist", "extracted with wire resistance")
    assert code == 0
    assert row(text, "postamp_gain")[-1] == "extracted with wire resistance"
    assert row(text, "trip_level")[-1] == "extracted with wire resistance"


def test_rst_table_holds_the_same_cells():
    code, text = table(CASE, "--format", "rst")
    assert code == 0
    assert text.startswith(".. list-table::")
    assert "   * - trip_level\n     - 150 to 220 mVpp\n     - 170 to 210\n     - 160 to 200\n" in text


def test_row_of_an_unknown_bench_fails(tmp_path):
    config = tmp_path / "unknown.toml"
    config.write_text((CASES / "crossed_small.toml").read_text().replace("postamp_ac.gain_db", "postamp_dc.gain_db"))
    assert table(CASES / "values_crossed.csv", "--config", str(config))[0] != 0
