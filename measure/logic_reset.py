# =============================================================================
# logic_reset.py  unknown outputs of the mapped logic after reset
# =============================================================================

import argparse
import os
import pathlib
import re
import subprocess
import sys

from measure import post

# ---------------------------------------------------------------- bench files
ROOT         = pathlib.Path(__file__).resolve().parents[1]
TESTBENCH    = ROOT / "benches" / "logic_reset_tb.sv"
NETLIST      = ROOT / "build" / "logic" / "sweep_logic.v"
CELL_MODELS  = pathlib.Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog")
CELL_FILES   = ("sg13g2_stdcell.v", "sg13g2_udp.v")
PROGRAM      = "logic_reset.vvp"
COMPILE_LOG  = "logic_reset_compile.log"
RUN_LOG      = "logic_reset_run.log"
COMPILE_S    = 120
RUN_S        = 300

# ---------------------------------------------------------------- samples
COPIES       = ("low", "high")                   # CMP level of each copy
OUTPUTS      = ("code[2]", "code[1]", "code[0]", "done", "miss")
ENDING       = {"low": "miss", "high": "done"}  # the output that ends each copy's sweep
LINE         = re.compile(r"(sample|power_up) +(\w+) +(\d+(?:\.\d+)?) +([01xz]{3}) +([01xz]) +([01xz])")
END          = re.compile(r"end +(\d+)")
KEYWORDS     = ("sample", "power_up", "end")


def parse(text):
    """{copy: [(time_ns, bits)]} of the samples, {copy: bits} at power-up, with bits in OUTPUTS order."""
    samples = {copy: [] for copy in COPIES}
    power_up = {}
    ends = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in KEYWORDS:
            continue
        if words[0] == "end":
            found = END.fullmatch(line.strip())
            if not found:
                raise ValueError(f"unreadable line '{line.strip()}'")
            ends.append(int(found[1]))
            continue
        found = LINE.fullmatch(line.strip())
        if not found or found[2] not in COPIES:
            raise ValueError(f"unreadable line '{line.strip()}'")
        bits = found[4] + found[5] + found[6]
        if found[1] == "power_up":
            if found[2] in power_up:
                raise ValueError(f"two power-up lines for the copy with CMP {found[2]}")
            power_up[found[2]] = bits
        else:
            samples[found[2]].append((float(found[3]), bits))

    if len(ends) != 1:
        raise ValueError("the run did not finish" if not ends else "the run finished twice")
    count = sum(len(taken) for taken in samples.values())
    if ends[0] != count:
        raise ValueError(f"the testbench took {ends[0]} samples, but {count} were read")
    for copy in COPIES:
        if not samples[copy]:
            raise ValueError(f"no samples of the copy with CMP {copy}")
        if copy not in power_up:
            raise ValueError(f"no power-up line for the copy with CMP {copy}")
    return samples, power_up


def unknown(bit):
    return bit in "xz"


def figures(text):
    samples, power_up = parse(text)

    # Outputs that are known before any reset mean something set the flip-flops.
    for copy in COPIES:
        if not any(map(unknown, power_up[copy])):
            raise ValueError(f"the copy with CMP {copy} has known outputs before reset, "
                             "so its flip-flops did not start unknown")

    count = 0
    lines = []
    for copy in COPIES:
        bad = [name for index, name in enumerate(OUTPUTS)
               if any(unknown(bits[index]) for _, bits in samples[copy])]
        count += len(bad)
        ending = OUTPUTS.index(ENDING[copy])
        ended = [time for time, bits in samples[copy] if bits[ending] == "1"]
        line = f"CMP {copy}: {len(samples[copy])} samples from {samples[copy][0][0]:g} ns"
        line += f", {ENDING[copy]} first at {ended[0]:g} ns" if ended else f", {ENDING[copy]} never high"
        if bad:
            line += f", unknown {' '.join(bad)}"
        lines.append(line)

        # With every output known, a sweep that never ends left its last output untested.
        if not bad and not ended:
            raise ValueError(f"{ENDING[copy]} never rises with CMP {copy}, so the run does not exercise it")
    return {"unknown_outputs": count}, lines


# ---------------------------------------------------------------- simulation

def run(command, folder, log, seconds, what):
    try:
        with open(folder / log, "w") as output:
            done = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT, timeout=seconds)
    except subprocess.TimeoutExpired:
        raise OSError(f"{what} took more than {seconds} s, see {folder / log}") from None
    if done.returncode != 0:
        raise OSError(f"{what} stopped with code {done.returncode}, see {folder / log}")
    return (folder / log).read_text()


def simulate(folder, netlist):
    netlist = pathlib.Path(netlist).resolve()
    if not netlist.is_file():
        raise OSError(f"no gate netlist {netlist}; make logic writes it")
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise OSError("PDK_ROOT must be set")
    models = [pathlib.Path(kit) / CELL_MODELS / name for name in CELL_FILES]
    for model in models:
        if not model.is_file():
            raise OSError(f"no cell model {model}")

    (folder / PROGRAM).unlink(missing_ok=True)
    sources = [TESTBENCH.resolve(), netlist, *models]
    text = run(["iverilog", "-g2012", "-o", PROGRAM, *map(str, sources)], folder, COMPILE_LOG, COMPILE_S,
               "iverilog")
    if re.search(r"error", text, flags=re.I):
        raise OSError(f"iverilog reported an error, see {folder / COMPILE_LOG}")
    return run(["vvp", "-n", PROGRAM], folder, RUN_LOG, RUN_S, "vvp")


# ---------------------------------------------------------------- command

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.logic_reset")
    parser.add_argument("--out", help="run folder when SIGNOFF_DIR is not set")
    parser.add_argument("--netlist", default=str(NETLIST), help="mapped gate netlist")
    args = parser.parse_args(argv)

    name = "logic_reset"
    folder = os.environ.get("SIGNOFF_DIR") or args.out
    if not folder:
        sys.exit(f"{name}: SIGNOFF_DIR is not set and no --out was given")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    post.publish(name, lambda: figures(simulate(folder, args.netlist)))


if __name__ == "__main__":
    main()
