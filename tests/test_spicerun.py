"""Tests of the printed-value reader"""

import pytest

from soave_stim import spicerun


def test_printed_value_is_read(tmp_path):
    print("spicerun: one value among others")
    log = tmp_path / "run.log"
    log.write_text("Note: no compatibility mode\nband_uvrms = 3.8009e+01\ncelsius = -20\n")
    assert spicerun.printed(log, "band_uvrms") == pytest.approx(38.009)
    assert spicerun.printed(log, "celsius") == -20


def test_repeated_or_absent_value_fails(tmp_path):
    print("spicerun: a value printed twice, a value not printed, a garbled value")
    log = tmp_path / "run.log"
    log.write_text("band_uvrms = 38\nband_uvrms = 39\ncelsius = high\n")
    with pytest.raises(SystemExit):
        spicerun.printed(log, "band_uvrms")
    with pytest.raises(SystemExit):
        spicerun.printed(log, "celsius")
    with pytest.raises(SystemExit):
        spicerun.printed(log, "kelvin")


def test_missing_log_fails(tmp_path):
    print("spicerun: no log")
    with pytest.raises(SystemExit):
        spicerun.printed(tmp_path / "absent.log", "band_uvrms")
