# =============================================================================
# test_postamp.py  post-amplifier figures on known signals
# =============================================================================

import math

import numpy as np
import pytest

from measure import postamp
from tables import DAMAGES, damage, fails_without_figures, write_table


def sweep(low, high, per_decade):
    points = int(math.floor(math.log10(high / low) * per_decade + 1e-9)) + 1
    return low * 10 ** (np.arange(points) / per_decade)


def solve(function, low, high):
    """Root of function between low and high by bisection in log frequency."""
    for _ in range(200):
        middle = math.sqrt(low * high)
        if (function(low) > 0) == (function(middle) > 0):
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def run(folder, monkeypatch, capsys, argv):
    """Figures printed by the command, or None with its exit code when it fails."""
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    try:
        postamp.main(argv)
    except SystemExit as stop:
        output = capsys.readouterr().out
        assert " = " not in output
        return None, stop.code
    output = capsys.readouterr().out
    figures = {}
    for line in output.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return figures, 0


# ---------------------------------------------------------------- gain and bandwidth

# ngspice's ac spreads its steps so that the last point lands on the stop
AC_FREQUENCY = np.logspace(5, math.log10(2e10), 214)


def band_pass(frequency, gain=400.0, low=1.4e6, high=800e6, notch=None):
    s = 1j * frequency
    response = gain * (s / low) / (1 + s / low) / (1 + s / high)
    if notch is not None:
        # -20 dB notch, deeper than 3 dB, inside the pass band
        x = s / notch
        response = response * (x * x + x / 5 + 1) / (x * x + 2 * x + 1)
    return response


def ac_table(response, frequency=AC_FREQUENCY):
    return {"frequency": frequency, "v(outp)": 0.5 * response + 0.1, "v(outn)": -0.5 * response + 0.1}


def band_pass_answer(**shape):
    magnitude = lambda f: abs(band_pass(np.array([f]), **shape)[0])
    peak = max(magnitude(f) for f in sweep(1e5, 2e10, 4000))
    target = peak * 10 ** (-3 / 20)
    return 20 * math.log10(peak), solve(lambda f: magnitude(f) - target, 1e8, 2e10)


def test_one_pole_band_pass():
    gain_db, upper = band_pass_answer()
    figures, lines = postamp.ac_figures(ac_table(band_pass(AC_FREQUENCY)))
    assert gain_db == pytest.approx(52.04, abs=0.02)
    assert figures["gain_db"] == pytest.approx(gain_db, abs=0.01)
    assert figures["bw_mhz"] == pytest.approx(upper / 1e6, rel=2e-3)
    corner = [line for line in lines if line.startswith("low-frequency corner")]
    assert float(corner[0].split()[2]) == pytest.approx(1.4, rel=5e-3)
    assert not any(" = " in line for line in lines)


def test_upper_edge_is_the_last_fall():
    gain_db, upper = band_pass_answer(notch=20e6)
    figures, _ = postamp.ac_figures(ac_table(band_pass(AC_FREQUENCY, notch=20e6)))
    assert figures["gain_db"] == pytest.approx(gain_db, abs=0.01)
    assert figures["bw_mhz"] == pytest.approx(upper / 1e6, rel=2e-3)
    assert 600 < figures["bw_mhz"] < 900


def test_two_pole_low_pass():
    # two equal poles at 1.2 GHz are 3 dB down where (1 + x^2)^2 = 10^0.3
    s = 1j * AC_FREQUENCY
    figures, _ = postamp.ac_figures(ac_table(300 / (1 + s / 1.2e9) ** 2))
    assert figures["gain_db"] == pytest.approx(20 * math.log10(300), abs=1e-3)
    assert figures["bw_mhz"] == pytest.approx(1200 * math.sqrt(10 ** 0.15 - 1), rel=2e-3)


@pytest.mark.parametrize("quality", [1.0, 2.0])
def test_peaking_of_a_resonant_pair(quality):
    # two poles at 1.2 GHz peak at Q / sqrt(1 - 1/4Q^2) over their low-frequency gain
    s = 1j * AC_FREQUENCY / 1.2e9
    figures, _ = postamp.ac_figures(ac_table(300 / (1 + s / quality + s * s)))
    answer = 20 * math.log10(quality / math.sqrt(1 - 1 / (4 * quality ** 2)))
    assert figures["peaking_db"] == pytest.approx(answer, abs=0.02)


def test_no_peaking_without_resonance():
    s = 1j * AC_FREQUENCY
    figures, _ = postamp.ac_figures(ac_table(300 / (1 + s / 1.2e9) ** 2))
    assert figures["peaking_db"] == pytest.approx(0.0, abs=1e-3)


def test_one_output_alone_is_not_the_gain():
    table = ac_table(band_pass(AC_FREQUENCY))
    table["v(outn)"] = np.full_like(table["v(outn)"], 0.1 + 0j)
    assert postamp.ac_figures(table)[0]["gain_db"] == pytest.approx(52.04 - 6.02, abs=0.03)


def test_band_past_the_sweep_fails():
    with pytest.raises(ValueError, match="still within 3 dB"):
        postamp.ac_figures(ac_table(band_pass(AC_FREQUENCY, high=1e11)))


def test_short_or_real_ac_table_fails():
    table = ac_table(band_pass(AC_FREQUENCY))
    with pytest.raises(ValueError, match="ends at"):
        postamp.ac_figures({name: values[:150] for name, values in table.items()})
    table["v(outp)"] = np.abs(table["v(outp)"])
    with pytest.raises(ValueError, match="real"):
        postamp.ac_figures(table)


# ---------------------------------------------------------------- limited swing

TRAN_TIME = np.arange(0, 60e-9 + 1e-15, 2e-12)


def tran_table(amplitude=0.3, offset=0.05):
    """500 MHz output with a large start-up transient that dies before 44 ns."""
    wave = amplitude * np.sin(2 * np.pi * 500e6 * TRAN_TIME) + offset
    wave = wave + 0.5 * np.exp(-TRAN_TIME / 2e-9)
    source = 1e-3 * np.sin(2 * np.pi * 500e6 * TRAN_TIME)
    return {"time": TRAN_TIME, "v(outp)": 0.9 + wave / 2, "v(outn)": 0.9 - wave / 2,
            "v(inp)": 0.6 + source / 2, "v(inn)": 0.6 - source / 2}


def test_swing_of_a_known_sine():
    figures, lines = postamp.tran_figures(tran_table())
    assert figures["swing_mvpp"] == pytest.approx(600, abs=0.1)
    assert "input 2 mVpp" in lines[0] and " = " not in lines[0]


def test_swing_ignores_an_offset_and_the_start():
    figures, _ = postamp.tran_figures(tran_table(amplitude=0.2, offset=-0.12))
    assert figures["swing_mvpp"] == pytest.approx(400, abs=0.1)


def test_short_run_or_flat_output_fails():
    table = tran_table()
    with pytest.raises(ValueError, match="ends at"):
        postamp.tran_figures({name: values[:25000] for name, values in table.items()})
    table["v(outp)"] = table["v(outn)"] = np.full_like(TRAN_TIME, 0.9)
    with pytest.raises(ValueError, match="does not move"):
        postamp.tran_figures(table)


# ---------------------------------------------------------------- small-signal step

STEP_TIME = np.arange(0, 8e-9 + 1e-15, 2e-12)


def second_order_step(damping, natural_hz=2e9):
    """Unit step of two poles at 2 GHz from 2 ns on, overshoot exp(-pi z / sqrt(1 - z^2))."""
    omega = 2 * np.pi * natural_hz
    damped = omega * math.sqrt(1 - damping ** 2)
    since = np.clip(STEP_TIME - postamp.STEP_AT_S, 0, None)
    decay = np.exp(-damping * omega * since)
    return 1 - decay * (np.cos(damped * since) + damping / math.sqrt(1 - damping ** 2) * np.sin(damped * since))


def step_table(response, amplitude=0.045, offset=0.02):
    wave = amplitude * response + offset
    return {"time": STEP_TIME, "v(outp)": 0.9 + wave / 2, "v(outn)": 0.9 - wave / 2,
            "v(inp)": np.full_like(STEP_TIME, 0.6), "v(inn)": np.full_like(STEP_TIME, 0.6)}


@pytest.mark.parametrize("damping", [0.5, 0.8])
@pytest.mark.parametrize("amplitude", [0.045, -0.045])
def test_overshoot_of_a_known_pair(damping, amplitude):
    figures, lines = postamp.step_figures(step_table(second_order_step(damping), amplitude))
    answer = math.exp(-math.pi * damping / math.sqrt(1 - damping ** 2))
    assert figures["overshoot_pct"] == pytest.approx(answer * 100, abs=0.1)
    assert float(lines[0].split("undershoot after the peak ")[1].rstrip("%")) == \
        pytest.approx(answer ** 2 * 100, abs=0.1)


def test_monotonic_step_has_no_overshoot():
    since = np.clip(STEP_TIME - postamp.STEP_AT_S, 0, None)
    figures, _ = postamp.step_figures(step_table(1 - np.exp(-since / 100e-12)))
    assert figures["overshoot_pct"] == 0


def test_flat_or_short_step_fails():
    table = step_table(second_order_step(0.5))
    with pytest.raises(ValueError, match="ends at"):
        postamp.step_figures({name: values[:3000] for name, values in table.items()})
    with pytest.raises(ValueError, match="does not step"):
        postamp.step_figures(step_table(np.zeros_like(STEP_TIME)))


# ---------------------------------------------------------------- offset loop

LOOP_FREQUENCY = sweep(1.0, 1e10, 40)


def loop_table(gain):
    """Loop gain L as the bench sees it, v(off) = -L v(fb) with 1 V injected differentially."""
    return {"frequency": LOOP_FREQUENCY,
            "v(offp)": -gain / 2, "v(offn)": gain / 2,
            "v(fbp)": np.full_like(gain, 0.5), "v(fbn)": np.full_like(gain, -0.5)}


def two_pole(dc, first, second):
    s = 1j * LOOP_FREQUENCY
    return dc / ((1 + s / first) * (1 + s / second))


def two_pole_margin(dc, first, second):
    unity = solve(lambda f: dc / math.hypot(1, f / first) / math.hypot(1, f / second) - 1, 1.0, 1e10)
    return 180 - math.degrees(math.atan(unity / first) + math.atan(unity / second))


@pytest.mark.parametrize("second", [1e9, 2e6])
def test_margin_of_a_known_loop(second):
    answer = two_pole_margin(80, 1e4, second)
    figures, lines = postamp.loop_figures(loop_table(two_pole(80, 1e4, second)))
    assert figures["pm_deg"] == pytest.approx(answer, abs=0.1)
    assert lines[0].startswith("loop gain 38.06") and " = " not in lines[0]


def test_margins_differ_enough_to_tell_apart():
    assert two_pole_margin(80, 1e4, 1e9) > 85
    assert 60 < two_pole_margin(80, 1e4, 2e6) < 75


def test_loop_positive_at_dc_fails():
    with pytest.raises(ValueError, match="not negative at DC"):
        postamp.loop_figures(loop_table(-two_pole(80, 1e4, 1e9)))


def test_loop_under_unity_fails():
    with pytest.raises(ValueError, match="never falls through 0 dB"):
        postamp.loop_figures(loop_table(two_pole(0.5, 1e4, 1e9)))


# ---------------------------------------------------------------- output noise

NOISE_FREQUENCY = sweep(1e5, 2e10, 20)


def test_flat_noise_over_the_band():
    density = np.full_like(NOISE_FREQUENCY, 1e-7)
    total, _ = postamp.noise_figure({"frequency": NOISE_FREQUENCY, "onoise_spectrum": density})
    assert total == pytest.approx(1e-7 * math.sqrt(NOISE_FREQUENCY[-1] - 1e5) * 1e3, rel=1e-9)


def test_one_pole_noise():
    density = 2e-7 / np.sqrt(1 + (NOISE_FREQUENCY / 1e9) ** 2)
    power = 4e-14 * 1e9 * (math.atan(NOISE_FREQUENCY[-1] / 1e9) - math.atan(1e5 / 1e9))
    total, _ = postamp.noise_figure({"frequency": NOISE_FREQUENCY, "onoise_spectrum": density})
    assert total == pytest.approx(math.sqrt(power) * 1e3, rel=3e-3)


def test_bad_noise_table_fails():
    density = np.full_like(NOISE_FREQUENCY, 1e-7)
    with pytest.raises(ValueError, match="ends at"):
        postamp.noise_figure({"frequency": NOISE_FREQUENCY[:90], "onoise_spectrum": density[:90]})
    density[40] = 0
    with pytest.raises(ValueError, match="not positive"):
        postamp.noise_figure({"frequency": NOISE_FREQUENCY, "onoise_spectrum": density})
    with pytest.raises(KeyError):
        postamp.noise_figure({"frequency": NOISE_FREQUENCY, "inoise_spectrum": density})


# ---------------------------------------------------------------- files and command

def flat_noise_mv(level):
    return level * math.sqrt(NOISE_FREQUENCY[-1] - 1e5) * 1e3


def write_noise(path, level):
    write_table(path, [("frequency", NOISE_FREQUENCY),
                       ("onoise_spectrum", np.full_like(NOISE_FREQUENCY, level)),
                       ("inoise_spectrum", np.full_like(NOISE_FREQUENCY, level / 100))])


def write_all(folder):
    write_table(folder / postamp.AC_TABLE, list(ac_table(band_pass(AC_FREQUENCY)).items()))
    write_table(folder / postamp.OP_TABLE, [("vdd", 1.2), ("i(vsupa)", 4e-3), ("i(vsubi)", 1e-4)])
    write_table(folder / postamp.TRAN_TABLE, list(tran_table().items()))
    write_table(folder / postamp.STEP_TABLE, list(step_table(second_order_step(0.5)).items()))
    write_table(folder / postamp.LOOP_TABLE, list(loop_table(two_pole(80, 1e4, 1e9)).items()))
    write_noise(folder / postamp.NOISE_TABLE, 1e-7)
    write_noise(folder / postamp.RECT_TABLE, 3e-8)


def test_command_prints_each_figure(tmp_path, monkeypatch, capsys):
    write_all(tmp_path)
    expected = {
        "ac":    {"gain_db": band_pass_answer()[0], "bw_mhz": band_pass_answer()[1] / 1e6},
        "tran":  {"swing_mvpp": 600},
        "step":  {"overshoot_pct": 100 * math.exp(-math.pi * 0.5 / math.sqrt(0.75))},
        "loop":  {"pm_deg": two_pole_margin(80, 1e4, 1e9)},
        "noise": {"noise_mv": flat_noise_mv(1e-7), "rect_noise_mv": flat_noise_mv(3e-8)},
    }
    for mode, answers in expected.items():
        figures, code = run(tmp_path, monkeypatch, capsys, [mode])
        if mode == "ac":
            midband = 20 * math.log10(abs(band_pass(np.array([postamp.MIDBAND_HZ]))[0]))
            assert figures.pop("peaking_db") == pytest.approx(band_pass_answer()[0] - midband, abs=0.01)
        assert code == 0 and figures == pytest.approx(answers, rel=2e-3), mode


@pytest.mark.parametrize("output, rectifier", [(1e-7, 3e-8), (3e-8, 1e-7)])
def test_rectifier_noise_from_its_own_table(tmp_path, monkeypatch, capsys, output, rectifier):
    # 30 nV/rtHz flat from 100 kHz to 19.95 GHz integrates to 4.24 mV rms
    write_all(tmp_path)
    write_noise(tmp_path / postamp.NOISE_TABLE, output)
    write_noise(tmp_path / postamp.RECT_TABLE, rectifier)
    figures, code = run(tmp_path, monkeypatch, capsys, ["noise"])
    assert code == 0
    assert flat_noise_mv(3e-8) == pytest.approx(4.24, abs=0.01)
    assert figures == pytest.approx({"noise_mv": flat_noise_mv(output), "rect_noise_mv": flat_noise_mv(rectifier)},
                                    rel=1e-5)


def test_missing_rectifier_table_fails(tmp_path, monkeypatch, capsys):
    write_all(tmp_path)
    (tmp_path / postamp.RECT_TABLE).unlink()
    figures, code = run(tmp_path, monkeypatch, capsys, ["noise"])
    assert figures is None and code not in (0, None)


def test_second_noise_table_by_name(tmp_path, monkeypatch, capsys):
    write_all(tmp_path)
    write_noise(tmp_path / "rectifier_noise.txt", 2e-7)
    argv = ["noise", "--table", "noise_mv", postamp.NOISE_TABLE, "--table", "rect_noise_mv", "rectifier_noise.txt"]
    figures, code = run(tmp_path, monkeypatch, capsys, argv)
    assert code == 0
    assert figures == pytest.approx({"noise_mv": flat_noise_mv(1e-7), "rect_noise_mv": flat_noise_mv(2e-7)}, rel=1e-5)

    argv[-1] = "missing.txt"
    figures, code = run(tmp_path, monkeypatch, capsys, argv)
    assert figures is None and code not in (0, None)


TABLES = [("ac", postamp.AC_TABLE), ("ac", postamp.OP_TABLE), ("tran", postamp.TRAN_TABLE),
          ("step", postamp.STEP_TABLE),
          ("loop", postamp.LOOP_TABLE), ("noise", postamp.NOISE_TABLE),
          ("noise", postamp.RECT_TABLE)]


@pytest.mark.parametrize("mode, name", TABLES)
@pytest.mark.parametrize("kind", DAMAGES)
def test_damaged_table_fails(tmp_path, monkeypatch, capsys, mode, name, kind):
    write_all(tmp_path)
    damage(tmp_path / name, kind)
    figures, code = run(tmp_path, monkeypatch, capsys, [mode])
    assert figures is None and code not in (0, None)


@pytest.mark.parametrize("mode, table, vector", [
    ("ac", postamp.AC_TABLE, "v(outn)"), ("ac", postamp.OP_TABLE, "i(vsubi)"),
    ("tran", postamp.TRAN_TABLE, "v(inn)"), ("step", postamp.STEP_TABLE, "v(outn)"),
    ("loop", postamp.LOOP_TABLE, "v(fbp)"), ("noise", postamp.NOISE_TABLE, "onoise_spectrum"),
    ("noise", postamp.RECT_TABLE, "onoise_spectrum"),
])
def test_missing_vector_fails(tmp_path, monkeypatch, capsys, mode, table, vector):
    write_all(tmp_path)
    path = tmp_path / table
    lines = [line.split() for line in path.read_text().splitlines()]
    keep = [index for index, name in enumerate(lines[0]) if name != vector]
    path.write_text("".join(" " + " ".join(line[index] for index in keep) + "\n" for line in lines))
    figures, code = run(tmp_path, monkeypatch, capsys, [mode])
    assert figures is None and code not in (0, None)


def test_unset_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    fails_without_figures(postamp.main, ["loop"], capsys)
