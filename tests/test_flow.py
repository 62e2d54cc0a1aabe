# =============================================================================
# test_flow.py  routing and slack read from the flow's reports
# =============================================================================

import importlib.util
import pathlib
import shutil

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = pathlib.Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)


def case(name):
    return (CASES / name).read_text()


def run_folder(tmp_path, route=None, report=None, constraints=None):
    """A work folder laid out as the flow leaves it, from the cases or the texts given."""
    tail = pathlib.Path(run.PLATFORM, run.DESIGN, run.VARIANT)
    files = {pathlib.Path("logs") / tail / run.ROUTE_LOG: route or case("flow_route.log"),
             pathlib.Path("reports") / tail / run.FINAL_REPORT: report or case("flow_finish.rpt"),
             pathlib.Path("results") / tail / run.FINAL_SDC: constraints or case("flow_final.sdc")}
    for path, text in files.items():
        (tmp_path / path).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / path).write_text(text)
    return tmp_path


def set_slack(text, old, new):
    """The report with one path's slack line changed."""
    before = f"{old:>38}   slack (MET)"
    assert text.count(before) == 1
    state = "VIOLATED" if new.startswith("-") else "MET"
    return text.replace(before, f"{new:>38}   slack ({state})")


# ---------------------------------------------------------------- known answers

def test_figures_of_the_cases(tmp_path):
    figures, lines = run.measure(run_folder(tmp_path))
    assert figures == {"route_violations": 0, "setup_slack_ns": 24.18, "hold_slack_ns": 0.12}
    assert lines == ["worst setup 24.18 ns at the slow corner, from code[1]$_DFFE_PN1P_ to code[1]",
                     "worst hold 0.12 ns at the fast corner, from cmp_sync[0]$_DFF_PN0_ to cmp_sync[1]$_DFF_PN0_"]


def test_last_route_count_is_taken():
    text = case("flow_route.log")
    assert run.route_violations(text) == 0
    text = text.replace("Number of violations = 0.", "Number of violations = 3.")
    assert run.route_violations(text) == 3


def test_negative_slack_keeps_its_sign():
    text = set_slack(case("flow_finish.rpt"), "0.12", "-0.07")
    assert run.worst_slacks(text)["hold"][0] == -0.07


# ---------------------------------------------------------------- worst of the paths

def test_worst_setup_in_either_order():
    text = case("flow_finish.rpt")
    assert run.worst_slacks(text)["setup"][:2] == (24.18, "slow")
    worse_first = set_slack(text, "30.26", "20.5")
    assert run.worst_slacks(worse_first)["setup"][0] == 20.5


def test_worst_hold_in_either_order():
    text = case("flow_finish.rpt")
    assert run.worst_slacks(text)["hold"][:2] == (0.12, "fast")
    worse_first = set_slack(text, "0.12", "0.35")
    assert run.worst_slacks(worse_first)["hold"][0] == 0.22


def test_corner_of_the_worst_path_is_named():
    text = case("flow_finish.rpt").replace("Path Type: max\nCorner: slow", "Path Type: max\nCorner: fast")
    worst = run.worst_slacks(text)
    assert worst["setup"][1] == "fast"
    assert worst["hold"][1] == "fast"


def test_register_section_is_not_read():
    text = set_slack(case("flow_finish.rpt"), "29.77", "1.5")
    assert run.worst_slacks(text)["setup"][0] == 24.18


# ---------------------------------------------------------------- derate

def test_derate_of_the_case_passes():
    run.check_derate(case("flow_final.sdc"))


@pytest.mark.parametrize("old, new", [
    ("set_timing_derate -early 0.9500\n", ""),
    ("set_timing_derate -late 1.0500\n", ""),
    ("-early 0.9500", "-early 0.9000"),
    ("-late 1.0500", "-late 1.1000"),
    ("-early 0.9500", "-early 1.0500"),
    ("-late 1.0500\n", "-late 1.0500\nset_timing_derate -late 1.0500\n"),
    ("-late 1.0500", "-late -cell_delay 1.0500"),
])
def test_wrong_derate_fails(old, new):
    text = case("flow_final.sdc")
    assert old in text
    with pytest.raises(ValueError):
        run.check_derate(text.replace(old, new))


# ---------------------------------------------------------------- damaged reports

@pytest.mark.parametrize("old, new", [
    ("[INFO DRT-0198] Complete detail routing.\n", ""),
    ("Number of violations = 10.", "Number of violations = ten."),
    ("Number of violations = 0.", "Number of violations = zero."),
])
def test_damaged_route_log_fails(old, new):
    text = case("flow_route.log")
    assert old in text
    with pytest.raises(ValueError):
        run.route_violations(text.replace(old, new))


def test_route_log_without_counts_fails():
    text = "\n".join(line for line in case("flow_route.log").splitlines() if "DRT-0199" not in line)
    with pytest.raises(ValueError):
        run.route_violations(text)


@pytest.mark.parametrize("old, new", [
    ("finish report_checks -path_delay max\n", "finish report_checks -path_delay maximum\n"),
    ("finish report_checks -path_delay min\n", "finish report_checks -path_delay minimum\n"),
    ("Corner: fast\n\nFanout", "Corner: typical\n\nFanout"),
    ("Path Type: min\nCorner: fast\n", "Path Type: min\n"),
    ("0.22   slack (MET)", "0.22   slack"),
    ("24.18   slack (MET)", "24.1.8   slack (MET)"),
    ("Corner: fast\nGroup", "Group"),
    ("Corner: slow\nGroup", "Group"),
])
def test_damaged_report_fails(old, new):
    text = case("flow_finish.rpt")
    assert old in text
    with pytest.raises(ValueError):
        run.worst_slacks(text.replace(old, new, 1))


def test_section_without_paths_fails():
    text = case("flow_finish.rpt")
    start = text.index("finish report_checks -path_delay min")
    end = text.index("=" * 74, start)
    text = text[:start] + "finish report_checks -path_delay min\n" + "-" * 74 + "\nNo paths found.\n\n" + text[end:]
    with pytest.raises(ValueError, match="no hold paths"):
        run.worst_slacks(text)


def test_empty_report_fails():
    with pytest.raises(ValueError):
        run.worst_slacks("")


@pytest.mark.parametrize("folder", ["logs", "reports", "results"])
def test_missing_report_fails(tmp_path, folder):
    shutil.rmtree(run_folder(tmp_path) / folder)
    with pytest.raises(OSError):
        run.measure(tmp_path)


# ---------------------------------------------------------------- command

def placed(tmp_path, text="module sweep_logic;\nendmodule\n"):
    """The mapped netlist, and the flow's copy of it in the work folder."""
    netlist = tmp_path / "sweep_logic.v"
    netlist.write_text(text)
    copy = tmp_path / "results" / run.PLATFORM / run.DESIGN / run.VARIANT / run.PLACED
    copy.parent.mkdir(parents=True, exist_ok=True)
    copy.write_text(text)
    return netlist, copy


def test_reports_print_as_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    netlist, _ = placed(run_folder(tmp_path))
    monkeypatch.setattr(run, "NETLIST", netlist)
    monkeypatch.setattr(run, "routed_reset", lambda folder: ({"routed_unknown_outputs": 2}, ["routed netlist: seen"]))
    run.main(["--out", str(tmp_path), "--reports-only"])
    printed = capsys.readouterr().out.splitlines()
    assert printed[-4:] == ["route_violations = 0", "setup_slack_ns = 24.18", "hold_slack_ns = 0.12",
                            "routed_unknown_outputs = 2"]
    assert "routed netlist: seen" in printed


def test_placed_netlist_must_be_the_mapped_one(tmp_path):
    netlist, copy = placed(tmp_path)
    run.check_placed(tmp_path, netlist)
    copy.write_text("module sweep_logic;\n  wire extra;\nendmodule\n")
    with pytest.raises(ValueError, match="differs"):
        run.check_placed(tmp_path, netlist)
    copy.unlink()
    with pytest.raises(OSError, match="missing"):
        run.check_placed(tmp_path, netlist)


def test_missing_placed_netlist_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    netlist, copy = placed(run_folder(tmp_path))
    copy.unlink()
    monkeypatch.setattr(run, "NETLIST", netlist)
    with pytest.raises(SystemExit) as stop:
        run.main(["--out", str(tmp_path), "--reports-only"])
    assert stop.value.code not in (0, None)
    assert " = " not in capsys.readouterr().out


def test_missing_report_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit) as stop:
        run.main(["--out", str(tmp_path), "--reports-only"])
    assert stop.value.code not in (0, None)
    assert " = " not in capsys.readouterr().out


def test_work_folder_in_the_source_tree_is_refused(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(OSError, match="source tree"):
        run.run_flow(ROOT / "flow" / "work", 1)


def test_missing_flow_home_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(OSError, match="FLOW_HOME"):
        run.run_flow(tmp_path, 1)
