#!/usr/bin/env python3
# =============================================================================
# delay.py  logic interface delays at each corner
# =============================================================================

import argparse
import pathlib

import kit

RAMPS_NS = [0.1, 0.5, 1.0, 2.0, 5.0]
LOAD_FF = 10


def deck(corner, ramp_ns):
    _, vdd, _ = kit.CORNERS[corner]
    return f"""logic interface delay, {ramp_ns} ns input ramp, {corner}
{kit.header(corner)}
.include {kit.KIT}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
Vdd  vdd 0 {vdd}
Vin  in  0 pwl(0 0 2n 0 {2 + ramp_ns}n {vdd} 20n {vdd} {20 + ramp_ns}n 0)
Vclk clk 0 pwl(0 0 10n 0 10.1n {vdd} 30n {vdd} 30.1n 0 40n 0 40.1n {vdd})
Vrst rst 0 pwl(0 0 5n 0 5.1n {vdd})
Xinv out in vdd 0 sg13g2_inv_1
Cinv out 0 {LOAD_FF}f
Xff  q qn clk in rst vdd 0 sg13g2_dfrbp_1
Cff  q 0 {LOAD_FF}f
.control
tran 5p 50n
meas tran inv_fall trig v(in) val={vdd / 2} rise=1 targ v(out) val={vdd / 2} fall=1
meas tran inv_rise trig v(in) val={vdd / 2} fall=1 targ v(out) val={vdd / 2} rise=1
meas tran out_fall trig v(out) val={0.9 * vdd} fall=1 targ v(out) val={0.1 * vdd} fall=1
meas tran clk_q trig v(clk) val={vdd / 2} rise=1 targ v(q) val={vdd / 2} rise=1
echo "inv_fall_ps = $&inv_fall"
echo "inv_rise_ps = $&inv_rise"
echo "out_fall_ps = $&out_fall"
echo "clk_q_ps = $&clk_q"
.endc
.end
"""


def measure(corner, ramp_ns, folder):
    log = kit.run(deck(corner, ramp_ns), folder)
    figures = {}
    for line in log.split("\n"):
        if "_ps = " in line:
            name, value = line.split(" = ")
            figures[name.strip()] = float(value) * 1e12
    if len(figures) != 4:
        raise RuntimeError(f"{corner} {ramp_ns} ns: a delay was not found; see {folder}/deck.log")
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/sizing")
    args = parser.parse_args()
    for corner in kit.CORNERS:
        rows = []
        for ramp_ns in RAMPS_NS:
            folder = pathlib.Path(args.out) / corner / "runs" / f"delay_{ramp_ns}"
            rows.append({"ramp_ns": ramp_ns, **measure(corner, ramp_ns, folder)})
        path = pathlib.Path(args.out) / corner / "delay.csv"
        kit.write_csv(path, rows, 4)
        print(f"{path}: {len(rows)} ramps")


if __name__ == "__main__":
    main()
