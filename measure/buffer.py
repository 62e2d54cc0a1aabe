# =============================================================================
# buffer.py  ladder span, tracking, margin and settling of the buffer
# =============================================================================

import argparse
import pathlib

import numpy as np

from measure import loop, post, settle, waves

# ---------------------------------------------------------------- bench tables
CODES       = range(8)
DAC_TABLE   = "dac_op_code{code}.txt"
AC_TABLE    = "buffer_ac_code{code}.txt"
STEP_TABLE  = "buffer_step_tran.txt"

# ---------------------------------------------------------------- bench timing and limits
TAP_SLACK_V   = 5e-3     # a tap further than this from nominal means a stale or wrong code
STEP_PERIOD_S = 1e-6     # one code down every microsecond, code 7 at the start
STEPS         = 7
BEFORE_S      = 10e-9    # initial level this long before the step
END_S         = 5e-9     # final level this long before the next step
EDGE_SEARCH_S = 200e-9
HOLD_S        = 45e-9
TOLERANCE     = 0.01
SIZE_SLACK    = 0.2      # a step must be one LSB within 20 %


def nominal_tap(supply, code):
    return supply * (0.10 + code / 28)


def dac_figures(tables):
    """span_mv and track_error_mv from one operating point a code, tables[code]."""
    if len(tables) != len(CODES):
        raise ValueError(f"{len(tables)} codes given, not {len(CODES)}")
    output, error, lines = {}, {}, []
    for code in CODES:
        table = tables[code]
        supply = waves.single(table, "v(vdd)")
        selected = waves.single(table, "v(tap)")
        tap = waves.single(table, f"v(xdac.tap{code})")
        output[code] = waves.single(table, "v(vctrl)")
        nominal = nominal_tap(supply, code)

        # A failed operating point can leave the previous code's values.
        for name, value in (("selected tap", selected), (f"tap {code}", tap)):
            if abs(value - nominal) >= TAP_SLACK_V:
                raise ValueError(f"code {code}: {name} at {value * 1e3:.4g} mV, nominal {nominal * 1e3:.4g} mV")

        error[code] = abs(output[code] - tap)
        lines.append(f"code {code}: tap {tap * 1e3:.6g} mV, output {output[code] * 1e3:.6g} mV")
    figures = {
        "span_mv":        (output[7] - output[0]) * 1e3,
        "track_error_mv": max(error.values()) * 1e3,
    }
    return figures, lines


def ac_figures(tables):
    """pm_deg, the lowest margin of the loop gain -v(vctrl)/v(inn) over tables[code]."""
    if len(tables) != len(CODES):
        raise ValueError(f"{len(tables)} codes given, not {len(CODES)}")
    margins, lines = [], []
    for code in CODES:
        table = tables[code]
        gain = -waves.column(table, "v(vctrl)") / waves.column(table, "v(inn)")
        try:
            crossing = loop.margin(waves.column(table, "frequency"), gain)
        except ValueError as error:
            raise ValueError(f"code {code}: {error}") from None
        margins.append(crossing.margin_deg)
        lines.append(f"code {code}: loop gain {crossing.low_gain_db:.6g} dB at the lowest frequency, "
                     f"unity gain at {crossing.unity_hz / 1e6:.6g} MHz, margin {crossing.margin_deg:.6g} deg")
    return {"pm_deg": min(margins)}, lines


def step_figures(table):
    """settle_ns, the slowest of the one-code down-steps to 1 % of the step."""
    time = waves.column(table, "time")
    output = waves.column(table, "v(vctrl)")
    bit = waves.column(table, "v(d0)")
    supply = waves.column(table, "v(vdd)")
    time, output = settle.check_time(time, output)
    lsb = supply[0] / 28
    if not lsb > 0:
        raise ValueError("the supply is not positive")
    if time[-1] < STEPS * STEP_PERIOD_S + STEP_PERIOD_S - END_S:
        raise ValueError(f"the run ends at {time[-1] * 1e6:.4g} us, before the last step settles")

    times, lines = [], []
    for step in range(1, STEPS + 1):
        start = step * STEP_PERIOD_S
        end = start + STEP_PERIOD_S - END_S
        initial = settle.value_at(time, output, start - BEFORE_S)
        final = settle.value_at(time, output, end)
        size = initial - final
        if abs(size / lsb - 1) >= SIZE_SLACK:
            raise ValueError(f"step {step}: {size * 1e3:.4g} mV down, not one LSB of {lsb * 1e3:.4g} mV")

        # D0 toggles on every step, so its edge marks the instant
        code = 7 - step
        direction = 1 if code & 1 else -1
        edges = settle.crossings(time, bit, supply[0] / 2, direction)
        edges = edges[(edges >= start) & (edges <= start + EDGE_SEARCH_S)]
        if not len(edges):
            raise ValueError(f"step {step}: D0 has no {'rising' if direction > 0 else 'falling'} edge")
        try:
            taken = settle.settling_time(time, output, edges[0], end, initial, TOLERANCE, final, HOLD_S)
        except ValueError as error:
            raise ValueError(f"step {step}: {error}") from None
        times.append(taken)
        lines.append(f"step {step}: {size * 1e3:.6g} mV, settled to 1 % in {taken * 1e9:.6g} ns")
    return {"settle_ns": max(times) * 1e9}, lines


def measure(mode, folder):
    folder = pathlib.Path(folder)
    if mode == "dac":
        return dac_figures([waves.read(folder / DAC_TABLE.format(code=code)) for code in CODES])
    if mode == "ac":
        return ac_figures([waves.read(folder / AC_TABLE.format(code=code)) for code in CODES])
    return step_figures(waves.read(folder / STEP_TABLE))


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=["dac", "ac", "step"])
    args = parser.parse_args(argv)
    name = f"buffer {args.mode}"
    folder = post.run_folder(name)
    post.publish(name, lambda: measure(args.mode, folder))


if __name__ == "__main__":
    main()
