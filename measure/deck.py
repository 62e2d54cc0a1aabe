# =============================================================================
# deck.py  run decks of the command benches
# =============================================================================

import argparse
import os
import pathlib
import re
import subprocess

from measure import post

INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", flags=re.I)


def kit_files():
    """The kit header and the cell netlist that signoff gives a command bench."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise OSError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    return pathlib.Path(header).resolve(), pathlib.Path(netlist).resolve()


def assemble(template, header, netlist, cells="", settings=()):
    """A bench deck made runnable from any folder.

    The kit header and the netlist come first, then any extra cells, then the
    bench body with its includes by absolute path. The settings are control
    lines placed at the top of the control block.
    """
    template = pathlib.Path(template)
    lines = template.read_text().splitlines()
    if len(lines) < 2:
        raise ValueError(f"{template}: the bench deck is empty")

    body = []
    for line in lines[1:]:
        found = INCLUDE.match(line)
        if found and not os.path.isabs(found.group(1)):
            path = (template.parent / found.group(1)).resolve()
            if not path.is_file():
                raise ValueError(f"{template}: no file {found.group(1)} beside the deck")
            line = f".include {path}"
        body.append(line)

    if settings:
        starts = [index for index, line in enumerate(body) if line.strip().lower() == ".control"]
        if len(starts) != 1:
            raise ValueError(f"{template}: {len(starts)} control blocks, one was expected")
        body[starts[0] + 1:starts[0] + 1] = list(settings)

    head = [lines[0], f".include {header}", f".include {netlist}"]
    if cells:
        head.append(cells.rstrip("\n"))
    return "\n".join(head + body) + "\n"


def run(folder, name, text, tables=()):
    """Write the deck as NAME.sp in folder and run it, its log in NAME.log.

    The tables it writes are removed first, so that a run that stops early
    leaves none behind.
    """
    folder = pathlib.Path(folder)
    for table in tables:
        (folder / table).unlink(missing_ok=True)
    (folder / f"{name}.sp").write_text(text)
    log_path = folder / f"{name}.log"
    with open(log_path, "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise OSError(f"ngspice stopped with code {done.returncode}, see {log_path}")
    if re.search(r"^\s*error", log_path.read_text(), flags=re.M | re.I):
        raise OSError(f"ngspice reported an error, see {log_path}")
    missing = [table for table in tables if not (folder / table).is_file()]
    if missing:
        raise OSError(f"ngspice wrote no {', '.join(missing)}, see {log_path}")


def command(name, module, simulate, measure, argv=None):
    """Simulate in SIGNOFF_DIR, or with --tables-only only measure, and publish the figures.

    simulate may return lines to print ahead of the measurement's own.
    """
    parser = argparse.ArgumentParser(prog=f"python3 -m measure.{module}")
    parser.add_argument("--tables-only", action="store_true",
                        help="measure the tables already in SIGNOFF_DIR without simulating")
    args = parser.parse_args(argv)
    folder = post.run_folder(name)

    def compute():
        notes = [] if args.tables_only else (simulate(folder) or [])
        figures, lines = measure(folder)
        return figures, list(notes) + lines

    post.publish(name, compute)
