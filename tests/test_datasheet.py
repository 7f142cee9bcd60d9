# ============================================================================
# test_datasheet.py       record readers of the datasheet generator
# ============================================================================
import shutil
from pathlib import Path

import numpy
import pytest

from scripts import datasheet

LAW = Path(__file__).parent / "cases" / "law.dat"
HEADER = " ".join(datasheet.LAW_COLUMNS)


def test_law_reader_gives_the_known_values():
    law = datasheet.read_law(LAW)
    assert list(law) == list(datasheet.LAW_COLUMNS)
    assert law["temp_c"].tolist() == [0.0, 27.0, 50.0, 75.0, 100.0, 125.0]
    assert law["vctrl_v"][0] == pytest.approx(0.30)
    assert law["vctrl_v"][-1] == pytest.approx(0.75)
    assert numpy.ptp(law["gain_law_db"]) == pytest.approx(0.30)
    assert numpy.ptp(law["gain_fixed_db"]) == pytest.approx(3.30)
    assert law["gain_law_db"][1] == law["gain_fixed_db"][1]


@pytest.mark.parametrize("text, message", [
    ("temp_c vctrl_v gain_db\n0 0.3 28\n125 0.7 28\n", "columns"),
    (f"{HEADER}\n0 0.3 28.1 28.9\n125 0.7 27.8\n", "3 columns"),
    (f"{HEADER}\n0 0.3 28.1 28.9\n125 0.7 27.8 nan\n", "not finite"),
    (f"{HEADER}\n0 0.3 28.1 28.9\n125 0.7 27.8 25,4\n", "not a number"),
    (f"{HEADER}\n125 0.7 27.8 25.4\n0 0.3 28.1 28.9\n", "does not rise"),
    (f"{HEADER}\n0 0.3 28.1 28.9\n", "1 points"),
    ("", "empty"),
])
def test_garbled_law_fails(tmp_path, text, message):
    path = tmp_path / "law.dat"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_law(path)


def test_missing_law_of_one_corner_fails(tmp_path):
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    shutil.copy(LAW, folder / "law.dat")
    assert datasheet.read_laws(tmp_path, ["tt"])["tt"]["temp_c"].size == 6
    with pytest.raises(datasheet.DatasheetError, match="ss_hot/law.dat"):
        datasheet.read_laws(tmp_path, ["tt", "ss_hot"])


def test_missing_report_fails_the_run(tmp_path, capsys):
    assert datasheet.main([str(tmp_path / "run"), str(tmp_path / "out")]) == 1
    assert "report.json" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


# ----------------------------------------------------------------------------
# Mismatch sample of the second eye
# ----------------------------------------------------------------------------
EYE_ROWS = [{"name": "eye_mismatch", "figure": "eye.eye_ok", "samples": 2, "corners": ["ss_cold"]},
            {"name": "dcd_mismatch", "figure": "eye.dcd_ok", "samples": 2, "corners": ["ss_cold"]},
            {"name": "dcd",          "figure": "eye.dcd_pct"}]
POINT = "ss_cold dcd_limit_pct=10 eye_floor_pct=70"
FOLDER = "ss_cold_dcd_limit_pct_10_eye_floor_pct_70_sample_{}"


def eye_run(tmp_path, distortions):
    """A run whose eye samples print the given distortions, numbered from 1."""
    for number, distortion in enumerate(distortions, 1):
        folder = tmp_path / "spec" / "eye" / FOLDER.format(number)
        folder.mkdir(parents=True)
        (folder / "eye.dat").write_text(" 0.0 0.3\n 2e-14 0.3\n")
        (folder / "post.log").write_text(f"opening_pct = 99.6\ndcd_pct = {distortion}\n"
                                         f"eye_width_pct = {100 - 2 * distortion}\ndcd_ok = 1\n")
    (tmp_path / "spec" / "eye" / "ss_cold").mkdir()
    where = f"{POINT}, mean of {len(distortions)} samples"
    return [{"row": "dcd", "where": "ss_cold", "value": "0.043"},
            {"row": "eye_mismatch", "where": where, "value": "1.0"},
            {"row": "dcd_mismatch", "where": where, "value": "1.0"}]


@pytest.mark.parametrize("distortions, worst", [((3.5, 15.2), 2), ((15.2, 3.5), 1)])
def test_worst_eye_sample_has_the_largest_distortion(tmp_path, distortions, worst):
    samples = datasheet.eye_samples(tmp_path, eye_run(tmp_path, distortions), EYE_ROWS)
    assert [sample.number for sample in samples] == [1, 2]
    chosen = datasheet.worst_eye_sample(samples)
    assert chosen.number == worst
    assert chosen.corner == "ss_cold"
    assert chosen.dcd_pct == pytest.approx(15.2)
    assert chosen.eye_width_pct == pytest.approx(69.6)
    assert chosen.folder == tmp_path / "spec" / "eye" / FOLDER.format(worst)


@pytest.mark.parametrize("damage, message", [
    (lambda folder: (folder / "post.log").unlink(), "no log at .*post.log"),
    (lambda folder: (folder / "eye.dat").unlink(), "no record at .*eye.dat"),
    (lambda folder: (folder / "post.log").write_text("dcd_pct = 1,5\neye_width_pct = 97\n"), "not a number"),
    (lambda folder: (folder / "post.log").write_text("dcd_pct = nan\neye_width_pct = 97\n"), "dcd_pct = nan is not finite"),
    (lambda folder: (folder / "post.log").write_text("dcd_pct = 1.5\n"), "eye_width_pct is printed 0 times"),
    (lambda folder: (folder / "post.log").write_text("Error: eye_post: no record\n"), "post.log: Error: eye_post: no record"),
    (lambda folder: folder.rename(folder.with_name("sample_1")), r"samples \[2\], expected 1 to 2"),
])
def test_damaged_eye_sample_fails(tmp_path, damage, message):
    values = eye_run(tmp_path, (3.5, 15.2))
    damage(tmp_path / "spec" / "eye" / FOLDER.format(1))
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.eye_samples(tmp_path, values, EYE_ROWS)


@pytest.mark.parametrize("where, message", [
    (f"{POINT}, mean of 3 samples", "counts 3 samples, where the configuration asks for 2"),
    (f"{POINT} sample 1", "names no set of samples"),
    (None, "no figure of row dcd_mismatch"),
])
def test_garbled_eye_sample_values_fail(tmp_path, where, message):
    values = eye_run(tmp_path, (3.5, 15.2))[:2]
    if where:
        values.append({"row": "dcd_mismatch", "where": where, "value": "1.0"})
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.eye_samples(tmp_path, values, EYE_ROWS)


def test_no_eye_sample_fails():
    with pytest.raises(datasheet.DatasheetError, match="no mismatch sample"):
        datasheet.worst_eye_sample([])
