"""Tests of the whole-generator reports of the mean, the wake-up and the CODE steps"""

from pathlib import Path

import numpy as np
import pytest

from soave_stim import measure, record, report

CASES = Path(__file__).parent / "cases"
CLOCK = record.CLOCK_PERIOD
HIGH = 1.2


def cosine(position):
    return np.cos(2 * np.pi * position / measure.STEPS)


class Record:
    """A synthetic wrdata record built from a staircase, strobes and spikes.

    OUT holds one level a clock from the end of the wake-up park at start,
    and moves within 4 ns of each clock edge. Each strobe is a list of edge
    times, each crossing half the supply exactly at its time.
    """

    def __init__(self, start, parked=0.55):
        self.start = start
        self.parked = parked
        self.levels = []
        self.strobes = {}
        self.levels_of = {}
        self.spikes = []

    def stepping(self, means, peak=0.2, first_position=32):
        """Append one clock a mean, stepping the cosine from the given position."""
        position = first_position
        for mean in means:
            self.levels.append(mean + peak * cosine(position))
            position = (position + 1) % measure.STEPS
        return position

    def hold(self, level, clocks):
        self.levels += [level] * clocks

    def edges(self, name, times, starts_high=False):
        self.strobes[name] = (starts_high, sorted(times))

    def level(self, name, moments, values):
        """An analog column, linear between the given points."""
        self.levels_of[name] = (moments, values)

    def spike(self, moment, height):
        self.spikes.append((moment, height))

    def write(self, path, names):
        # Build OUT from its clock levels and spikes
        moments, values = [0.0, self.start - 2e-9], [self.parked, self.parked]
        for k, level in enumerate(self.levels):
            edge = self.start + k * CLOCK
            moments += [edge + 2e-9, edge + CLOCK - 2e-9]
            values += [level, level]
        moments, values = np.array(moments), np.array(values)
        grid = set(moments)
        for moment, _ in self.spikes:
            grid |= {moment - 5e-9, moment, moment + 5e-9}
        for points, _ in self.levels_of.values():
            grid |= set(points)

        # Put each strobe edge on the grid, 1 ns either side
        for _, times in self.strobes.values():
            for moment in times:
                grid |= {moment - 1e-9, moment + 1e-9}
        # Merge points closer than 0.1 ps, which the record's digits cannot tell apart
        time = np.unique(np.round(np.array(sorted(grid)), 13))
        out = np.interp(time, moments, values)
        for moment, height in self.spikes:
            out += np.interp(time, [moment - 5e-9, moment, moment + 5e-9], [0, height, 0], left=0, right=0)

        columns = {"out": out}
        for name, (starts_high, times) in self.strobes.items():
            state = np.full(time.size, starts_high)
            for moment in times:
                state = state ^ (time > moment)
            columns[name] = np.where(state, HIGH, 0.0)
        for name, (points, values) in self.levels_of.items():
            columns[name] = np.interp(time, points, values)
        lines = [" ".join(["time"] + names)]
        lines += [" ".join(f"{value:.12e}" for value in [t] + [columns[name][i] for name in names])
                  for i, t in enumerate(time)]
        path.write_text("\n".join(lines) + "\n")
        return path


# Mean bench: park ends at 20 us, the bench's charge lands in step 1, and
# the shares at p = 65 fall half a clock into their step, at steps 161 and
# 289, so the dumps act from steps 163 and 291 (p = 67).
MEAN_START = 20e-6
SHARES = (161, 289)


def mean_record(path, settled, error, alpha, clocks=330):
    """A mean-bench record whose means approach settled by (1 - alpha) at each dump."""
    dumps = [share + 2 for share in SHARES]
    means = [settled + error * (1 - alpha) ** sum(k >= dump for dump in dumps) for k in range(clocks)]
    made = Record(MEAN_START)
    made.stepping(means)
    made.edges("park", [MEAN_START], starts_high=True)
    made.edges("share", [edge for share in SHARES for edge in
                         (MEAN_START + (share + 0.1) * CLOCK, MEAN_START + (share + 0.5) * CLOCK)])
    made.edges("inject", [MEAN_START + 1.2 * CLOCK, MEAN_START + 1.5 * CLOCK])
    return made.write(path, ["out", "park", "share", "inject"])


@pytest.mark.parametrize("settled, error", [(0.5512, 4e-3), (0.5488, -4e-3), (0.5488, 4e-3)])
def test_mean_report_extrapolates_the_settled_mean(tmp_path, settled, error):
    print(f"report: mean settling to {settled * 1e3:.1f} mV from {error * 1e3:+.0f} mV, alpha 0.23")
    figures = report.mean(mean_record(tmp_path / "record.txt", settled, error, 0.23))
    assert figures["mean_settled_mv"] == pytest.approx(settled * 1e3, abs=1e-6)
    assert figures["offset_mv"] == pytest.approx(1.2, abs=1e-6)
    assert figures["alpha"] == pytest.approx(0.23, abs=1e-9)
    assert figures["mean_before_mv"] == pytest.approx((settled + error) * 1e3, abs=1e-6)
    assert figures["mean_first_dump_mv"] == pytest.approx((settled + 0.77 * error) * 1e3, abs=1e-6)


def test_mean_report_catches_a_doubled_loop_gain(tmp_path):
    print("report: mean record with alpha 0.46")
    figures = report.mean(mean_record(tmp_path / "record.txt", 0.5512, 4e-3, 0.46))
    assert figures["alpha"] == pytest.approx(0.46, abs=1e-9)
    assert figures["offset_mv"] == pytest.approx(1.2, abs=1e-6)


def test_mean_report_needs_two_dumps(tmp_path):
    print("report: mean record that ends 20 clocks after its second dump")
    with pytest.raises(measure.RecordError, match="ends less than"):
        report.mean(mean_record(tmp_path / "record.txt", 0.5512, 4e-3, 0.23, clocks=311))
    with pytest.raises(measure.RecordError, match="holds 1 dumps"):
        report.mean(mean_record(tmp_path / "record.txt", 0.5512, 4e-3, 0.23, clocks=200))


def test_garbled_or_missing_mean_record_fails(tmp_path):
    print("report: mean record with a word in a number, and none at all")
    with pytest.raises(measure.RecordError, match="unreadable"):
        report.mean(CASES / "mean_garbled_record.txt")
    with pytest.raises(measure.RecordError, match="missing"):
        report.mean(tmp_path / "record.txt")


def test_report_command_exits_on_a_missing_record(tmp_path, monkeypatch, capsys):
    print("report: the mean post script in a folder without a record")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        report.print_figures("report", report.BENCHES, "mean")
    assert "missing" in str(stop.value.code)
    assert "offset_mv" not in capsys.readouterr().out


# Wake-up bench: PD falls at 12 us and the wake-up park ends 64 clocks later
RELEASE = 12e-6


def wakeup_record(path, park_clocks=64, park_spike=3e-3, step_spike=-5e-3, glitch=0.0, clocks=300):
    """A wake-up record with one spike in park, one in step 3 and one just after park.

    The staircase falls from the mean after park, so a spike below step 3's
    level lies outside the band between steps 2 and 3 by its whole height.
    """
    start = RELEASE + park_clocks * CLOCK
    made = Record(start)
    made.stepping([0.55] * clocks)
    made.edges("park", [start], starts_high=True)
    made.edges("pd", [RELEASE], starts_high=True)
    made.spike(RELEASE + 10 * CLOCK, park_spike)
    made.spike(start + 3.5 * CLOCK, step_spike)
    if glitch:
        made.spike(start + 0.3 * CLOCK, glitch)
    return made.write(path, ["out", "park", "pd"])


@pytest.mark.parametrize("park_spike, step_spike", [(3e-3, -5e-3), (5e-3, -3e-3), (-5e-3, -3e-3)])
def test_wakeup_excursion_takes_the_larger_in_both_orders(tmp_path, park_spike, step_spike):
    print(f"report: wake-up with {park_spike * 1e3:+.0f} mV in park and {step_spike * 1e3:+.0f} mV in step 3")
    figures = report.wakeup(wakeup_record(tmp_path / "record.txt", park_spike=park_spike, step_spike=step_spike))
    assert figures["excursion_park_mv"] == pytest.approx(abs(park_spike) * 1e3, abs=1e-6)
    assert figures["excursion_steps_mv"] == pytest.approx(abs(step_spike) * 1e3, abs=1e-6)
    assert figures["excursion_mv"] == pytest.approx(5.0, abs=1e-6)
    assert figures["final_amplitude_mv"] == pytest.approx(200, abs=1e-6)
    assert figures["final_mean_mv"] == pytest.approx(550, abs=1e-6)


@pytest.mark.parametrize("park_clocks", [64, 84])
def test_wakeup_counts_clocks_from_the_release(tmp_path, park_clocks):
    print(f"report: wake-up park of {park_clocks} clocks, settled from the first step")
    figures = report.wakeup(wakeup_record(tmp_path / "record.txt", park_clocks=park_clocks))
    assert figures["settle_clocks"] == park_clocks + 64


def test_wakeup_reads_the_release_glitch(tmp_path):
    print("report: wake-up with 7 mV a third of a clock after park")
    figures = report.wakeup(wakeup_record(tmp_path / "record.txt", glitch=7e-3))
    assert figures["release_glitch_mv"] == pytest.approx(7.0, abs=1e-6)
    assert figures["excursion_steps_mv"] == pytest.approx(7.0, abs=1e-6)


def test_wakeup_without_a_release_fails(tmp_path):
    print("report: wake-up record whose PD never falls")
    path = wakeup_record(tmp_path / "record.txt")
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0]] + [" ".join(line.split()[:3] + ["1.2"]) for line in lines[1:]]) + "\n")
    with pytest.raises(measure.RecordError, match="never falls"):
        report.wakeup(path)


def test_garbled_wakeup_record_fails():
    print("report: wake-up record with a column missing from one line")
    with pytest.raises(measure.RecordError, match="ragged|unreadable"):
        report.wakeup(CASES / "wakeup_garbled_record.txt")


# Wake-up bench with a CODE step: after the wake-up park, 256 clocks of
# stepping reach p = 32 again, where a CODE park of 8 clocks moves the mean.
WAKE_STEPS = 256


def wakeup_step_record(path, old=0.55, codes=(7, 8), park_spike=4e-3, step_spike=-3e-3, park_position=32,
                       landing=None):
    """A wake-up record with a CODE park at a mean crossing, one spike in it and one in step 3 after it.

    The staircase falls after p = 32 and rises after p = 96, so a spike in
    step 3 against that direction lies outside the band by its whole height.
    """
    start = RELEASE + 64 * CLOCK
    new = landing if landing is not None else old + 0.01 * (codes[1] - codes[0])
    made = Record(start)
    before = WAKE_STEPS + park_position - 32
    position = made.stepping([old] * before)
    made.hold(new, 8)
    made.stepping([new] * 20, first_position=position)
    park_start = start + before * CLOCK
    park_end = park_start + 8 * CLOCK
    made.edges("park", [start, park_start + 3e-9, park_end + 3e-9], starts_high=True)
    made.edges("pd", [RELEASE], starts_high=True)
    made.level("pins", [0.0, 0.9 * park_start, 0.9 * park_start + 2e-9, 1.0],
               [codes[0] * HIGH, codes[0] * HIGH, codes[1] * HIGH, codes[1] * HIGH])
    made.spike(park_start + 3.5 * CLOCK, park_spike)
    made.spike(park_end + 3.5 * CLOCK, step_spike)
    return made.write(path, ["out", "park", "pd", "pins"])


@pytest.mark.parametrize("park_spike, step_spike", [(4e-3, -3e-3), (3e-3, -4e-3), (-4e-3, -3e-3)])
def test_wakeup_code_step_takes_the_larger_in_both_orders(tmp_path, park_spike, step_spike):
    print(f"report: CODE 7 to 8 after wake-up, {park_spike * 1e3:+.0f} mV in park, {step_spike * 1e3:+.0f} mV after")
    path = wakeup_step_record(tmp_path / "record.txt", park_spike=park_spike, step_spike=step_spike)
    figures = report.wakeup_code_step(path)
    assert figures["code_step_park_mv"] == pytest.approx(abs(park_spike) * 1e3, abs=1e-6)
    assert figures["code_step_steps_mv"] == pytest.approx(abs(step_spike) * 1e3, abs=1e-6)
    assert figures["code_step_excursion_mv"] == pytest.approx(4.0, abs=1e-6)
    assert figures["code_step_position"] == 32
    assert figures["final_mean_mv"] == pytest.approx(550, abs=1e-6)
    assert figures["settle_clocks"] == 128


@pytest.mark.parametrize("codes, distance", [((7, 9), 10.0), ((9, 8), 20.0)])
def test_wakeup_code_step_judges_against_the_new_mean(tmp_path, codes, distance):
    print(f"report: CODE {codes[0]} to {codes[1]} with OUT landing 10 mV above the old mean")
    path = wakeup_step_record(tmp_path / "record.txt", codes=codes, park_spike=0.0, step_spike=0.0, landing=0.56)
    figures = report.wakeup_code_step(path)
    assert figures["code_step_park_mv"] == pytest.approx(distance, abs=1e-6)


def test_wakeup_code_step_at_p96_steps_downward(tmp_path):
    print("report: CODE step at p = 96, the staircase falling after it")
    path = wakeup_step_record(tmp_path / "record.txt", park_spike=0.0, step_spike=0.0, park_position=96)
    figures = report.wakeup_code_step(path)
    assert figures["code_step_position"] == 96
    assert figures["code_step_excursion_mv"] == pytest.approx(0.0, abs=1e-6)


def test_wakeup_code_step_needs_a_step_at_a_crossing(tmp_path):
    print("report: wake-up records with no CODE change, and with a CODE park at p = 50")
    path = wakeup_step_record(tmp_path / "record.txt", codes=(7, 7))
    with pytest.raises(measure.RecordError, match="not two different"):
        report.wakeup_code_step(path)
    path = wakeup_step_record(tmp_path / "record.txt", park_position=50)
    with pytest.raises(measure.RecordError, match="p = 50"):
        report.wakeup_code_step(path)
    path = wakeup_record(tmp_path / "record.txt")
    with pytest.raises(measure.RecordError, match="pins"):
        report.wakeup_code_step(path)


# CODE step: park ends at 20 us, 192 steps to p = 96, a CODE park of 8
# clocks, and two periods at the new mean. The CODE park's edges come 3 ns
# after the clock edges, once OUT has moved to the park level.
CODE_START = 20e-6
BEFORE_STEPS = 192


def code_step_record(path, old=0.55, new=0.56, spike=4e-3, periods=2):
    made = Record(CODE_START)
    position = made.stepping([old] * BEFORE_STEPS)
    made.hold(new, 8)
    made.stepping([new] * (periods * measure.STEPS + 1), first_position=position)
    park_start = CODE_START + BEFORE_STEPS * CLOCK
    made.edges("park", [CODE_START, park_start + 3e-9, park_start + 8 * CLOCK + 3e-9], starts_high=True)
    made.spike(park_start + 3.5 * CLOCK, spike)
    return made.write(path, ["out", "park"])


@pytest.mark.parametrize("new, spike", [(0.56, 4e-3), (0.57, -6e-3), (0.54, 4e-3)])
def test_code_step_reads_the_step_and_the_park(tmp_path, new, spike):
    print(f"report: CODE step from 550 to {new * 1e3:.0f} mV with {spike * 1e3:+.0f} mV in the park")
    figures = report.code_step(code_step_record(tmp_path / "record.txt", new=new, spike=spike))
    assert figures["mean_before_mv"] == pytest.approx(550, abs=1e-6)
    assert figures["step_mv"] == pytest.approx((new - 0.55) * 1e3, abs=1e-6)
    assert figures["period1_mean_mv"] == pytest.approx(new * 1e3, abs=1e-6)
    assert figures["period2_mean_mv"] == pytest.approx(new * 1e3, abs=1e-6)
    assert figures["park_distance_mv"] == pytest.approx(abs(spike) * 1e3, abs=1e-6)


def test_code_step_needs_a_code_park_and_a_period_after_it(tmp_path):
    print("report: CODE step records without the park, and with 100 steps after it")
    path = tmp_path / "record.txt"
    made = Record(CODE_START)
    made.stepping([0.55] * 400)
    made.edges("park", [CODE_START], starts_high=True)
    with pytest.raises(measure.RecordError, match="no CODE park"):
        report.code_step(made.write(path, ["out", "park"]))
    code_step_record(path)
    lines = path.read_text().splitlines()
    cut = record.CLOCK_PERIOD * (BEFORE_STEPS + 8 + 100) + CODE_START
    path.write_text("\n".join([line for line in lines if line.startswith("time") or float(line.split()[0]) < cut]) + "\n")
    with pytest.raises(measure.RecordError, match="a period on each side"):
        report.code_step(path)


def test_garbled_code_step_record_fails():
    print("report: CODE step record with a word in a number")
    with pytest.raises(measure.RecordError, match="unreadable"):
        report.code_step(CASES / "garbled_record.txt")
