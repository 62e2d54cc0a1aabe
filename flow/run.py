#!/usr/bin/env python3
# =============================================================================
# run.py  sweep logic through OpenROAD, routing and slack
# =============================================================================

import argparse
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from measure import logic_reset  # noqa: E402

# ---------------------------------------------------------------- flow
FLOW_DIR      = pathlib.Path(__file__).resolve().parent
PROJECT_DIR   = FLOW_DIR.parent
CONFIG        = FLOW_DIR / "config.mk"
DESIGN        = "sweep_logic"
PLATFORM      = "ihp-sg13g2"
VARIANT       = "base"
WORK_FOLDERS  = ("logs", "objects", "reports", "results")
FLOW_LOG      = "flow.log"
FLOW_MINUTES  = 20
MOST_CORES    = 2
NETLIST       = PROJECT_DIR / "build" / "logic" / "sweep_logic.v"   # SYNTH_NETLIST_FILES of the config

# ---------------------------------------------------------------- reports
ROUTE_LOG     = "5_2_route.log"
FINAL_REPORT  = "6_finish.rpt"
FINAL_SDC     = "6_1_fill.sdc"           # the constraints the final report loads
PLACED        = "1_2_yosys.v"
ROUTED        = "6_final.v"
RESET_FOLDER  = "logic_reset_routed"
CORNERS       = ("slow", "fast")
DERATE        = {"early": 0.95, "late": 1.05}
CHECKS        = {"setup": "finish report_checks -path_delay max",
                 "hold":  "finish report_checks -path_delay min"}
RULE          = "=" * 74
DASHES        = "-" * 74


# ---------------------------------------------------------------- routing

def route_violations(text):
    """Violations left by the detailed router: the last count before it reports completion."""
    done = text.find("[INFO DRT-0198] Complete detail routing.")
    if done < 0:
        raise ValueError("the detailed router did not complete")
    counts = []
    for line in text[:done].splitlines():
        if "DRT-0199" in line:
            found = re.fullmatch(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*", line)
            if not found:
                raise ValueError(f"unreadable violation count '{line.strip()}'")
            counts.append(int(found[1]))
    if not counts:
        raise ValueError("the detailed router reported no violation count")
    return counts[-1]


# ---------------------------------------------------------------- timing

def sections(text):
    """{title: body} of a metrics report, whose sections are a rule, a title and a dashed line."""
    found = {}
    for block in text.split(RULE)[1:]:
        title, rule, body = block.lstrip("\n").partition("\n" + DASHES + "\n")
        if not rule:
            raise ValueError(f"the report section '{title.strip()[:60]}' has no dashed line")
        if title.strip() in found:
            raise ValueError(f"the report has two sections '{title.strip()}'")
        found[title.strip()] = body
    return found


def paths(body, what):
    """[(slack_ns, corner, startpoint, endpoint)] of a report_checks section."""
    blocks = re.split(r"^(?=Startpoint: )", body, flags=re.M)[1:]
    if not blocks:
        raise ValueError(f"no {what} paths in the final report")
    found = []
    for block in blocks:
        start = re.match(r"Startpoint: (\S+)", block)[1]
        end = re.search(r"^Endpoint: (\S+)", block, flags=re.M)
        corner = re.findall(r"^Corner: (\S+)\s*$", block, flags=re.M)
        slack = re.findall(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((?:MET|VIOLATED)\)\s*$", block, flags=re.M)
        if not end or len(corner) != 1 or len(slack) != 1:
            raise ValueError(f"unreadable {what} path from {start} in the final report")
        if corner[0] not in CORNERS:
            raise ValueError(f"the {what} path from {start} is timed at corner {corner[0]}, "
                             f"not at {' or '.join(CORNERS)}")
        found.append((float(slack[0]), corner[0], start, end[1]))
    return found


def worst_slacks(text):
    """{check: (slack_ns, corner, startpoint, endpoint)}, the worst path of each check over all corners."""
    found = sections(text)

    # The power section lists every corner loaded, including one that no worst path names.
    power = found.get("finish report_power", "")
    for corner in CORNERS:
        if not re.search(rf"^Corner: {corner}\s*$", power, flags=re.M):
            raise ValueError(f"the final report's power section has no {corner} corner")

    worst = {}
    for check, title in CHECKS.items():
        if title not in found:
            raise ValueError(f"the final report has no section '{title}'")
        worst[check] = min(paths(found[title], check))
    return worst


def check_derate(text):
    """The final constraints must carry the whole derate and no other."""
    found = {}
    for side, factor in re.findall(r"^set_timing_derate\s+-(\w+)\s+(\S+)\s*$", text, flags=re.M):
        if side in found:
            raise ValueError(f"two {side} derates in the final constraints")
        found[side] = float(factor)
    if re.search(r"^set_timing_derate\b(?!\s+-\w+\s+\S+\s*$)", text, flags=re.M):
        raise ValueError("a derate in the final constraints is not a plain early or late factor")
    if found != DERATE:
        raise ValueError(f"the final constraints derate by {found or 'nothing'}, not by {DERATE}")


# ---------------------------------------------------------------- figures

def measure(folder):
    folder = pathlib.Path(folder)
    logs = folder / "logs" / PLATFORM / DESIGN / VARIANT
    reports = folder / "reports" / PLATFORM / DESIGN / VARIANT
    results = folder / "results" / PLATFORM / DESIGN / VARIANT

    check_derate((results / FINAL_SDC).read_text())
    violations = route_violations((logs / ROUTE_LOG).read_text())
    worst = worst_slacks((reports / FINAL_REPORT).read_text())

    lines = [f"worst {check} {slack:.2f} ns at the {corner} corner, from {start} to {end}"
             for check, (slack, corner, start, end) in worst.items()]
    figures = {"route_violations": violations,
               "setup_slack_ns": worst["setup"][0],
               "hold_slack_ns": worst["hold"][0]}
    return figures, lines


def check_placed(folder, netlist=None):
    """The flow must have placed the mapped netlist of flow/synth.ys, not one of its own synthesis."""
    netlist = netlist or NETLIST
    results = pathlib.Path(folder) / "results" / PLATFORM / DESIGN / VARIANT
    placed = results / PLACED
    if not placed.is_file() or not pathlib.Path(netlist).is_file():
        raise OSError(f"{placed} or {netlist} is missing")
    if placed.read_bytes() != pathlib.Path(netlist).read_bytes():
        raise ValueError(f"the flow placed {placed}, which differs from {netlist}")


def routed_reset(folder):
    """The reset test of the mapped logic, run on the routed netlist."""
    results = pathlib.Path(folder) / "results" / PLATFORM / DESIGN / VARIANT
    work = pathlib.Path(folder) / RESET_FOLDER
    work.mkdir(exist_ok=True)
    figures, lines = logic_reset.figures(logic_reset.simulate(work, results / ROUTED))
    return {"routed_unknown_outputs": figures["unknown_outputs"]}, [f"routed netlist: {line}" for line in lines]


def run_flow(folder, cores):
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise OSError("FLOW_HOME must be set")
    if folder.is_relative_to(PROJECT_DIR) and not folder.is_relative_to(PROJECT_DIR / "build"):
        raise OSError(f"the flow's work folder {folder} must lie outside the source tree or under build")
    if not NETLIST.is_file():
        raise OSError(f"no mapped netlist {NETLIST}; make logic writes it")

    # A fresh run, because make would otherwise take an earlier run's results as up to date.
    for name in WORK_FOLDERS:
        shutil.rmtree(folder / name, ignore_errors=True)

    # Yosys's abc hangs on a long TMPDIR, so it is pointed at /tmp.
    environment = dict(os.environ, TMPDIR="/tmp")
    command = ["make", "-f", str(pathlib.Path(home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={folder}", f"FLOW_VARIANT={VARIANT}", f"NUM_CORES={cores}"]
    started = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        with open(folder / FLOW_LOG, "w") as log:
            done = subprocess.run(command, cwd=folder, env=environment, stdout=log, stderr=subprocess.STDOUT,
                                  timeout=FLOW_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise OSError(f"the flow took more than {FLOW_MINUTES} minutes, see {folder / FLOW_LOG}") from None
    if done.returncode != 0:
        raise OSError(f"the flow stopped with code {done.returncode}, see {folder / FLOW_LOG}")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    processor = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    return f"flow took {time.monotonic() - started:.0f} s of wall time and {processor:.0f} s of CPU time on {cores} cores"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 flow/run.py")
    parser.add_argument("--out", help="run folder when SIGNOFF_DIR is not set")
    parser.add_argument("--reports-only", action="store_true", help="read the reports of an earlier run")
    args = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR") or args.out
    if not folder:
        sys.exit("flow: SIGNOFF_DIR is not set and no --out was given")
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    cores = min(MOST_CORES, len(os.sched_getaffinity(0)))

    try:
        notes = [] if args.reports_only else [run_flow(folder, cores)]
        check_placed(folder)
        figures, lines = measure(folder)
        reset_figures, reset_lines = routed_reset(folder)
        figures.update(reset_figures)
        lines += reset_lines
    except (OSError, ValueError) as error:
        sys.exit(f"flow: {error}")
    for line in notes + lines:
        print(line)
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")


if __name__ == "__main__":
    main()
