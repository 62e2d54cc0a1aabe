#!/usr/bin/env python3
# =============================================================================
# results_table.py  results table of a sign-off run
# =============================================================================

import argparse
import csv
import math
import pathlib
import re
import sys
import tomllib

# ---------------------------------------------------------------- netlists
# signoff labels a row "schematic" whenever its bench holds a schematic cell,
# so the table names what each bench really simulates.
# The post-amplifier, RSSI and comparator are drawn, and every bench that
# holds one of them simulates its merged extraction.
ANALOG = "transistors, post-amplifier, RSSI and comparator extracted"
NETLIST = {
    "postamp_ac":      "extracted",
    "postamp_ac_gate": "extracted, gate capacitance counted once",
    "postamp_tran":    "extracted",
    "postamp_step":    "extracted",
    "postamp_loop":    "extracted",
    "postamp_noise":   "extracted",
    "trip":            "extracted",
    "sweep":           ANALOG,
    "power_up":        ANALOG,
    "noise_trip":      ANALOG,
    "bias_start":      ANALOG,
    "bias_loop":       ANALOG,
    "dac_dc":          "schematic",
    "buffer_ac":       "schematic",
    "buffer_step":     "schematic",
    "model":           "model, fitted to the extracted post-amplifier, RSSI and comparator",
    "logic":           "RTL with the model",
    "logic_reset":     "gate netlist",
    "flow":            "routed logic",
}


def netlist_of(row):
    bench = row["figure"].split(".")[0]
    if bench not in NETLIST:
        sys.exit(f"results_table: no netlist known for bench {bench}")
    return NETLIST[bench]


def entries_of(config, key):
    """Every entry under key of a configuration and the files it includes, in order."""
    data = tomllib.loads(config.read_text())
    found = []
    for name in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
        found += entries_of(pathlib.Path(name), key)
    return found + data.get(key, [])


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        if row["min"] == row["max"]:
            return f"{row['min']:g}{unit}"
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def missed(row, value):
    return value < row.get("min", -math.inf) or value > row.get("max", math.inf)


def cell(row, values, judged=True):
    if not judged:
        return "-"
    if not values:
        return "not run"
    low, high = min(values), max(values)
    text = f"{low:.4g}" if low == high else f"{low:.4g} to {high:.4g}"
    return text + " (missed)" if any(missed(row, value) for value in values) else text


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("values", help="spec/values.csv of a sign-off run")
    parser.add_argument("--config", default="signoff/acquisition.toml")
    parser.add_argument("--format", choices=["markdown", "rst"], default="markdown")
    parser.add_argument("--netlist", help="netlist of every row, in place of each bench's own")
    args = parser.parse_args()
    rows = entries_of(pathlib.Path(args.config), "spec")
    corners = [corner["name"] for corner in entries_of(pathlib.Path(args.config), "corner")]
    if not corners:
        sys.exit(f"results_table: {args.config} has no corners")
    names = {row["name"] for row in rows}
    measured = {}
    with open(args.values, newline="") as handle:
        for record in csv.DictReader(handle):
            # signoff writes a mismatch sample's place as "tt sample 3"
            corner = re.sub(r" sample \d+$", "", record["where"])
            if record["row"] not in names or corner not in corners:
                sys.exit(f"results_table: unknown row or corner in {record}")
            measured.setdefault((record["row"], corner), []).append(float(record["value"]))
    if not measured:
        sys.exit("results_table: no values")
    lines = [["Row", "Limit", *corners, "Netlist"]]
    for row in rows:
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        judged = row.get("corners", corners)
        cells = [cell(row, measured.get((row["name"], corner), []), corner in judged) for corner in corners]
        built = any(key[0] == row["name"] for key in measured)
        netlist = args.netlist or netlist_of(row)
        lines.append([name, limit_text(row), *cells, netlist if built else "not built"])

    if args.format == "rst":
        print(".. list-table::")
        print("   :header-rows: 1")
        print()
        for line in lines:
            print("   * - " + "\n     - ".join(line))
    else:
        print("| " + " | ".join(lines[0]) + " |")
        print("|---" * len(lines[0]) + "|")
        for line in lines[1:]:
            print("| " + " | ".join(line) + " |")


if __name__ == "__main__":
    main()
