# =============================================================================
# test_wire_balance.py  P and N wiring capacitance of the drawn chain
# =============================================================================

import subprocess
import sys

import pytest

from tests.test_results_table import ROOT

SCRIPT = ROOT / "layout" / "postamp.py"
CHAIN = [("inp_g", "inn_g"), ("s1_n", "s1_p"), ("s2_n", "s2_p"), ("s3_n", "s3_p"),
         ("s4_n", "s4_p"), ("s5_n", "s5_p"), ("OUTN", "OUTP")]


def netlist(path, extra=None, skip=()):
    """Every chain net with 10 fF to ground, plus extra capacitors."""
    lines = [".subckt postamp VDD VSS INP INN OUTP OUTN IGM IOUT OFFP OFFN FBP FBN"]
    nets = [net for pair in CHAIN for net in pair if net not in skip]
    lines += [f"Cw{k} {net} VSS 1e-14" for k, net in enumerate(nets)]
    lines += extra or []
    lines.append(".ends postamp")
    path.write_text("\n".join(lines) + "\n")
    return path


def figures(path):
    run = subprocess.run([sys.executable, str(SCRIPT), "--balance", str(path)], cwd=ROOT,
                         capture_output=True, text=True)
    values = {}
    for line in run.stdout.splitlines():
        name, sep, text = line.partition(" = ")
        if sep:
            values[name] = float(text)
    return run.returncode, values


def test_balanced_chain_reads_zero(tmp_path):
    code, values = figures(netlist(tmp_path / "a.spice"))
    assert code == 0
    assert values["pn_mismatch_ff"] == pytest.approx(0.0, abs=1e-3)
    assert values["chain_wiring_ff"] == pytest.approx(140.0, rel=1e-3)


@pytest.mark.parametrize("net", ["s3_p", "s3_n"])
def test_extra_load_on_either_side_is_the_mismatch(tmp_path, net):
    code, values = figures(netlist(tmp_path / "a.spice", [f"Cx {net} VSS 2.5f"]))
    assert code == 0
    assert values["pn_mismatch_ff"] == pytest.approx(2.5, rel=1e-3)


def test_coupling_between_p_and_n_counts_on_both(tmp_path):
    code, values = figures(netlist(tmp_path / "a.spice", ["Cx s2_p s2_n 3e-15"]))
    assert values["pn_mismatch_ff"] == pytest.approx(0.0, abs=1e-3)
    assert values["chain_wiring_ff"] == pytest.approx(146.0, rel=1e-3)


def test_net_without_capacitance_fails(tmp_path):
    assert figures(netlist(tmp_path / "a.spice", skip=("s4_p",)))[0] != 0


@pytest.mark.parametrize("line", ["Cx s2_p VSS lots", "Cx s2_p VSS 3e-15 4"])
def test_garbled_capacitor_fails(tmp_path, line):
    assert figures(netlist(tmp_path / "a.spice", [line]))[0] != 0


def test_missing_netlist_fails(tmp_path):
    assert figures(tmp_path / "absent.spice")[0] != 0


# ---------------------------------------------------------------- P-N coupling

@pytest.mark.parametrize("line", ["Cx s2_p s2_n 3e-15", "Cx s2_n s2_p 3e-15"])
def test_coupling_is_read_in_either_order(tmp_path, line):
    code, values = figures(netlist(tmp_path / "a.spice", [line, "Cy s4_n s4_p 1e-15"]))
    assert code == 0
    assert values["pn_coupling_ff"] == pytest.approx(3.0, rel=1e-3)


def test_coupling_to_another_stage_does_not_count(tmp_path):
    code, values = figures(netlist(tmp_path / "a.spice", ["Cx s2_p s3_n 5e-15", "Cy s1_p s1_n 0.5f"]))
    assert code == 0
    assert values["pn_coupling_ff"] == pytest.approx(0.5, rel=1e-3)


def test_unreadable_coupling_fails(tmp_path):
    assert figures(netlist(tmp_path / "a.spice", ["Cx s2_p s2_n"]))[0] != 0
