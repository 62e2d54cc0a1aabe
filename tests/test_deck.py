# =============================================================================
# test_deck.py  run decks of the command benches
# =============================================================================

import shutil

import pytest

from measure import deck

BENCH = """bench title
.include part.inc
Vdd vdd 0 1.2
.control
wrdata table.txt v(vdd)
.endc
.end
"""


def bench_folder(tmp_path, text=BENCH):
    folder = tmp_path / "benches"
    folder.mkdir()
    (folder / "part.inc").write_text("R1 vdd 0 1k\n")
    (folder / "bench.spice").write_text(text)
    return folder / "bench.spice"


# ---------------------------------------------------------------- assembly

def test_assembly_orders_header_cells_and_body(tmp_path):
    template = bench_folder(tmp_path)
    text = deck.assemble(template, "/kit/header.spice", "/run/cells.spice", cells="Xextra a b thing",
                         settings=["set sigma = 1e-4"])
    lines = text.splitlines()
    assert lines[:4] == ["bench title", ".include /kit/header.spice", ".include /run/cells.spice",
                         "Xextra a b thing"]
    assert f".include {template.parent.resolve() / 'part.inc'}" in lines
    assert lines[lines.index(".control") + 1] == "set sigma = 1e-4"
    assert lines.index(".control") < lines.index("wrdata table.txt v(vdd)")


def test_absolute_include_is_kept(tmp_path):
    template = bench_folder(tmp_path, BENCH.replace(".include part.inc", ".include /opt/elsewhere.inc"))
    assert ".include /opt/elsewhere.inc" in deck.assemble(template, "h", "n").splitlines()


def test_missing_include_fails(tmp_path):
    template = bench_folder(tmp_path, BENCH.replace("part.inc", "gone.inc"))
    with pytest.raises(ValueError, match="gone.inc"):
        deck.assemble(template, "h", "n")


def test_settings_need_one_control_block(tmp_path):
    template = bench_folder(tmp_path, BENCH.replace(".end\n", ".control\n.endc\n.end\n"))
    with pytest.raises(ValueError, match="2 control blocks"):
        deck.assemble(template, "h", "n", settings=["set a = 1"])
    template.write_text(BENCH.replace(".control\n", "").replace(".endc\n", ""))
    with pytest.raises(ValueError, match="0 control blocks"):
        deck.assemble(template, "h", "n", settings=["set a = 1"])


def test_empty_deck_fails(tmp_path):
    template = bench_folder(tmp_path, "title only\n")
    with pytest.raises(ValueError, match="empty"):
        deck.assemble(template, "h", "n")


def test_kit_files_must_be_set(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    with pytest.raises(OSError, match="SIGNOFF_HEADER"):
        deck.kit_files()


# ---------------------------------------------------------------- runs

def ngspice_present():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")


RUNNABLE = """runnable
V1 a 0 dc 0.25
R1 a 0 1k
.control
op
wrdata out.txt v(a)
.endc
.end
"""


def test_run_writes_its_table(tmp_path):
    ngspice_present()
    (tmp_path / "out.txt").write_text("stale\n")
    deck.run(tmp_path, "probe", RUNNABLE, tables=("out.txt",))
    assert "2.5" in (tmp_path / "out.txt").read_text()
    assert (tmp_path / "probe.sp").read_text() == RUNNABLE
    assert (tmp_path / "probe.log").is_file()


def test_run_without_its_table_fails(tmp_path):
    ngspice_present()
    (tmp_path / "other.txt").write_text("stale\n")
    with pytest.raises(OSError, match="other.txt"):
        deck.run(tmp_path, "probe", RUNNABLE, tables=("other.txt",))


def test_run_with_an_error_fails(tmp_path):
    ngspice_present()
    broken = RUNNABLE.replace("R1 a 0 1k", "X1 a 0 nosuchcell")
    with pytest.raises(OSError):
        deck.run(tmp_path, "probe", broken, tables=("out.txt",))
