# =============================================================================
# kit.py  corners and ngspice runner for the sizing tables
# =============================================================================

import csv
import os
import pathlib
import shutil
import subprocess

KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"

# name: (MOS section, supply, temperature)
CORNERS = {
    "tt":      ("mos_tt", 1.20, 27),
    "ss_hot":  ("mos_ss", 1.08, 125),
    "ss_cold": ("mos_ss", 1.08, -40),
    "ff_cold": ("mos_ff", 1.32, -40),
}


def header(corner):
    section, vdd, temp = CORNERS[corner]
    return "\n".join([
        f".lib {MODELS}/cornerMOSlv.lib {section}",
        f".temp {temp}",
        f".param vdd={vdd}",
        ".option reltol=1e-4",
    ])


def run(deck_text, folder):
    """Run one deck in its own folder with the kit's .spiceinit; fail on any ngspice error."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(KIT / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck_text)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parent), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env,
                          capture_output=True, text=True, timeout=600)
    log = done.stdout + done.stderr
    (folder / "deck.log").write_text(log)
    if done.returncode != 0 or "Error" in log:
        raise RuntimeError(f"ngspice failed in {folder}; see deck.log")
    return log


def read_table(path):
    """wrdata output written with wr_singlescale and wr_vecnames: name -> list of floats."""
    lines = pathlib.Path(path).read_text().split("\n")
    names = lines[0].split()
    columns = {name: [] for name in names}
    for line in lines[1:]:
        if line.strip():
            for name, value in zip(names, line.split()):
                columns[name].append(float(value))
    if not columns or not all(len(values) for values in columns.values()):
        raise ValueError(f"{path}: no data")
    return columns


def write_csv(path, rows, digits):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.{digits}g}" for key, value in row.items()})
