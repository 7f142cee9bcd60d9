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


# ----------------------------------------------------------------------------
# Horizontal eye and duty cycle
# ----------------------------------------------------------------------------
def ramped(rising_shift=0.0, falling_shift=0.0, *, late=0.0, delay=53e-12, polarity=1, bits=400, points=100,
           edge=40e-12, level=0.3):
    """Pattern bits as +-level with linear edges centred on each bit boundary after a delay.

    Rising edges move by rising_shift, falling edges by falling_shift, and every edge that ends a
    run of two or more equal bits by late as well (seconds)."""
    sent = 2 * eye_post.prbs7(bits) - 1
    time = numpy.arange(bits * points) * INTERVAL / points
    volts = numpy.full_like(time, float(sent[0]))
    for index in range(1, bits):
        step = sent[index] - sent[index - 1]
        if not step:
            continue
        centre = delay + index * INTERVAL + (rising_shift if step > 0 else falling_shift)
        if index >= 2 and sent[index - 1] == sent[index - 2]:
            centre += late
        volts += step / 2 * numpy.clip((time - centre) / edge + 0.5, 0, 1)
    return time, polarity * level * volts


def timing(time, volts):
    _, _, _, polarity, centre = eye_post.vertical(time, volts, RATE, 10e-9)
    return eye_post.timing(time, volts, RATE, 10e-9, polarity, centre)


def test_clean_edges_give_a_full_width_and_no_distortion():
    distortion, width = timing(*ramped())
    assert distortion == pytest.approx(0, abs=1e-4)
    assert width == pytest.approx(1, abs=1e-4)


def test_late_rising_edges_give_the_known_distortion():
    # Rising edges 12 % of a UI late: the distortion is 0.12 and the crossings spread by as much.
    distortion, width = timing(*ramped(rising_shift=0.12 * INTERVAL))
    assert distortion == pytest.approx(0.12, abs=1e-3)
    assert width == pytest.approx(0.88, abs=1e-3)


def test_late_falling_edges_flip_the_sign_and_keep_the_magnitude():
    rising = timing(*ramped(rising_shift=0.12 * INTERVAL))[0]
    falling = timing(*ramped(falling_shift=0.12 * INTERVAL))[0]
    assert falling == pytest.approx(-0.12, abs=1e-3)
    assert abs(falling) == pytest.approx(abs(rising), abs=1e-4)


def test_inverted_record_takes_edges_in_the_sense_of_the_pattern():
    # The record's rising edges are late, which are the pattern's falling edges once inverted.
    distortion = timing(*ramped(rising_shift=0.12 * INTERVAL, polarity=-1))[0]
    assert distortion == pytest.approx(0.12, abs=1e-3)
    distortion = timing(*ramped(falling_shift=0.12 * INTERVAL, polarity=-1))[0]
    assert distortion == pytest.approx(-0.12, abs=1e-3)


def test_crossings_that_straddle_the_unit_interval_still_fold_together():
    # Edges centred 2 ps before a bit boundary of the time axis, with 8 % distortion either side of it.
    distortion, width = timing(*ramped(rising_shift=0.04 * INTERVAL, falling_shift=-0.04 * INTERVAL,
                                       delay=-2e-12))
    assert distortion == pytest.approx(0.08, abs=1e-3)
    assert width == pytest.approx(0.92, abs=1e-3)


def test_distortion_is_wrapped_into_half_a_unit_interval():
    # Rising edges 0.3 UI late and falling edges 0.3 UI early differ by 0.6 UI, which wraps to -0.4.
    distortion = timing(*ramped(rising_shift=0.3 * INTERVAL, falling_shift=-0.3 * INTERVAL))[0]
    assert distortion == pytest.approx(-0.4, abs=1e-3)


def test_data_dependent_jitter_gives_the_known_width():
    # Edges after a run come 30 ps late on both sides: no distortion, 15 % of a UI less width.
    distortion, width = timing(*ramped(late=30e-12))
    assert width == pytest.approx(0.85, abs=1e-3)
    assert abs(distortion) < 0.15 / 2


def test_command_prints_the_distortion_and_width(tmp_path, capsys):
    path = write(tmp_path, *ramped(rising_shift=0.07 * INTERVAL))
    assert eye_post.main([str(path)]) == 0
    out = capsys.readouterr().out
    assert "dcd_pct = 7.0" in out or "dcd_pct = 6.99" in out
    assert "eye_width_pct = 93.0" in out or "eye_width_pct = 92.99" in out
    assert "dcd_ok = 1" in out


def test_dcd_ok_follows_the_limit_on_either_side(tmp_path, capsys):
    path = write(tmp_path, *ramped(falling_shift=0.07 * INTERVAL))
    assert eye_post.main([str(path), "--dcd-limit", "8"]) == 0
    assert "dcd_ok = 1" in capsys.readouterr().out
    assert eye_post.main([str(path), "--dcd-limit", "6"]) == 0
    assert "dcd_ok = 0" in capsys.readouterr().out


def test_dcd_ok_takes_the_limit_from_the_row(tmp_path, capsys, monkeypatch):
    path = write(tmp_path, *ramped(rising_shift=0.07 * INTERVAL))
    assert eye_post.main([str(path)]) == 0
    assert "dcd_ok = 1" in capsys.readouterr().out
    monkeypatch.setenv("SIGNOFF_DCD_LIMIT_PCT", "6")
    assert eye_post.main([str(path)]) == 0
    assert "dcd_ok = 0" in capsys.readouterr().out


def test_record_that_stops_crossing_fails(tmp_path, capsys):
    # The output sticks high after 30 ns, so half the edges the pattern asks for never come.
    time, volts = ramped()
    volts[time > 30e-9] = 0.3
    with pytest.raises(eye_post.EyeError, match="crossings"):
        timing(time, volts)
    assert eye_post.main([str(write(tmp_path, time, volts))]) == 1
    assert "dcd_pct" not in capsys.readouterr().out


def test_short_record_prints_no_timing(tmp_path, capsys):
    time, volts = ramped(bits=150)
    assert eye_post.main([str(write(tmp_path, time, volts))]) == 1
    assert "dcd_pct" not in capsys.readouterr().out
