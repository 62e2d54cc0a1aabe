# =============================================================================
# logic.py  self-checking bench of the sweep logic around the model
# =============================================================================

import argparse
import dataclasses
import math
import pathlib
import re
import string
import subprocess
import sys

import numpy as np

from measure import post, settle, waves
from model import bench, fit
from model.cosim import logic_subckt

ROOT = pathlib.Path(__file__).resolve().parents[1]

# ---------------------------------------------------------------- bench files
DECK  = ROOT / "benches" / "logic.spice"
MIXER = ROOT / "model" / "mixer.inc"
OSDI  = ROOT / "build" / "model" / "frontend.osdi"
CARD  = "frontend.model"      # fitted in the run folder
LOGIC = "logic_rtl.inc"
LOG   = "logic.log"
CORNER = "tt"

# A run takes about a second. ngspice hangs when Icarus cannot load the
# compiled logic, so each run is stopped after this long.
RUN_TIMEOUT_S = 120

# ---------------------------------------------------------------- bench timing
VDD           = 1.2
PERIOD_S      = 31.25e-9
CLOCK_DELAY_S = 15.625e-9
EDGE_S        = 0.2e-9
STEP_S        = 250e-9
TICKS         = 8             # tick 8 samples code 0
RELEASE_S     = 50e-9         # start of the RST_N edge
FBAND_GHZ     = 0.3
IF_VPP        = 2e-3 / (1 + FBAND_GHZ ** 2)
NONE_KIN      = 20            # code 7 at 19.2 GHz, the others further out
FOLLOW_S      = 2.4e-6        # DONE and MISS are watched this long after they rise
SAMPLE_SIDE_S = 3e-9          # CMP edges this far either side of a sampling instant
SAMPLE_CLEAR_S = 1e-9         # no measured CMP edge may lie closer than this to one

# ---------------------------------------------------------------- tolerances
# The bridges and d_cosim put about 2.1 ns between a CLK or RST_N edge and the
# output crossing that it causes, so every window closes 3 ns late.
LAUNCH_S = 3e-9
MERGE_S  = 1e-9               # bit crossings this close are one code change
RAIL_S   = 1e-9               # longest stretch of an output between 20% and 80% of VDD
LEVEL    = VDD / 2
MISS     = "miss"

OUTPUTS = ("v(code2)", "v(code1)", "v(code0)", "v(done)", "v(miss)")


# ---------------------------------------------------------------- scenarios

@dataclasses.dataclass(frozen=True)
class Run:
    """One simulation: RST_N releases with their outcomes, and the IF."""
    name: str
    scenario: str
    stop_s: float
    outcomes: tuple               # held code or MISS for each release
    releases: tuple = (RELEASE_S,)
    resets: tuple = ()            # RST_N falls, one before each later release
    kin: int | None = None        # mixer in-band code
    amplitude: tuple = ()         # IFAMP corners (s, Vpp) in place of the mixer, IF in band
    comparator: tuple = ()        # CMP corners (s, V) from a bench source, the model's output left open

    @property
    def by_comparator(self):
        return bool(self.amplitude or self.comparator)


SCENARIOS = {
    "placement": "every placement, code k held with DONE within one period after 250 x (8 - k) ns "
                 "for k = 0 to 7, MISS after 2000 ns with no code in band",
    "reset mid-sweep": "code 7 during a reset at code 5, then a full sweep from the second release to DONE on code 5",
    "reset after result": "code 7 with DONE and MISS low during a reset after DONE and after MISS, "
                          "then a new sweep from the second release",
    "comparator rise": "CMP rising after one sampling window is held at the next tick, not earlier",
    "comparator fall": "a CMP pulse between samples is not held, and a CMP high at its sample "
                       "and falling later stays held with DONE",
    "release phase": "steps and DONE on code 0 within their windows for 8 release phases over the CLK period",
    "sampling instant": "CMP edges 3 ns either side of the CLK rises two and one periods before ticks 3 and 8, "
                        "held only where CMP is high at the rise two periods before the tick",
}


def tick_of(outcome):
    return TICKS if outcome == MISS else TICKS - outcome


def settled_stop(release, outcome):
    """FOLLOW_S past the outcome's window, so that a sweep going on or a result dropped would show."""
    return release + tick_of(outcome) * STEP_S + PERIOD_S + LAUNCH_S + FOLLOW_S


def first_clock_rise(release):
    """Middle of the first CLK rise after the middle of an RST_N rise that starts at release."""
    first = CLOCK_DELAY_S + EDGE_S / 2
    count = math.floor((release + EDGE_S / 2 - first) / PERIOD_S) + 1
    return first + max(count, 0) * PERIOD_S


def tick_edge(release, tick):
    """The CLK rise at which a tick acts: the first after the release is counted as one, the tick the ninth."""
    return first_clock_rise(release) + 8 * tick * PERIOD_S


def sampling_instant(release, tick):
    """The CLK rise whose CMP sample decides the tick, two periods before it."""
    return tick_edge(release, tick) - 2 * PERIOD_S


def comparator_steps(*edges):
    """CMP between VSS and VDD with 0.2 ns edges centred on the given (time, level) pairs."""
    points, level = [(0.0, 0.0)], 0.0
    for instant, new in edges:
        points += [(instant - EDGE_S / 2, level), (instant + EDGE_S / 2, new)]
        level = new
    return tuple(points)


def ifamp_steps(*corners):
    """IFAMP that switches between off and in band at the given times, 1 ns edges."""
    points, level = [(0.0, 0.0)], 0.0
    for instant in corners:
        points.append((instant, level))
        level = IF_VPP - level
        points.append((instant + 1e-9, level))
    return tuple(points)


def runs():
    release = RELEASE_S
    items = []

    for code in range(8):
        items.append(Run(f"placement_{code}", "placement", settled_stop(release, code), (code,), kin=code))
    items.append(Run("placement_none", "placement", settled_stop(release, MISS), (MISS,), kin=NONE_KIN))

    # Reset at code 5, after its step and before its sample.
    second = 700e-9
    items.append(Run("reset_mid_sweep", "reset mid-sweep", settled_stop(second, 5), (5, 5),
                     releases=(release, second), resets=(600e-9,), kin=5))

    second = 800e-9
    items.append(Run("reset_after_done", "reset after result", settled_stop(second, 6), (6, 6),
                     releases=(release, second), resets=(700e-9,), kin=6))
    second = 2300e-9
    items.append(Run("reset_after_miss", "reset after result", second + 2 * STEP_S + PERIOD_S + LAUNCH_S + 10e-9,
                     (MISS, MISS), releases=(release, second), resets=(2200e-9,), kin=NONE_KIN))

    # The first rise comes a few ns after tick 2's last possible sampling
    # window and before its tick, the second one halfway to tick 3's window.
    for name, delay in (("rise_after_window", 2e-9), ("rise_mid_gap", 80e-9)):
        items.append(Run(name, "comparator rise", settled_stop(release, 5), (5,),
                         amplitude=ifamp_steps(release + 2 * STEP_S + delay)))

    items.append(Run("pulse_between_samples", "comparator fall", settled_stop(release, 3), (3,),
                     amplitude=ifamp_steps(release + 2 * STEP_S + 20e-9, release + 2 * STEP_S + 100e-9,
                                           release + 4 * STEP_S + 80e-9)))
    # Code 5 is held at tick 3 and CMP falls after it, so ticks 4 and 5 pass with CMP low.
    items.append(Run("fall_after_sample", "comparator fall", release + 5 * STEP_S + PERIOD_S + LAUNCH_S + 10e-9, (5,),
                     amplitude=ifamp_steps(release + 2 * STEP_S + 80e-9, release + 3 * STEP_S + 50e-9)))

    # CMP edges either side of the deciding sample two periods before a tick,
    # and of the one a period later, which a decision from the first stage
    # or a synchroniser on the falling edge would take instead.
    for tick in (3, 8):
        decide = sampling_instant(release, tick)
        later = decide + PERIOD_S
        held = TICKS - tick
        after = MISS if tick == TICKS else held - 1
        for name, rise, outcome in ((f"rise_before_sample_{tick}", decide - SAMPLE_SIDE_S, held),
                                    (f"rise_after_sample_{tick}", decide + SAMPLE_SIDE_S, after),
                                    (f"rise_before_later_{tick}", later - SAMPLE_SIDE_S, after),
                                    (f"rise_after_later_{tick}", later + SAMPLE_SIDE_S, after)):
            items.append(Run(name, "sampling instant", settled_stop(release, outcome), (outcome,),
                             comparator=comparator_steps((rise, VDD))))
        # CMP rises after the tick before and falls next to the deciding sample.
        start = tick_edge(release, tick - 1) + 20e-9
        for name, fall, outcome in ((f"fall_before_sample_{tick}", decide - SAMPLE_SIDE_S, MISS),
                                    (f"fall_after_sample_{tick}", decide + SAMPLE_SIDE_S, held),
                                    (f"fall_after_later_{tick}", later + SAMPLE_SIDE_S, held)):
            items.append(Run(name, "sampling instant", settled_stop(release, outcome), (outcome,),
                             comparator=comparator_steps((start, VDD), (fall, 0.0))))

    # Releases in equal steps from 0.5 ns after a CLK rise to 0.5 ns before the next.
    clock_rise = CLOCK_DELAY_S + EDGE_S / 2 + PERIOD_S
    for phase in range(8):
        start = clock_rise + 0.5e-9 + phase * (PERIOD_S - 1e-9) / 7 - EDGE_S / 2
        items.append(Run(f"phase_{phase}", "release phase", settled_stop(start, 0), (0,),
                         releases=(start,), kin=0))
    return items


# ---------------------------------------------------------------- deck

def reset_points(run):
    points = [(0.0, 0.0)]
    for index, release in enumerate(run.releases):
        points += [(release, 0.0), (release + EDGE_S, VDD)]
        if index < len(run.resets):
            fall = run.resets[index]
            points += [(fall, VDD), (fall + EDGE_S, 0.0)]
    return points


def pwl(points):
    return " ".join(f"{instant:.9g} {value:.6g}" for instant, value in points)


def deck(run, logic, table, card, osdi=OSDI):
    model_output = "CMP"
    if run.comparator:
        source = (f"Vamp  IFAMP  0 0\n"
                  f"Vfreq IFFREQ 0 {FBAND_GHZ}\n"
                  f"Vcmp  cmp_src 0 pwl({pwl(run.comparator)})\n"
                  f"Rcmp  cmp_src CMP 50")
        model_output = "cmp_open"
    elif run.amplitude:
        source = (f"Vamp  IFAMP  0 pwl({pwl(run.amplitude)})\n"
                  f"Vfreq IFFREQ 0 {FBAND_GHZ}")
    else:
        source = f"Xmix  IFAMP IFFREQ VCTRL VDD 0 model_mixer kin={run.kin} fband={FBAND_GHZ}"
    values = {
        "logic": logic, "mixer": MIXER, "card": card, "osdi": osdi, "table": table,
        "vdd": f"{VDD:g}", "clock_delay": f"{CLOCK_DELAY_S:.6g}",
        "clock_high": f"{PERIOD_S / 2 - EDGE_S:.6g}", "clock_period": f"{PERIOD_S:.6g}",
        "reset": pwl(reset_points(run)), "source": source, "stop": f"{run.stop_s:.9g}",
        "model_cmp": model_output,
    }
    return string.Template(DECK.read_text()).substitute(values)


def simulate(run, folder, card, osdi=OSDI):
    """Run one scenario's deck in folder and return its table."""
    for path in (DECK, MIXER, card, osdi):
        if not pathlib.Path(path).is_file():
            raise FileNotFoundError(f"{path} is missing")
    deck_name, log_name, table_name = (f"logic_{run.name}{suffix}" for suffix in (".sp", ".log", ".txt"))
    (folder / table_name).unlink(missing_ok=True)
    (folder / deck_name).write_text(deck(run, folder.resolve() / LOGIC, table_name, card, osdi))
    with open(folder / log_name, "w") as log:
        try:
            done = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                  timeout=RUN_TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise OSError(f"ngspice did not finish in {RUN_TIMEOUT_S} s, see {folder / log_name}") from None
    if done.returncode != 0:
        raise OSError(f"ngspice stopped with code {done.returncode}, see {folder / log_name}")
    # Icarus reports a vvp it cannot read as a syntax error and a warning about
    # the port counts, and the run then goes on without the logic.
    complaint = re.search(r"^.*\b(error|fatal|warning)\b.*$", (folder / log_name).read_text(), flags=re.M | re.I)
    if complaint:
        raise OSError(f"ngspice reported '{complaint.group(0).strip()}', see {folder / log_name}")
    return waves.read(folder / table_name)


# ---------------------------------------------------------------- waveforms

@dataclasses.dataclass(frozen=True)
class Event:
    time: float
    kind: str                     # "code", "DONE" or "MISS"
    value: int

    def __str__(self):
        if self.kind == "code":
            return f"code {self.value} at {self.time * 1e9:.2f} ns"
        return f"{self.kind} {'rise' if self.value else 'fall'} at {self.time * 1e9:.2f} ns"


class Trace:
    """The saved vectors of one run, with the outputs as events."""

    def __init__(self, table):
        self.time = np.asarray(waves.column(table, "time"), dtype=float)
        self.vectors = {}
        for name in ("v(clk)", "v(rst_n)", "v(cmp)") + OUTPUTS:
            self.time, self.vectors[name] = settle.check_time(self.time, waves.column(table, name))
        self.events = self._events()

    def level(self, name, when):
        return int(settle.value_at(self.time, self.vectors[name], when) > LEVEL)

    def edges(self, name, direction):
        return settle.crossings(self.time, self.vectors[name], LEVEL, direction)

    def code(self, when):
        value = 0
        for name in OUTPUTS[:3]:
            value = 2 * value + self.level(name, when)
        return value

    def state(self, when):
        """Code, DONE and MISS at a moment."""
        return self.code(when), self.level("v(done)", when), self.level("v(miss)", when)

    def _events(self):
        events = []
        crossings = np.sort(np.concatenate([self.edges(name, 0) for name in OUTPUTS[:3]]))
        previous = self.code(self.time[0])
        index = 0
        while index < len(crossings):
            first = last = crossings[index]
            while index + 1 < len(crossings) and crossings[index + 1] - first < MERGE_S:
                index += 1
                last = crossings[index]
            index += 1
            value = self.code(min(last + MERGE_S / 2, self.time[-1]))
            if value != previous:
                events.append(Event(float(first), "code", value))
                previous = value
        for kind in ("DONE", "MISS"):
            name = f"v({kind.lower()})"
            for direction in (1, -1):
                events += [Event(float(instant), kind, int(direction > 0)) for instant in self.edges(name, direction)]
        return sorted(events, key=lambda event: event.time)

    def between(self, start, end):
        return [event for event in self.events if start < event.time <= end]

    def off_rail(self):
        """Stretches longer than RAIL_S with an output between 20% and 80% of VDD."""
        found = []
        for name in OUTPUTS:
            middle = (self.vectors[name] > 0.2 * VDD) & (self.vectors[name] < 0.8 * VDD)
            changes = np.diff(np.concatenate([[0], middle.astype(int), [0]]))
            for start, stop in zip(np.nonzero(changes > 0)[0], np.nonzero(changes < 0)[0]):
                if self.time[stop - 1] - self.time[start] > RAIL_S:
                    found.append(f"{name} from {self.time[start] * 1e9:.2f} to {self.time[stop - 1] * 1e9:.2f} ns")
        return found

    def high_spans(self, start, end):
        """Spans of CMP high from start to end."""
        rises = [instant for instant in self.edges("v(cmp)", 1) if start < instant <= end]
        falls = [instant for instant in self.edges("v(cmp)", -1) if start < instant <= end]
        marks = sorted([(instant, 1) for instant in rises] + [(instant, 0) for instant in falls])
        spans, opened = [], start if self.level("v(cmp)", start) else None
        for instant, high in marks:
            if high and opened is None:
                opened = instant
            elif not high and opened is not None:
                spans.append((opened, instant))
                opened = None
        if opened is not None:
            spans.append((opened, end))
        return spans


# ---------------------------------------------------------------- expectations

@dataclasses.dataclass
class Finding:
    passed: bool
    text: str


def window(release, tick):
    start = release + tick * STEP_S
    return start, start + PERIOD_S + LAUNCH_S


def expected_events(outcome):
    """(kind, value, tick) of a sweep from a release to its outcome."""
    last = tick_of(outcome)
    events = [("code", 7 - tick, tick) for tick in range(1, last)]
    events.append(("MISS", 1, last) if outcome == MISS else ("DONE", 1, last))
    return events


def allowed_outcomes(spans, release):
    """Outcomes that the sampling rule allows for the CMP high spans after a release.

    Each tick is decided by CMP at the CLK rise two periods before it. A CMP
    edge within SAMPLE_CLEAR_S of such a rise leaves the run undecided.
    """
    for tick in range(1, TICKS + 1):
        instant = sampling_instant(release, tick)
        near = [edge for span in spans for edge in span if abs(edge - instant) < SAMPLE_CLEAR_S]
        if near:
            raise ValueError(f"a CMP edge lies {(near[0] - instant) * 1e9:+.2f} ns from the sample of tick {tick}")
        if any(rise < instant < fall for rise, fall in spans):
            return [TICKS - tick]
    return [MISS]


def describe(outcome):
    return "MISS" if outcome == MISS else f"code {outcome} held"


def check_sweep(wave, release, end, outcome):
    """Findings of one sweep from a release to end, the next reset or the end of the run."""
    findings = []
    seen = wave.between(release, end)
    used = set()
    for kind, value, tick in expected_events(outcome):
        low, high = window(release, tick)
        if low < end < high:
            raise ValueError(f"{end * 1e9:.2f} ns lies inside the window of {kind} {value}")
        if low >= end:
            break
        label = f"{kind} {value}" if kind == "code" else kind
        span = f"{(low - release) * 1e9:.2f} to {(high - release) * 1e9:.2f} ns"
        match = next((index for index, event in enumerate(seen)
                      if index not in used and event.kind == kind and event.value == value), None)
        if match is None:
            findings.append(Finding(False, f"{label} expected from {span} after the release, never seen"))
            continue
        used.add(match)
        instant = seen[match].time - release
        inside = low - release < instant <= high - release
        findings.append(Finding(inside, f"{label} at {instant * 1e9:.2f} ns after the release, "
                                        f"window {span}"))
    extra = [str(event) for index, event in enumerate(seen) if index not in used]
    findings.append(Finding(not extra, "no other output change" + (f", seen {', '.join(extra)}" if extra else "")))
    return findings


def check_reset(wave, start, release, code_from=None):
    """Code 7 from code_from (start unless given), and DONE and MISS low from start, up to the release."""
    code_from = start if code_from is None else code_from
    problems = []
    code = wave.code(code_from)
    if code != 7:
        problems.append(f"code {code} at {code_from * 1e9:.2f} ns")
    done, miss = wave.level("v(done)", start), wave.level("v(miss)", start)
    if done or miss:
        problems.append(f"DONE {done} and MISS {miss} at {start * 1e9:.2f} ns")
    problems += [str(event) for event in wave.between(start, release)
                 if event.kind != "code" or event.time > code_from]
    text = f"code 7, DONE and MISS low in reset from {start * 1e9:.2f} to {release * 1e9:.2f} ns"
    return Finding(not problems, text + (f", seen {', '.join(problems)}" if problems else ""))


def reset_edges(wave, run):
    """Measured RST_N rises and falls, which must follow the scenario's PWL."""
    rises, falls = wave.edges("v(rst_n)", 1), wave.edges("v(rst_n)", -1)
    designed_rises = [instant + EDGE_S / 2 for instant in run.releases]
    designed_falls = [instant + EDGE_S / 2 for instant in run.resets]
    for measured, designed, what in ((rises, designed_rises, "rises"), (falls, designed_falls, "falls")):
        if len(measured) != len(designed) or np.any(np.abs(np.asarray(measured) - designed) > 1e-9):
            raise ValueError(f"RST_N {what} at {np.round(np.asarray(measured) * 1e9, 2)} ns, "
                             f"not at {np.round(np.asarray(designed) * 1e9, 2)} ns")
    return list(rises), list(falls)


@dataclasses.dataclass
class Checked:
    """Findings of one run, what it showed, and how late each DONE or MISS came after its nominal time."""
    name: str
    findings: list
    account: str
    lateness_ns: list

    @property
    def failed(self):
        return sum(not finding.passed for finding in self.findings)


def check_run(run, table):
    wave = Trace(table)
    if wave.time[-1] < run.stop_s - 1e-12:
        raise ValueError(f"{run.name}: the run ends at {wave.time[-1] * 1e9:.2f} ns, "
                         f"before {run.stop_s * 1e9:.2f} ns")
    releases, falls = reset_edges(wave, run)
    clock = wave.edges("v(clk)", 1)
    if not len(clock) or clock[0] >= releases[0]:
        raise ValueError(f"{run.name}: CLK does not rise before the release")

    findings = []
    off = wave.off_rail()
    findings.append(Finding(not off, "outputs at the rails" + (f", off at {', '.join(off)}" if off else "")))

    # Under d_cosim the logic sees no RST_N fall at time zero, so its outputs
    # stay at 0 V until the first CLK rise applies the reset. The code is
    # judged from that rise on, DONE and MISS from the start.
    findings.append(check_reset(wave, wave.time[0], releases[0], code_from=float(clock[0]) + LAUNCH_S))

    account, lateness_ns = [], []
    for index, release in enumerate(releases):
        end = falls[index] if index < len(falls) else float(wave.time[-1])
        outcome = run.outcomes[index]
        if run.by_comparator:
            spans = wave.high_spans(release, end)
            allowed = allowed_outcomes(spans, release)
            edges = ", ".join(f"{(rise - release) * 1e9:.2f} to {(fall - release) * 1e9:.2f}" for rise, fall in spans)
            findings.append(Finding(allowed == [outcome],
                                    f"CMP high from {edges or 'nowhere'} ns after the release allows "
                                    f"{' or '.join(describe(item) for item in allowed)}, "
                                    f"designed for {describe(outcome)}"))
        findings += check_sweep(wave, release, end, outcome)

        results = [event for event in wave.between(release, end) if event.kind in ("DONE", "MISS") and event.value]
        if results:
            result = results[0]
            instant = result.time - release
            code = wave.code(min(result.time + MERGE_S, wave.time[-1]))
            account.append(f"{result.kind} at {instant * 1e9:.2f} ns on code {code}")
            nominal = tick_of(MISS if result.kind == "MISS" else code) * STEP_S
            lateness_ns.append((instant - nominal) * 1e9)
        else:
            account.append(f"code {wave.code(end)} at {(end - release) * 1e9:.2f} ns")
        if index < len(falls):
            findings.append(check_reset(wave, falls[index] + LAUNCH_S, releases[index + 1]))
            account.append("reset")
    return Checked(run.name, findings, f"{run.name} {', '.join(account)}", lateness_ns)


def scenario_line(scenario, checked):
    """What a scenario expected and showed, and how many of its expectations failed."""
    failed = sum(item.failed for item in checked)
    total = sum(len(item.findings) for item in checked)
    seen = "; ".join(item.account for item in checked)
    lateness = [value for item in checked for value in item.lateness_ns]
    if lateness:
        seen += (f"; DONE and MISS {min(lateness):.2f} to {max(lateness):.2f} ns after their nominal times, "
                 f"limit {(PERIOD_S + LAUNCH_S) * 1e9:.2f} ns")
    return f"{scenario}: expected {SCENARIOS[scenario]}. Seen {seen}. {failed} of {total} expectations failed"


# ---------------------------------------------------------------- command

def fitted_card(folder):
    """The model card fitted to the blocks on transistors at tt in this run."""
    header, netlist, vdd, corner = bench.environment()
    if corner != CORNER or not math.isclose(vdd, VDD):
        raise OSError(f"the logic bench runs at {CORNER} and {VDD:g} V, not at {corner} and {vdd:g} V")
    parameters = bench.parameters_of(bench.characterise(folder, header, netlist, vdd))
    card = folder / CARD
    card.write_text(fit.card(parameters, f"frontend_fit at {corner}, written by python3 -m measure.logic"))
    return card


def measure(folder, card, osdi=OSDI):
    (folder / LOGIC).write_text(logic_subckt(VDD))
    grouped, details = {}, []
    for run in runs():
        checked = check_run(run, simulate(run, folder, card, osdi))
        grouped.setdefault(run.scenario, []).append(checked)
        details += [f"{run.name}: {'pass' if finding.passed else 'FAIL'} {finding.text}"
                    for finding in checked.findings]

    lines = [scenario_line(scenario, checked) for scenario, checked in grouped.items()]
    failures = sum(item.failed for checked in grouped.values() for item in checked)
    (folder / LOG).write_text("\n".join(lines + [""] + details) + "\n")
    return failures, lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.logic")
    parser.add_argument("--osdi", type=pathlib.Path, default=OSDI, help="compiled front-end model")
    args = parser.parse_args(argv)
    folder = post.run_folder("logic")

    def compute():
        try:
            card = fitted_card(folder)
        except bench.BenchError as error:
            raise OSError(str(error)) from None
        failures, lines = measure(folder, card.resolve(), args.osdi.resolve())
        for line in lines:
            print(line, file=sys.stderr)
        cpu = sum(bench.CPU_S.values())
        return {"failures": failures}, [f"ngspice CPU time {cpu:.4g} s for the characterisation"]

    post.publish("logic", compute)


if __name__ == "__main__":
    main()
