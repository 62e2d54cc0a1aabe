# =============================================================================
# test_cell_balance.py  P/N wiring balance of the RSSI and comparator
# =============================================================================

import subprocess
import sys

import pytest

from tests.test_results_table import ROOT

NETS = {
    "rssi": [("INP", "INN"), ("folp", "foln"), ("bufp", "bufn"), ("lpfap", "lpfan"),
             ("lpfp", "lpfn")],
    "comparator": [("INP", "INN"), ("left", "right")],
}


def netlist(path, cell, extra=(), skip=()):
    nets = [net for pair in NETS[cell] for net in pair if net not in skip]
    lines = [f".subckt {cell} VDD VSS"]
    lines += [f"Cw{k} x.{net} VSS 2e-15" for k, net in enumerate(nets)]
    lines += list(extra)
    lines.append(f".ends {cell}")
    path.write_text("\n".join(lines) + "\n")
    return path


def figures(cell, path):
    run = subprocess.run([sys.executable, str(ROOT / "layout" / f"{cell}.py"), "--balance", str(path)],
                         cwd=ROOT, capture_output=True, text=True)
    values = {}
    for line in run.stdout.splitlines():
        name, sep, text = line.partition(" = ")
        if sep:
            values[name] = float(text)
    return run.returncode, values


@pytest.mark.parametrize("cell", sorted(NETS))
def test_balanced_cell_reads_zero(tmp_path, cell):
    code, values = figures(cell, netlist(tmp_path / "a.spice", cell))
    assert code == 0
    assert values["pn_mismatch_ff"] == pytest.approx(0.0, abs=1e-3)
    assert values["wiring_ff"] == pytest.approx(4.0 * len(NETS[cell]), rel=1e-3)


@pytest.mark.parametrize("cell,net", [("rssi", "lpfp"), ("rssi", "lpfn"), ("comparator", "left"),
                                      ("comparator", "right")])
def test_extra_load_is_the_mismatch(tmp_path, cell, net):
    code, values = figures(cell, netlist(tmp_path / "a.spice", cell, [f"Cx {net} VSS 1.5f"]))
    assert code == 0
    assert values["pn_mismatch_ff"] == pytest.approx(1.5, rel=1e-3)


@pytest.mark.parametrize("cell", sorted(NETS))
def test_missing_net_fails(tmp_path, cell):
    skip = (NETS[cell][-1][1],)
    assert figures(cell, netlist(tmp_path / "a.spice", cell, skip=skip))[0] != 0


def test_garbled_capacitor_fails(tmp_path):
    path = netlist(tmp_path / "a.spice", "comparator", ["Cx left VSS 1e-15 2"])
    assert figures("comparator", path)[0] != 0


@pytest.mark.parametrize("cell,line", [("rssi", "Cx bufp bufn 1.2f"), ("rssi", "Cx lpfn lpfp 2.5f"),
                                       ("comparator", "Cx right left 3f")])
def test_coupling_is_printed_beside_the_balance(tmp_path, cell, line):
    code, values = figures(cell, netlist(tmp_path / "a.spice", cell, [line]))
    assert code == 0
    assert values["pn_coupling_ff"] == pytest.approx(float(line.split()[-1][:-1]), rel=1e-3)
    assert values["pn_mismatch_ff"] == pytest.approx(0.0, abs=1e-3)
