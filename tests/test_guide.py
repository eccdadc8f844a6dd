"""Time-step guide includes"""

from soave_stim import guide


def test_includes_match_their_generator():
    # Compare each committed include with what the script writes
    for name, windows in guide.FILES.items():
        assert (guide.BENCHES / name).read_text() == guide.text(windows), f"{name} is stale: run python3 -m soave_stim.guide"


def test_corners_are_ten_nanoseconds_apart_inside_each_window():
    # Check the late guide's two windows
    times = guide.corners(guide.LATE)
    assert times[0] == 0 and times[-1] == 13500
    inside = [b - a for a, b in zip(times, times[1:]) if b <= 3500 or a >= 11500]
    assert set(inside) == {10}
