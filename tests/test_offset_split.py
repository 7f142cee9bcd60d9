# ============================================================================
# test_offset_split.py    mismatch switches and run logs of the offset split
# ============================================================================
from pathlib import Path

import pytest

from scripts import offset_split

ROOT = Path(__file__).resolve().parents[1]

TOP = """\
.subckt top a b vss
xa    a  b  vss  cell
xb    b  a  vss  cell
.ends top
"""

CELL = """\
.subckt cell in out vss
* pair
XM1   out  in   vss  vss  sg13_lv_nmos w=1u l=0.13u ng=1    ; input device
XR1   out  in   vss       rppd w=1u
+ l=2u b=0                                                  ; load
.ends cell
"""

GROUPS = (
    ("pair", ("xa.XM1",)),
    ("rest", ("xa.XR*", "xb.*")),
)

LOG = """\
Circuit: * run at ss, 1.08 v, 0 c, res wcs, cap wcs, hbt wcs

No. of Data Rows : 1
stage_offset_mv = 1.2978444335e+02
output_offset_mv = 1.7106621931e+02
gain_db             =  2.738431e+01
"""


def library(tmp_path):
    folder = tmp_path / "circuits"
    folder.mkdir(exist_ok=True)
    (folder / "top.sp").write_text(TOP)
    (folder / "cell.sp").write_text(CELL)
    return folder, offset_split.read_library(folder)


def written(tmp_path, keep):
    folder, cells = library(tmp_path)
    offset_split.write_circuits(cells, "top", keep, folder, tmp_path / "out")
    return (tmp_path / "out" / "top.sp").read_text(), (tmp_path / "out" / "cell.sp").read_text()


def line_of(text, start):
    return next(line for line in text.splitlines() if line.startswith(start))


def copy_of(text, name):
    lines = text.splitlines()
    begin = lines.index(f".subckt {name} in out vss")
    return "\n".join(lines[begin:lines.index(f".ends {name}") + 1])


# ----------------------------------------------------------------------------
# Mismatch switches
# ----------------------------------------------------------------------------
def test_group_device_keeps_mismatch_and_others_lose_it(tmp_path):
    _, cells = library(tmp_path)
    _, devices = offset_split.elaborate(cells, "top")
    members = offset_split.assign(devices, GROUPS)
    assert members["pair"] == {"xa.XM1"}
    top, cell = written(tmp_path, members["pair"])
    assert "mm_ok" not in line_of(cell, "XM1")
    assert line_of(cell, "XR1") == "XR1   out  in   vss       rppd w=1u"
    continuation = line_of(cell, "+ l=2u")
    assert continuation.split(";")[0].rstrip() == "+ l=2u b=0 mm_ok=0"
    assert continuation.index("; load") == line_of(CELL, "+ l=2u").index("; load")


def test_second_use_gets_a_renamed_copy_with_its_own_switches(tmp_path):
    top, cell = written(tmp_path, {"xa.XM1"})
    assert line_of(top, "xa").split()[-1] == "cell"
    assert line_of(top, "xb").split()[-1] == "cell_2"
    copy = copy_of(top, "cell_2")
    assert "sg13_lv_nmos w=1u l=0.13u ng=1 mm_ok=0" in copy
    assert "+ l=2u b=0 mm_ok=0" in copy
    assert ".subckt cell_2" not in cell


def test_all_devices_kept_leaves_the_cells_unchanged(tmp_path):
    _, cells = library(tmp_path)
    _, devices = offset_split.elaborate(cells, "top")
    top, cell = written(tmp_path, set(devices))
    assert cell == CELL
    assert "mm_ok" not in top


def test_instance_that_already_sets_mm_ok_is_refused(tmp_path):
    folder, _ = library(tmp_path)
    (folder / "cell.sp").write_text(CELL.replace("ng=1 ", "ng=1 mm_ok=1 "))
    cells = offset_split.read_library(folder)
    with pytest.raises(offset_split.SplitError, match="already sets mm_ok"):
        offset_split.write_circuits(cells, "top", set(), folder, tmp_path / "out")


def test_unknown_device_is_refused(tmp_path):
    folder, _ = library(tmp_path)
    (folder / "cell.sp").write_text(CELL.replace("rppd", "rmystery"))
    with pytest.raises(offset_split.SplitError, match="rmystery"):
        offset_split.elaborate(offset_split.read_library(folder), "top")


def test_device_in_no_group_or_two_groups_is_refused(tmp_path):
    _, cells = library(tmp_path)
    _, devices = offset_split.elaborate(cells, "top")
    with pytest.raises(offset_split.SplitError, match="in no group: xa.XR1"):
        offset_split.assign(devices, (("pair", ("xa.XM1",)), ("rest", ("xb.*",))))
    with pytest.raises(offset_split.SplitError, match="several groups"):
        offset_split.assign(devices, GROUPS + (("all of a", ("xa.*",)),))


def test_project_groups_cover_every_device_once():
    cells = offset_split.read_library(ROOT / "circuits")
    _, devices = offset_split.elaborate(cells, offset_split.TOP)
    members = offset_split.assign(devices, offset_split.GROUPS)
    assert members["cell 1 first pair"] == {"xcell1.XMP1a", "xcell1.XMP1b"}
    assert members["cell 2 first pair"] == {"xcell2.XMP1a", "xcell2.XMP1b"}


# ----------------------------------------------------------------------------
# Run logs
# ----------------------------------------------------------------------------
def sample(tmp_path, number, text):
    folder = tmp_path / f"ss_cold_gain_floor_db_22_sample_{number}"
    folder.mkdir()
    if text is not None:
        (folder / "run.log").write_text(text)
    return folder


def test_sample_log_gives_its_offset(tmp_path):
    assert offset_split.read_figure(sample(tmp_path, 1, LOG) / "run.log") == 129.78444335
    assert offset_split.read_figure(tmp_path / "ss_cold_gain_floor_db_22_sample_1" / "run.log", "gain_db") == 27.38431


def test_singular_matrix_solved_by_gmin_stepping_is_read(tmp_path):
    warned = LOG.replace("No. of Data Rows", "Warning: singular matrix:  check node xdut.xtemp.xopamp.cz\n\n"
                         "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n\nNo. of Data Rows")
    assert offset_split.read_figure(sample(tmp_path, 1, warned) / "run.log") == 129.78444335


def test_samples_are_read_in_order(tmp_path):
    for number, value in ((2, "-4.5e+01"), (1, "1.25e+00"), (3, "0")):
        sample(tmp_path, number, LOG.replace("1.2978444335e+02", value))
    assert offset_split.read_samples(tmp_path, 3) == [1.25, -45.0, 0.0]


@pytest.mark.parametrize("text, message", [
    (LOG.replace("stage_offset_mv = 1.2978444335e+02\n", ""), "printed 0 times"),
    (LOG.replace("1.2978444335e+02", "1.29784x4335e+02"), "not a number"),
    (LOG.replace("1.2978444335e+02", "nan"), "not finite"),
    (LOG + "stage_offset_mv = 3.0e+00\n", "printed 2 times"),
    (LOG.replace("No. of Data Rows", "Error: no such vector mid2p\nNo. of Data Rows"), "no such vector"),
    ("", "printed 0 times"),
])
def test_garbled_log_raises(tmp_path, text, message):
    log = sample(tmp_path, 1, text) / "run.log"
    with pytest.raises(offset_split.SplitError, match=message):
        offset_split.read_figure(log)


def test_missing_log_raises(tmp_path):
    sample(tmp_path, 1, LOG)
    sample(tmp_path, 2, None)
    with pytest.raises(offset_split.SplitError, match="no log"):
        offset_split.read_samples(tmp_path, 2)


def test_missing_sample_raises(tmp_path):
    sample(tmp_path, 1, LOG)
    sample(tmp_path, 3, LOG)
    with pytest.raises(offset_split.SplitError, match="expected 1 to 3"):
        offset_split.read_samples(tmp_path, 3)
