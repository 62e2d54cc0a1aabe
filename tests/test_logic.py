# =============================================================================
# test_logic.py  sweep logic checker on waveforms of known answer
# =============================================================================

import dataclasses
import pathlib

import numpy as np
import pytest

from measure import logic, waves
from tables import DAMAGES, damage, fails_without_figures, write_table

VDD      = logic.VDD
EDGE     = logic.EDGE_S
PERIOD   = logic.PERIOD_S
STEP     = logic.STEP_S
OUTPUT   = 2.1e-9                    # CLK or RST_N edge to an output crossing
FIRST    = logic.CLOCK_DELAY_S + EDGE / 2
SAMPLE   = 0.05e-9
CASES    = pathlib.Path(__file__).parent / "cases"
RUNS     = {run.name: run for run in logic.runs()}
COLUMNS  = ("v(clk)", "v(rst_n)", "v(cmp)", "v(code2)", "v(code1)", "v(code0)", "v(done)", "v(miss)")


# ---------------------------------------------------------------- synthetic runs

def signal(time, changes, initial=0):
    """Rail-to-rail signal from initial, crossing VDD/2 at each change time."""
    points, values, level = [time[0]], [initial * VDD], initial
    for instant, value in sorted(changes):
        if value == level:
            continue
        points += [instant - EDGE / 2, instant + EDGE / 2]
        values += [level * VDD, value * VDD]
        level = value
    points.append(time[-1] + 1.0)
    values.append(level * VDD)
    return np.interp(time, points, values)


def clock_rises(stop):
    return FIRST + PERIOD * np.arange(int(stop / PERIOD) + 2)


def first_tick(release):
    """Output time of tick 1: eight periods after the first CLK rise past the release."""
    rises = clock_rises(release + 2 * PERIOD)
    return rises[rises > release][0] + 8 * PERIOD + OUTPUT


def sweep(release, outcome, end=np.inf):
    """Code, DONE and MISS changes of a right sweep from a release, up to end."""
    codes, done, miss = [], [], []
    start = first_tick(release)
    for kind, value, tick in logic.expected_events(outcome):
        instant = start + (tick - 1) * STEP
        if instant >= end:
            break
        {"code": codes, "DONE": done, "MISS": miss}[kind].append((instant, value))
    return codes, done, miss


def right_changes(run):
    """Every change of a right run: the shim's start, each sweep and each reset."""
    codes = [(FIRST + OUTPUT, 7)]
    done, miss = [], []
    for index, release in enumerate(run.releases):
        crossing = release + EDGE / 2
        end = run.resets[index] + EDGE / 2 if index < len(run.resets) else np.inf
        more = sweep(crossing, run.outcomes[index], end)
        codes += more[0]
        done += more[1]
        miss += more[2]
        if index < len(run.resets):
            codes.append((end + OUTPUT, 7))
            done.append((end + OUTPUT, 0))
            miss.append((end + OUTPUT, 0))
    return codes, done, miss


def table(run, codes, done, miss, cmp=(), stop=None):
    stop = run.stop_s if stop is None else stop
    time = np.arange(0.0, stop + SAMPLE / 2, SAMPLE)
    time[-1] = stop
    clock = [(instant, 1) for instant in clock_rises(stop)] + \
            [(instant + PERIOD / 2, 0) for instant in clock_rises(stop)]
    reset = [(release + EDGE / 2, 1) for release in run.releases] + \
            [(fall + EDGE / 2, 0) for fall in run.resets]
    result = {"time": time, "v(clk)": signal(time, clock), "v(rst_n)": signal(time, reset),
              "v(cmp)": signal(time, cmp), "v(done)": signal(time, done), "v(miss)": signal(time, miss)}
    for bit in (2, 1, 0):
        result[f"v(code{bit})"] = signal(time, [(instant, (code >> bit) & 1) for instant, code in codes])
    return result


def right_table(run, cmp=()):
    return table(run, *right_changes(run), cmp=cmp)


def failures(run, data):
    return logic.check_run(run, data).failed


def failed_texts(run, data):
    return [finding.text for finding in logic.check_run(run, data).findings if not finding.passed]


# ---------------------------------------------------------------- right sweeps

@pytest.mark.parametrize("name", ["placement_4", "placement_0", "placement_7", "placement_none",
                                  "reset_mid_sweep", "reset_after_done", "reset_after_miss", "phase_0", "phase_7"])
def test_right_run_passes(name):
    run = RUNS[name]
    checked = logic.check_run(run, right_table(run))
    assert checked.failed == 0, [finding.text for finding in checked.findings if not finding.passed]


def test_right_sweep_account():
    checked = logic.check_run(RUNS["placement_4"], right_table(RUNS["placement_4"]))
    assert checked.lateness_ns == [pytest.approx(28.125 + 2.1, abs=0.05)]
    assert "DONE at" in checked.account and "on code 4" in checked.account


# ---------------------------------------------------------------- wrong sweeps

def test_step_one_tick_early_fails():
    run = RUNS["placement_4"]
    codes, done, miss = right_changes(run)
    codes = [(instant - STEP if value == 5 else instant, value) for instant, value in codes]
    texts = failed_texts(run, table(run, codes, done, miss))
    assert any(text.startswith("code 5 at") for text in texts)


def test_step_past_window_fails():
    run = RUNS["placement_4"]
    codes, done, miss = right_changes(run)
    codes = [(instant + 5e-9 if value == 6 else instant, value) for instant, value in codes]
    assert failures(run, table(run, codes, done, miss)) == 1


def test_swapped_bits_fail():
    run = RUNS["placement_4"]
    codes, done, miss = right_changes(run)
    swapped = [(instant, int(f"{value:03b}"[::-1], 2)) for instant, value in codes]
    assert failures(run, table(run, swapped, done, miss)) >= 2


def test_swapped_miss_and_last_step_fail():
    run = RUNS["placement_none"]
    codes, done, miss = right_changes(run)
    last_step, miss_rise = codes[-1][0], miss[0][0]
    codes[-1] = (miss_rise, 0)
    miss = [(last_step, 1)]
    assert failures(run, table(run, codes, done, miss)) == 2


def test_done_on_wrong_code_fails():
    run = RUNS["placement_4"]
    codes, done, miss = right_changes(run)
    codes = [(instant, value) for instant, value in codes if value != 4]
    done = [(done[0][0] - STEP, 1)]
    texts = failed_texts(run, table(run, codes, done, miss))
    assert any("code 4 expected" in text for text in texts)
    assert any(text.startswith("DONE at") for text in texts)


def test_missing_miss_fails():
    run = RUNS["placement_none"]
    codes, _, _ = right_changes(run)
    assert failed_texts(run, table(run, codes, [], [])) == [
        "MISS expected from 2000.00 to 2034.25 ns after the release, never seen"]


def test_done_falling_after_hold_fails():
    run = RUNS["placement_4"]
    codes, done, miss = right_changes(run)
    done.append((done[0][0] + STEP, 0))
    assert failed_texts(run, table(run, codes, done, miss))[0].startswith("no other output change, seen DONE fall")


def test_sweep_going_on_after_done_fails():
    run = RUNS["placement_4"]
    codes, done, miss = right_changes(run)
    codes.append((done[0][0] + STEP, 3))
    assert failures(run, table(run, codes, done, miss)) == 1


def test_code_not_seven_in_mid_sweep_reset_fails():
    run = RUNS["reset_mid_sweep"]
    codes, done, miss = right_changes(run)
    fall = run.resets[0] + EDGE / 2
    codes = [(instant + 3 * PERIOD if abs(instant - fall - OUTPUT) < 1e-12 else instant, value)
             for instant, value in codes]
    texts = failed_texts(run, table(run, codes, done, miss))
    assert len(texts) == 1 and texts[0].startswith("code 7, DONE and MISS low in reset")


def test_done_held_through_reset_fails():
    run = RUNS["reset_after_done"]
    codes, done, miss = right_changes(run)
    done = [change for change in done if change[1] == 1][:1]
    assert failures(run, table(run, codes, done, miss)) >= 2


def test_miss_high_in_start_reset_fails():
    run = RUNS["placement_4"]
    codes, done, miss = right_changes(run)
    miss = [(5e-9, 1), (40e-9, 0)]
    texts = failed_texts(run, table(run, codes, done, miss))
    assert texts and texts[0].startswith("code 7, DONE and MISS low in reset from 0.00")


def test_output_off_rail_fails():
    run = RUNS["placement_4"]
    data = right_table(run)
    middle = (data["time"] > 400e-9) & (data["time"] < 405e-9)
    data["v(done)"][middle] = VDD / 2 - 0.05
    texts = failed_texts(run, data)
    assert len(texts) == 1 and texts[0].startswith("outputs at the rails, off at v(done)")


# ---------------------------------------------------------------- comparator rule

RELEASE = logic.RELEASE_S + EDGE / 2


def at(after_release):
    return RELEASE + after_release


def test_rise_between_windows_holds_at_next_tick():
    assert logic.allowed_outcomes([(at(520e-9), at(2e-6))], RELEASE) == [5]


def test_sampling_instants_of_the_first_ticks():
    # the first CLK rise after 50.1 ns is at 78.225 ns, and tick 2 acts 16 periods later
    assert logic.first_clock_rise(logic.RELEASE_S) == pytest.approx(78.225e-9)
    assert logic.tick_edge(logic.RELEASE_S, 2) == pytest.approx(578.225e-9)
    assert logic.sampling_instant(logic.RELEASE_S, 2) == pytest.approx(515.725e-9)


@pytest.mark.parametrize("side, outcome", [(-3e-9, 6), (3e-9, 5)])
def test_rise_either_side_of_the_sample(side, outcome):
    instant = logic.sampling_instant(logic.RELEASE_S, 2)
    assert logic.allowed_outcomes([(instant + side, at(2e-6))], RELEASE) == [outcome]


@pytest.mark.parametrize("side, outcome", [(-3e-9, logic.MISS), (3e-9, 6)])
def test_fall_either_side_of_the_sample(side, outcome):
    instant = logic.sampling_instant(logic.RELEASE_S, 2)
    assert logic.allowed_outcomes([(instant - 100e-9, instant + side)], RELEASE) == [outcome]


def test_edge_at_the_sample_is_undecided():
    instant = logic.sampling_instant(logic.RELEASE_S, 3)
    with pytest.raises(ValueError, match="tick 3"):
        logic.allowed_outcomes([(instant + 0.5e-9, at(2e-6))], RELEASE)


def test_rise_before_a_window_must_be_held():
    assert logic.allowed_outcomes([(at(430e-9), at(2e-6))], RELEASE) == [6]


def test_pulse_between_samples_is_not_held():
    assert logic.allowed_outcomes([(at(520e-9), at(640e-9))], RELEASE) == [logic.MISS]


def test_pulse_across_the_sample_is_held():
    instant = logic.sampling_instant(logic.RELEASE_S, 3)
    assert logic.allowed_outcomes([(instant - 5e-9, instant + 5e-9)], RELEASE) == [5]


def test_comparator_run_passes():
    run = RUNS["rise_after_window"]
    cmp = [(at(515e-9), 1)]
    assert failures(run, right_table(run, cmp)) == 0


def test_comparator_pulse_run_passes():
    run = RUNS["pulse_between_samples"]
    cmp = [(at(535e-9), 1), (at(620e-9), 0), (at(1095e-9), 1)]
    assert failures(run, right_table(run, cmp)) == 0


def test_comparator_rise_too_early_fails():
    run = RUNS["rise_after_window"]
    texts = failed_texts(run, right_table(run, [(at(420e-9), 1)]))
    assert len(texts) == 1 and "allows code 6 held, designed for code 5 held" in texts[0]


def test_hold_before_comparator_rise_fails():
    run = RUNS["rise_after_window"]
    codes, done, miss = right_changes(run)
    codes = [(instant, value) for instant, value in codes if value != 5]
    done = [(done[0][0] - STEP, 1)]
    assert failures(run, table(run, codes, done, miss, cmp=[(at(515e-9), 1)])) >= 2


@pytest.mark.parametrize("name", [name for name, run in RUNS.items() if run.amplitude])
@pytest.mark.parametrize("delay", [5e-9, 40e-9, 80e-9])
def test_comparator_stimulus_keeps_its_outcome(name, delay):
    """Each designed IFAMP switch still gives one outcome if CMP follows it late."""
    run = RUNS[name]
    corners = run.amplitude[1::2]
    spans, level = [], 0
    for (instant, _), (_, value) in zip(corners, run.amplitude[2::2]):
        if value > 0 and not level:
            opened = instant + delay
        elif value == 0 and level:
            spans.append((opened, instant + delay))
        level = value > 0
    if level:
        spans.append((opened, run.stop_s))
    release = run.releases[0] + EDGE / 2
    assert logic.allowed_outcomes(spans, release) == [run.outcomes[0]]


@pytest.mark.parametrize("name", [name for name, run in RUNS.items() if run.comparator])
def test_sampling_runs_give_their_outcome(name):
    """The CMP source of each sampling run, read as the bench reads CMP, gives its designed outcome."""
    run = RUNS[name]
    time = np.arange(0, run.stop_s, 0.05e-9)
    level = np.interp(time, *zip(*run.comparator))
    rises = logic.settle.crossings(time, level, VDD / 2, 1)
    falls = list(logic.settle.crossings(time, level, VDD / 2, -1)) + [run.stop_s]
    spans = list(zip(rises, falls))
    assert logic.allowed_outcomes(spans, RELEASE) == [run.outcomes[0]]
    instants = [logic.sampling_instant(logic.RELEASE_S, tick) + shift for tick in range(1, 9) for shift in (0, PERIOD)]
    assert min(abs(edge - instant) for edge in np.concatenate([rises, falls[:-1]])
               for instant in instants) == pytest.approx(3e-9, abs=0.1e-9)


def test_sampling_runs_cover_both_instants_and_both_sides():
    names = [name for name, run in RUNS.items() if run.comparator]
    for tick in (3, 8):
        for kind in ("rise_before_sample", "rise_after_sample", "rise_before_later", "rise_after_later",
                     "fall_before_sample", "fall_after_sample"):
            assert f"{kind}_{tick}" in names


def test_results_are_followed_past_their_rise():
    for run in RUNS.values():
        if run.scenario in ("placement", "sampling instant"):
            assert run.stop_s - (run.releases[-1] + logic.tick_of(run.outcomes[-1]) * STEP) >= 2.4e-6


def test_sampling_deck_leaves_the_model_output_open(tmp_path):
    text = logic.deck(RUNS["rise_after_sample_3"], tmp_path / logic.LOGIC, "table.txt", tmp_path / logic.CARD)
    assert "Vcmp  cmp_src" in text and "Nfe    IFAMP IFFREQ cmp_open" in text


# ---------------------------------------------------------------- scenario lines

@pytest.mark.parametrize("order", [1, -1])
def test_scenario_line_spread_in_both_orders(order):
    items = [logic.Checked("a", [logic.Finding(True, "x")], "a DONE", [30.0]),
             logic.Checked("b", [logic.Finding(False, "y"), logic.Finding(True, "z")], "b DONE", [5.5])][::order]
    line = logic.scenario_line("release phase", items)
    assert "DONE and MISS 5.50 to 30.00 ns after their nominal times" in line
    assert line.endswith("1 of 3 expectations failed")


# ---------------------------------------------------------------- scenario design

def test_runs_cover_the_scenarios():
    assert {run.scenario for run in RUNS.values()} == set(logic.SCENARIOS)
    assert sorted(run.kin for run in RUNS.values() if run.scenario == "placement") == [0, 1, 2, 3, 4, 5, 6, 7, 20]


def test_phases_span_the_clock_period():
    phases = sorted((run.releases[0] + EDGE / 2 - FIRST) % PERIOD
                    for run in RUNS.values() if run.scenario == "release phase")
    assert len(phases) == 8
    assert phases[0] < 1e-9 and phases[-1] > PERIOD - 1e-9


def test_no_stop_inside_a_window():
    for run in RUNS.values():
        release = run.releases[-1] + EDGE / 2
        for _, _, tick in logic.expected_events(run.outcomes[-1]):
            low, high = logic.window(release, tick)
            assert not low < run.stop_s < high, run.name


def test_stop_inside_a_window_is_refused():
    run = dataclasses.replace(RUNS["placement_4"], stop_s=logic.RELEASE_S + 2 * STEP + 10e-9)
    with pytest.raises(ValueError):
        logic.check_run(run, right_table(run))


# ---------------------------------------------------------------- unreadable results

def test_short_run_fails():
    run = RUNS["placement_4"]
    with pytest.raises(ValueError):
        logic.check_run(run, table(run, *right_changes(run), stop=run.stop_s - 100e-9))


def test_reset_unlike_the_scenario_fails():
    with pytest.raises(ValueError):
        logic.check_run(RUNS["reset_mid_sweep"], right_table(RUNS["placement_5"]))


def test_missing_vector_fails():
    data = right_table(RUNS["placement_4"])
    del data["v(miss)"]
    with pytest.raises(KeyError):
        logic.check_run(RUNS["placement_4"], data)


def write_run(path, run):
    data = right_table(run)
    write_table(path, [(name, data[name]) for name in ("time",) + COLUMNS])


@pytest.mark.parametrize("kind", DAMAGES)
def test_damaged_table_fails(tmp_path, kind):
    path = tmp_path / "logic_placement_4.txt"
    write_run(path, RUNS["placement_4"])
    damage(path, kind)
    with pytest.raises((OSError, ValueError)):
        logic.check_run(RUNS["placement_4"], waves.read(path))


def test_garbled_case_fails():
    with pytest.raises(ValueError):
        waves.read(CASES / "logic_garbled.txt")


def test_main_prints_no_figure_on_a_missing_table(tmp_path, monkeypatch, capsys):
    def missing(run, folder, card, osdi):
        return waves.read(folder / f"logic_{run.name}.txt")

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "simulate", missing)
    monkeypatch.setattr(logic, "logic_subckt", lambda vdd: "* logic\n")
    fails_without_figures(logic.main, [], capsys)


def test_main_counts_failures(tmp_path, monkeypatch, capsys):
    def right(run, folder, card, osdi):
        path = folder / f"logic_{run.name}.txt"
        write_run(path, run)
        return waves.read(path)

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "runs", lambda: [RUNS["placement_4"], RUNS["placement_none"]])
    monkeypatch.setattr(logic, "simulate", right)
    monkeypatch.setattr(logic, "logic_subckt", lambda vdd: "* logic\n")
    monkeypatch.setattr(logic, "fitted_card", lambda folder: folder / logic.CARD)
    logic.main([])
    captured = capsys.readouterr()
    assert captured.out.splitlines()[-1] == "failures = 0"
    assert captured.err.startswith("placement: expected")
    assert (tmp_path / logic.LOG).is_file()


def test_deck_has_every_placeholder_filled(tmp_path):
    for run in (RUNS["placement_4"], RUNS["rise_after_window"], RUNS["reset_mid_sweep"]):
        text = logic.deck(run, tmp_path / logic.LOGIC, "table.txt", tmp_path / logic.CARD)
        assert "${" not in text and "set num_threads=1" in text
        assert ("model_mixer kin=4" in text) == (run.name == "placement_4")
