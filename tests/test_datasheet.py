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
