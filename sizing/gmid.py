#!/usr/bin/env python3
# =============================================================================
# gmid.py  gm/ID tables of sg13_lv MOS at each corner
# =============================================================================

import argparse
import math
import pathlib

import kit

LENGTHS_UM = [0.13, 0.2, 0.3, 0.5, 1.0, 2.0]
WIDTH_UM = 1.0
STEP_V = 0.01


def deck(device, length_um, corner):
    _, vdd, _ = kit.CORNERS[corner]
    sign = -1 if device == "pmos" else 1
    probe = f"@n.xm.nsg13_lv_{device}"
    return f"""gm/ID sweep {device} L={length_um}u {corner}
{kit.header(corner)}
Vd d 0 {sign * vdd / 2}
Vg g 0 0
Xm d g 0 0 sg13_lv_{device} w={WIDTH_UM}u l={length_um}u ng=1 as={WIDTH_UM * 0.34}p ad={WIDTH_UM * 0.34}p ps={2 * (WIDTH_UM + 0.34)}u pd={2 * (WIDTH_UM + 0.34)}u
.control
save {probe}[gm] {probe}[gds] {probe}[cgg] {probe}[ids] {probe}[vth]
dc vg 0 {sign * vdd} {sign * STEP_V}
set wr_singlescale
set wr_vecnames
wrdata sweep.txt {probe}[gm] {probe}[gds] {probe}[cgg] {probe}[ids] {probe}[vth]
.endc
.end
"""


def table(device, length_um, corner, folder):
    kit.run(deck(device, length_um, corner), folder)
    data = kit.read_table(folder / "sweep.txt")
    column = {key.split("[")[-1].rstrip("]"): values for key, values in data.items()}
    rows = []
    for vgs, gm, gds, cgg, ids, vth in zip(data["v-sweep"], column["gm"], column["gds"],
                                           column["cgg"], column["ids"], column["vth"]):
        current = abs(ids)
        if current < 1e-9 or gm <= 0:
            continue
        rows.append({
            "vgs_v":         abs(vgs),
            "vov_v":         abs(vgs) - abs(vth),
            "id_ua_per_um":  current / WIDTH_UM * 1e6,
            "gm_id":         gm / current,
            "ft_ghz":        gm / (2 * math.pi * abs(cgg)) / 1e9 if cgg else 0.0,
            "gm_gds":        gm / gds if gds > 0 else float("inf"),
        })
    if not rows:
        raise RuntimeError(f"{device} L={length_um} {corner}: empty sweep")
    return rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", action="append", choices=sorted(kit.CORNERS))
    parser.add_argument("--out", default="build/sizing")
    args = parser.parse_args()
    for corner in args.corner or list(kit.CORNERS):
        for device in ("nmos", "pmos"):
            for length_um in LENGTHS_UM:
                folder = pathlib.Path(args.out) / corner / "runs" / f"{device}_L{length_um}"
                rows = table(device, length_um, corner, folder)
                path = pathlib.Path(args.out) / corner / f"{device}_L{length_um}.csv"
                kit.write_csv(path, rows, 5)
                print(f"{path}: {len(rows)} points")


if __name__ == "__main__":
    main()
