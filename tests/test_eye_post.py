# ============================================================================
# test_eye_post.py        known-answer tests of the eye opening measure
# ============================================================================
import numpy
import pytest

from scripts import eye_post

RATE = 5e9
INTERVAL = 1 / RATE


def record(first, second, third=0.0, *, delay=37e-12, polarity=1, bits=400, points=40, offset=0.0):
    """Bits through v = first*b[k] + second*b[k-1] + third*b[k-2] with b = +-1, held for each bit, after a delay."""
    sent = 2 * eye_post.prbs7(bits + 2) - 1
    time = numpy.arange(bits * points) * INTERVAL / points
    index = numpy.clip(((time - delay) // INTERVAL).astype(int), 0, bits - 1) + 2
    volts = polarity * (first * sent[index] + second * sent[index - 1] + third * sent[index - 2]) + offset
    return time, volts


def write(tmp_path, time, volts):
    path = tmp_path / "eye.dat"
    path.write_text("".join(f" {t:.6e}  {v:.6e}\n" for t, v in zip(time, volts)))
    return path


def test_clean_eye_is_fully_open():
    percent, opening, swing, polarity = eye_post.measure(*record(0.3, 0.0), RATE, 10e-9)
    assert percent == pytest.approx(100, abs=0.5)
    assert swing == pytest.approx(0.6, rel=1e-3)
    assert polarity == 1


def test_intersymbol_interference_closes_the_eye_by_the_known_amount():
    # Ones lie at 0.3 +- 0.075 and zeros at -0.3 +- 0.075, runs settle at +-0.375.
    percent, opening, swing, _ = eye_post.measure(*record(0.3, 0.075), RATE, 10e-9)
    assert opening == pytest.approx(0.45, rel=1e-3)
    assert swing == pytest.approx(0.75, rel=1e-3)
    assert percent == pytest.approx(60, abs=0.2)


def test_worse_interference_gives_the_smaller_opening_in_either_order():
    light = eye_post.measure(*record(0.3, 0.03), RATE, 10e-9)[0]
    heavy = eye_post.measure(*record(0.3, 0.12), RATE, 10e-9)[0]
    assert light == pytest.approx(100 * 0.27 / 0.33, abs=0.2)
    assert heavy == pytest.approx(100 * 0.18 / 0.42, abs=0.2)
    assert heavy < light


def test_inverted_record_gives_the_same_eye_and_reports_the_sign():
    plain = eye_post.measure(*record(0.3, 0.075), RATE, 10e-9)
    inverted = eye_post.measure(*record(0.3, 0.075, polarity=-1), RATE, 10e-9)
    assert inverted[0] == pytest.approx(plain[0], abs=0.2)
    assert (plain[3], inverted[3]) == (1, -1)


def test_offset_does_not_change_the_opening():
    percent = eye_post.measure(*record(0.3, 0.075, offset=0.05), RATE, 10e-9)[0]
    assert percent == pytest.approx(60, abs=0.2)


def test_a_closed_eye_reads_negative():
    # Two earlier bits outweigh the present one, so ones and zeros overlap.
    percent, opening, swing, _ = eye_post.measure(*record(0.1, 0.2, 0.2), RATE, 10e-9)
    assert opening == pytest.approx(-0.2, rel=1e-3)
    assert percent < 0


def test_command_prints_figures(tmp_path, capsys):
    path = write(tmp_path, *record(0.3, 0.075))
    assert eye_post.main([str(path)]) == 0
    out = capsys.readouterr().out
    assert "opening_pct = 60." in out or "opening_pct = 59.9" in out


def test_eye_ok_follows_the_floor_on_either_side(tmp_path, capsys):
    # The record opens to 60 %, so a floor of 55 passes and 65 fails.
    path = write(tmp_path, *record(0.3, 0.075))
    assert eye_post.main([str(path), "--floor", "55"]) == 0
    assert "eye_ok = 1" in capsys.readouterr().out
    assert eye_post.main([str(path), "--floor", "65"]) == 0
    assert "eye_ok = 0" in capsys.readouterr().out


def test_eye_ok_takes_the_floor_from_the_row(tmp_path, capsys, monkeypatch):
    path = write(tmp_path, *record(0.3, 0.075))
    monkeypatch.setenv("SIGNOFF_EYE_FLOOR_PCT", "65")
    assert eye_post.main([str(path)]) == 0
    assert "eye_ok = 0" in capsys.readouterr().out


def test_missing_record_fails(tmp_path, capsys):
    assert eye_post.main([str(tmp_path / "absent.dat")]) == 1
    assert "opening_pct" not in capsys.readouterr().out


def test_garbled_record_fails(tmp_path, capsys):
    path = tmp_path / "eye.dat"
    path.write_text(" 0.0 0.1\n 1e-12 nan-ish\n")
    assert eye_post.main([str(path)]) == 1
    path.write_text(" 0.0 0.1 0.2\n 1e-12 0.1 0.2\n")
    assert eye_post.main([str(path)]) == 1
    assert "opening_pct" not in capsys.readouterr().out


def test_short_record_fails(tmp_path):
    time, volts = record(0.3, 0.0, bits=150)
    assert eye_post.main([str(write(tmp_path, time, volts))]) == 1


def test_noise_that_follows_no_pattern_fails(tmp_path):
    time = numpy.arange(16000) * INTERVAL / 40
    volts = numpy.zeros_like(time)
    assert eye_post.main([str(write(tmp_path, time, volts))]) == 1
