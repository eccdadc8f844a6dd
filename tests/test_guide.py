"""Time-step guide includes"""

from soave_stim import guide


def test_includes_match_their_generator():
    # Compare each committed include with what the script writes
    for name, windows in guide.FILES.items():
        assert (guide.BENCHES / name).read_text() == guide.text(windows), f"{name} is stale: run python3 -m soave_stim.guide"


def test_corners_follow_each_window_spacing():
    # Check the late guide's ramp, release and clock-edge windows
    print("guide: 10 ns corners in the ramp, 1 ns corners at the release and the next clock edges")
    times = guide.corners(guide.LATE)
    assert times[0] == 0 and times[-1] == 13_600_000

    def gaps(start, stop):
        return {b - a for a, b in zip(times, times[1:]) if a >= start and b <= stop}

    assert gaps(0, 3_500_000) == {10_000}
    assert gaps(11_500_000, 12_000_000) == {10_000}
    assert gaps(12_000_000, 12_040_000) == {1_000}
    assert gaps(12_490_000, 12_530_000) == {1_000}
    assert gaps(13_320_000, 13_600_000) == {10_000}


def test_sine_guide_steps_a_32nd_of_a_clock_over_the_last_period():
    # Check the continuous window of the sine bench's guide
    print("guide: corners a 32nd of a clock apart from 80 to 185 us")
    times = guide.corners(guide.SINE)
    late = [time for time in times if time >= 80_000_000]
    gaps = {b - a for a, b in zip(late, late[1:])}
    assert gaps == {24_414}
    assert late[-1] > 185_000_000 - 24_414
    assert set(guide.corners(guide.LATE)) <= set(times)
