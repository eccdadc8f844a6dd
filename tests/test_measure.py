"""Tests of the sine measurements"""

from pathlib import Path

import numpy as np
import pytest

from soave_stim import measure, record

CASES = Path(__file__).parent / "cases"
PHASE = 2 * np.pi * np.arange(measure.STEPS) / measure.STEPS


def tone(peak=0.2, mean=0.55, harmonics=None):
    """One period of clock samples from the crest, with chosen harmonics in dBc."""
    values = mean + peak * np.cos(PHASE)
    for order, level in (harmonics or {}).items():
        values += peak * 10 ** (level / 20) * np.cos(order * PHASE + 0.3)
    return values


def test_second_harmonic_read_within_half_a_decibel():
    print("measure: a -40 dBc second harmonic")
    worst, order = measure.worst_harmonic(tone(harmonics={2: -40}))
    assert order == 2
    assert abs(worst + 40) <= 0.5


def test_amplitude_reads_the_peak_and_catches_a_factor_of_two():
    print("measure: amplitude of 200 mV and of twice that")
    assert measure.amplitude(tone(0.2)) == pytest.approx(0.2, rel=1e-6)
    assert measure.amplitude(tone(0.4)) == pytest.approx(0.4, rel=1e-6)
    assert not 0.196 <= measure.amplitude(tone(0.4)) <= 0.204


@pytest.mark.parametrize("first, second", [(3, 5), (5, 3)])
def test_worst_harmonic_in_both_orders(first, second):
    print(f"measure: HD{first} above HD{second}")
    worst, order = measure.worst_harmonic(tone(harmonics={first: -52, second: -61}))
    assert order == first
    assert worst == pytest.approx(-52, abs=0.1)


def test_sign_flipped_period_is_rejected():
    print("measure: a period that starts at its trough")
    flipped = 2 * 0.55 - tone()
    with pytest.raises(measure.RecordError, match="sign-flipped"):
        measure.amplitude(flipped)


def test_shifted_period_is_rejected():
    print("measure: a period that starts a quarter period late")
    with pytest.raises(measure.RecordError):
        measure.amplitude(np.roll(tone(), 32))


def test_truncated_period_is_rejected():
    print("measure: a period of 100 samples")
    with pytest.raises(measure.RecordError, match="128"):
        measure.amplitude(tone()[:100])


def test_settled_mean_extrapolates_in_both_directions():
    print("measure: settled mean from before and after one correction")
    for final, start in ((0.551, 0.556), (0.549, 0.544)):
        before = start
        after = final + 0.75 * (start - final)
        assert measure.settled_mean(before, after, 0.25) == pytest.approx(final, abs=1e-9)


@pytest.mark.parametrize("alpha, start", [(0.25, -0.010), (0.18, 0.010), (0.32, -0.004)])
def test_loop_gain_read_from_three_means(alpha, start):
    print(f"measure: loop gain {alpha} from an error of {start * 1e3:+.0f} mV")
    final = 0.5507
    means = [final + start * (1 - alpha) ** k for k in range(3)]
    assert measure.loop_gain(*means) == pytest.approx(alpha, abs=1e-9)
    assert measure.settled_mean(means[1], means[2], measure.loop_gain(*means)) == pytest.approx(final, abs=1e-9)
    assert not measure.loop_gain(*means) == pytest.approx(2 * alpha, abs=0.02)


def test_loop_gain_needs_a_move_and_a_decay():
    print("measure: means that do not move, and means that grow")
    with pytest.raises(measure.RecordError):
        measure.loop_gain(0.55, 0.55, 0.55)
    with pytest.raises(measure.RecordError):
        measure.loop_gain(0.550, 0.552, 0.556)


def test_settle_clocks_follows_a_shifted_edge():
    print("measure: wake-up settling moved by ten clocks")
    positions = (32 + np.arange(400)) % measure.STEPS
    ideal = measure.ideal_staircase(positions, 0.55, 0.2)
    figures = []
    for edge in (40, 50):
        values = ideal.copy()
        values[:edge] += 0.02
        figures.append(measure.settle_clocks(values, positions, 0.55, 0.2))
        assert edge + 40 <= figures[-1] <= edge + 64
    assert 8 <= figures[1] - figures[0] <= 12


def test_parked_clocks_never_count_as_settled():
    print("measure: a park of 30 clocks at the right mean")
    positions = np.concatenate([np.full(30, -1), (32 + np.arange(300)) % measure.STEPS])
    values = np.where(positions < 0, 0.55, measure.ideal_staircase(positions, 0.55, 0.2))
    assert measure.settle_clocks(values, positions, 0.55, 0.2) == 30 + 64


def test_settle_clocks_needs_both_tolerances():
    print("measure: 2% amplitude error and 6 mV mean error never settle")
    positions = (32 + np.arange(300)) % measure.STEPS
    for peak, mean in ((0.204, 0.55), (0.2, 0.556)):
        values = measure.ideal_staircase(positions, mean, peak)
        with pytest.raises(measure.RecordError, match="still outside"):
            measure.settle_clocks(values, positions, 0.55, 0.2)


def test_missing_record_is_rejected(tmp_path):
    print("record: a missing file")
    with pytest.raises(measure.RecordError, match="missing"):
        record.read(tmp_path / "absent.txt", ["out"])


@pytest.mark.parametrize("name, words", [("garbled_record.txt", "unreadable"), ("backward_record.txt", "time does not"),
                                         ("no_park_record.txt", "lacks")])
def test_damaged_records_are_rejected(name, words):
    print(f"record: {name}")
    with pytest.raises(measure.RecordError, match=words):
        record.read(CASES / name, ["out", "park"])


def test_truncated_record_is_rejected():
    print("record: a record that stops before its last clock")
    time = np.linspace(0, 10e-6, 200)
    with pytest.raises(measure.RecordError, match="truncated"):
        record.clock_samples(time, np.zeros_like(time), 0.0, 20)


def test_record_without_a_whole_period_is_rejected():
    print("record: less than a period of stepping")
    positions = (32 + np.arange(100)) % measure.STEPS
    with pytest.raises(measure.RecordError, match="less than a period"):
        record.last_period(np.zeros(100), positions)


def test_last_period_starts_at_the_crest():
    print("record: a period that ends past the crest is turned to start there")
    positions = (32 + np.arange(150)) % measure.STEPS
    samples = np.cos(2 * np.pi * positions / measure.STEPS)
    period = record.last_period(samples, positions)
    assert period[0] == pytest.approx(1.0)
    assert np.argmin(period) == measure.STEPS // 2


@pytest.mark.parametrize("ramp", [0.58e-3, -0.14e-3])
def test_period_ramp_read_beside_harmonics(ramp):
    print(f"measure: a ramp of {ramp * 1e3:.2f} mV across a period with a -60 dBc third harmonic")
    steps = np.arange(measure.STEPS)
    values = tone(harmonics={3: -60}) + ramp * (steps - 63.5) / measure.STEPS
    assert measure.period_ramp(values) == pytest.approx(ramp, rel=1e-6)
    assert abs(measure.period_ramp(tone(harmonics={3: -60}))) < 1e-12


def test_fitted_mean_of_part_of_a_period():
    print("measure: the mean fitted over 32 steps after a dump")
    positions = np.arange(67, 99)
    samples = measure.ideal_staircase(positions, 0.5523, 0.2)
    assert measure.fitted_mean(samples, positions) == pytest.approx(0.5523, abs=1e-6)


def test_fitted_mean_needs_enough_steps():
    print("measure: too few steps to fit a mean")
    positions = np.arange(67, 71)
    with pytest.raises(measure.RecordError, match="too few"):
        measure.fitted_mean(np.zeros(4), positions)


@pytest.mark.parametrize("first, second", [(0.004, -0.012), (-0.012, 0.004)])
def test_largest_distance_takes_either_sign_in_both_orders(first, second):
    print(f"record: excursions of {first * 1e3:+.0f} mV and {second * 1e3:+.0f} mV")
    time = np.linspace(0, 10e-6, 1001)
    signal = np.full(time.size, 0.55)
    signal[200] += first
    signal[600] += second
    assert record.largest_distance(time, signal, 0.55, 1e-6, 9e-6) == pytest.approx(0.012)
    assert record.largest_distance(time, signal, 0.55, 1e-6, 3e-6) == pytest.approx(abs(first))


def test_largest_distance_ignores_what_lies_outside_its_window():
    print("record: a 30 mV dip before the window")
    time = np.linspace(0, 10e-6, 1001)
    signal = np.full(time.size, 0.55)
    signal[50] = 0.52
    assert record.largest_distance(time, signal, 0.55, 1e-6, 9e-6) == pytest.approx(0.0)
    assert record.largest_distance(time, signal, 0.55, 0.0, 9e-6) == pytest.approx(0.03)


def test_largest_distance_rejects_a_window_beyond_the_record():
    print("record: a window past the end of the record")
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(measure.RecordError):
        record.largest_distance(time, np.zeros(time.size), 0.55, 5e-6, 12e-6)


def stepped_record(levels, spike_step=None, spike=0.0):
    """A clean staircase from 5 us, one level a clock, with a spike after one edge."""
    start = 5e-6
    time = np.arange(0, start + (len(levels) + 1) * record.CLOCK_PERIOD, 5e-9)
    step = np.clip(np.floor((time - start) / record.CLOCK_PERIOD).astype(int) + 1, 0, len(levels) - 1)
    signal = np.asarray(levels)[step]
    if spike_step is not None:
        edge = start + spike_step * record.CLOCK_PERIOD
        signal = signal + spike * ((time > edge + 50e-9) & (time < edge + 100e-9))
    return start, time, signal


@pytest.mark.parametrize("spike", [+0.015, -0.015])
def test_staircase_distance_reads_an_overshoot_of_either_sign(spike):
    print(f"record: a staircase with a {spike * 1e3:+.0f} mV spike after its third edge")
    levels = [0.55, 0.55, 0.56, 0.57, 0.575, 0.578]
    start, time, signal = stepped_record(levels, 2, spike)
    assert record.staircase_distance(time, signal, start, levels[:-1]) == pytest.approx(0.015 - 0.01 * (spike < 0))


def test_staircase_distance_of_a_clean_staircase_is_zero():
    print("record: a clean staircase, rising and falling")
    levels = [0.55, 0.55, 0.56, 0.54, 0.545, 0.53]
    start, time, signal = stepped_record(levels)
    assert record.staircase_distance(time, signal, start, levels[:-1]) == pytest.approx(0.0, abs=1e-12)


def test_staircase_distance_catches_a_step_of_the_wrong_sign():
    print("record: a staircase whose third step goes down instead of up")
    levels = [0.55, 0.55, 0.56, 0.57]
    start, time, signal = stepped_record([0.55, 0.55, 0.56, 0.55])
    assert record.staircase_distance(time, signal, start, levels) == pytest.approx(0.01)


def test_staircase_distance_rejects_a_staircase_beyond_the_record():
    print("record: more levels than the record holds clocks")
    levels = [0.55] * 4
    start, time, signal = stepped_record(levels)
    with pytest.raises(measure.RecordError):
        record.staircase_distance(time, signal, start, levels * 3)


@pytest.mark.parametrize("clocks", [1, 3])
def test_stepping_samples_each_step_of_n_clocks(clocks):
    print(f"record: a staircase with {clocks} clocks a step")
    start = 5e-6
    time = np.arange(0, start + 140 * clocks * record.CLOCK_PERIOD, 10e-9)
    park = np.where(time < start, 1.2, 0.0)
    steps_done = np.floor((time - start) / (clocks * record.CLOCK_PERIOD))
    level = np.where(time < start, 0.55, 0.55 - 0.2 * np.cos(np.pi * (32 + steps_done) / 64))
    samples, positions = record.stepping(time, level, park, 0.6, clocks)
    expected = 0.55 - 0.2 * np.cos(np.pi * positions / 64)
    assert np.allclose(samples, expected, atol=1e-9)
    if clocks > 1:
        wrong, _ = record.stepping(time, level, park, 0.6, 1)
        assert not np.allclose(wrong[:len(expected)], expected[:len(wrong)], atol=1e-3)


def test_edge_search_from_an_edge_finds_the_next():
    print("record: a falling-edge search from the first edge's own time finds the second")
    time = np.linspace(0, 4e-6, 4001)
    signal = np.where((time * 1e6) % 2 < 1, 1.2, 0.0)
    first = record.falling_edge(time, signal, 0.6)
    second = record.falling_edge(time, signal, 0.6, after=first)
    assert first == pytest.approx(1e-6, abs=2e-9)
    assert second == pytest.approx(3e-6, abs=2e-9)


def continuous_tone(points, harmonics=None, peak=0.2, mean=0.55):
    """One continuous period from the crest, points a step, with chosen harmonics in dBc."""
    phase = 2 * np.pi * np.arange(measure.STEPS * points) / (measure.STEPS * points)
    values = mean + peak * np.cos(phase)
    for order, level in (harmonics or {}).items():
        values += peak * 10 ** (level / 20) * np.cos(order * phase + 0.3)
    return values


@pytest.mark.parametrize("first, second", [(-55.0, -70.0), (-70.0, -55.0)])
def test_continuous_period_harmonics_pick_the_worst_in_both_orders(first, second):
    print(f"measure: continuous HD2 at {first} dBc and HD5 at {second} dBc")
    levels = measure.harmonics_dbc(continuous_tone(32, {2: first, 5: second}), 32)
    worst, order = measure.worst_harmonic(continuous_tone(32, {2: first, 5: second}), 32)
    assert worst == pytest.approx(max(first, second), abs=0.5)
    assert order == (2 if first > second else 5)
    assert levels[2] == pytest.approx(first, abs=0.5)


def test_continuous_period_harmonics_catch_a_factor_of_two():
    print("measure: a continuous third harmonic at -60 dBc and at twice its size")
    single, _ = measure.worst_harmonic(continuous_tone(32, {3: -60}), 32)
    double, _ = measure.worst_harmonic(continuous_tone(32, {3: -60 + 20 * np.log10(2)}), 32)
    assert double - single == pytest.approx(6.02, abs=0.3)


def test_continuous_period_harmonics_reject_a_flipped_or_short_period():
    print("measure: a sign-flipped and a short continuous period")
    with pytest.raises(measure.RecordError, match="sign-flipped"):
        measure.worst_harmonic(1.1 - continuous_tone(32), 32)
    with pytest.raises(measure.RecordError, match="holds"):
        measure.worst_harmonic(continuous_tone(32)[:-5], 32)


def staircase_record(path, gate=None, level=-60.0, spacing=5e-9, clocks=150):
    """A stepping record with an HD2 term that shows only in part of each clock.

    The staircase itself settles at once, so it has no harmonics 2 to 9. The
    added second harmonic is on from the fraction gate[0] to gate[1] of each
    clock after its step, and off for the rest.
    """
    start = 5e-6
    time = np.arange(0, start + clocks * record.CLOCK_PERIOD, spacing)
    park = np.where(time < start, 1.2, 0.0)
    steps = np.floor((time - start) / record.CLOCK_PERIOD)
    positions = (32 + steps) % measure.STEPS
    out = np.where(time < start, 0.55, 0.55 + 0.2 * np.cos(2 * np.pi * positions / measure.STEPS))
    if gate:
        fraction = (time - start) / record.CLOCK_PERIOD - steps
        on = (time >= start) & (fraction >= gate[0]) & (fraction < gate[1])
        out = out + on * 0.2 * 10 ** (level / 20) * np.cos(4 * np.pi * (time - start) / (measure.STEPS * record.CLOCK_PERIOD))
    lines = ["time out park"] + [f"{t:.12e} {o:.12e} {p:.12e}" for t, o, p in zip(time, out, park)]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("gate, clock_end, continuous", [((0.75, 1.0), -60.0, -72.0), ((0.0, 0.5), None, -66.0)])
def test_sine_report_takes_the_worse_of_clock_end_and_continuous(tmp_path, gate, clock_end, continuous):
    # The continuous samples fall at j/32 - 0.038 of a clock (j = 1 to 32).
    # Eight lie in a last quarter, the first of the next step's among them,
    # since it falls before that step's edge, and 16 in a first half.
    print(f"report: HD2 on from {gate[0]} to {gate[1]} of each clock")
    from soave_stim import report
    figures = report.sine(staircase_record(tmp_path / "record.txt", gate))
    assert figures["hd_continuous_dbc"] == pytest.approx(continuous, abs=0.3)
    if clock_end is None:
        assert figures["hd_clock_dbc"] < -100
    else:
        assert figures["hd_clock_dbc"] == pytest.approx(clock_end, abs=0.3)
    assert figures["hd_max_dbc"] == max(figures["hd_clock_dbc"], figures["hd_continuous_dbc"])
    assert figures["amplitude_mv"] == pytest.approx(200, abs=0.01)


def test_continuous_period_of_a_clean_staircase_has_no_harmonics(tmp_path):
    print("record: a staircase that settles at once reads no continuous harmonics")
    path = staircase_record(tmp_path / "record.txt")
    time, vectors = record.read(path, ["out", "park"])
    period = record.continuous_period(time, vectors["out"], vectors["park"], 0.6)
    worst, _ = measure.worst_harmonic(period, record.CONTINUOUS_POINTS)
    assert worst < -100


def test_continuous_period_needs_fine_steps(tmp_path):
    print("record: a record stepped at 100 ns is too coarse for 32 samples a clock")
    path = staircase_record(tmp_path / "record.txt", spacing=100e-9)
    time, vectors = record.read(path, ["out", "park"])
    with pytest.raises(measure.RecordError, match="wider than"):
        record.continuous_period(time, vectors["out"], vectors["park"], 0.6)


def test_continuous_period_rejects_a_record_short_of_a_period(tmp_path):
    print("record: a continuous period from less than a period of stepping")
    path = staircase_record(tmp_path / "record.txt", clocks=100)
    time, vectors = record.read(path, ["out", "park"])
    with pytest.raises(measure.RecordError, match="less than a period"):
        record.continuous_period(time, vectors["out"], vectors["park"], 0.6)
