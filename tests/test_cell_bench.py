# ============================================================================
# test_cell_bench.py      cell bench figures on linear stand-in cells
# ============================================================================
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")

# Each cell is an ideal differential gain with an output offset and a pole at
# 10 GHz, so gain and offset at 10 MHz are known to 1e-6.
STUBS = """\
.subckt bias iref vbn vbp en vdd vss
rvbn   vbn   vss   10k
rvbp   vbp   vdd   10k
riref  iref  vss   10k
.ends bias

.subckt temp_control vctrl vbn vbp en_sensor en_opamp vdd vss
vctrl  vctrl vss   0.6
.ends temp_control

.subckt stage inp inn outp outn vdd vss gain=1 offset=0
vmid   mid   vss   0.8
vhighp hp    mid   {offset / 2}
vhighn mid   hn    {offset / 2}
eoutp  xp    hp    inp   inn   {gain / 2}
eoutn  xn    hn    inn   inp   {gain / 2}
rpolep xp    outp  1k
rpolen xn    outn  1k
cpolep outp  vss   15.9f
cpolen outn  vss   15.9f
rtail1 tail1 vss   1k
rtail2 tail2 vss   1k
rtail3 tail3 vss   1k
rtailf tailf vss   1k
.ends stage

.subckt limiting_cell_input inp inn outp outn vctrl vbn vdd vss
xstage inp inn outp outn vdd vss stage gain={input_gain} offset={input_offset}
.ends limiting_cell_input

.subckt limiting_cell inp inn outp outn vctrl vbn vdd vss
xstage inp inn outp outn vdd vss stage gain={cell_gain} offset={cell_offset}
.ends limiting_cell

.subckt output_stage inp inn outp outn vbn squelch vdd vss
rinp   inp   vss   1e12
rinn   inn   vss   1e12
routp  outp  vdd   100
routn  outn  vdd   100
.ends output_stage
"""


def figures(tmp_path, input_gain, input_offset, cell_gain, cell_offset):
    """Runs the bench's own deck on the stand-ins and returns its printed lines."""
    bench = (ROOT / "benches" / "cell.sp").read_text().splitlines()
    title, body = bench[0], [line for line in bench[1:] if not line.lower().startswith(".include")]
    values = (f".param input_gain={input_gain} input_offset={input_offset} "
              f"cell_gain={cell_gain} cell_offset={cell_offset}")
    deck = tmp_path / "cell.sp"
    deck.write_text("\n".join([title, values, STUBS, *body]) + "\n")
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    printed = {}
    for line in run.stdout.splitlines():
        found = re.match(r"\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if found:
            printed.setdefault(found.group(1), []).append(found.group(2))
    errors = [line for line in run.stdout.splitlines() if line.startswith("error:")]
    return printed, errors


def number(printed, name):
    assert len(printed[name]) == 1, printed[name]
    return float(printed[name][0])


def test_gains_and_offsets_of_both_cells(tmp_path):
    printed, errors = figures(tmp_path, 4, 3e-3, 5, 2e-3)
    assert not errors
    assert number(printed, "gain_input_db") == pytest.approx(12.0412, abs=1e-3)
    assert number(printed, "gain_cell_db") == pytest.approx(13.9794, abs=1e-3)
    assert number(printed, "offset_input_mv") == pytest.approx(3.0, abs=1e-3)
    assert number(printed, "offset_cell_mv") == pytest.approx(2.0, abs=1e-3)


def test_signs_and_an_inverting_cell(tmp_path):
    printed, errors = figures(tmp_path, 2, -7e-3, -3, 4e-3)
    assert not errors
    assert number(printed, "gain_input_db") == pytest.approx(6.0206, abs=1e-3)
    assert number(printed, "gain_cell_db") == pytest.approx(9.5424, abs=1e-3)
    assert number(printed, "offset_input_mv") == pytest.approx(7.0, abs=1e-3)
    assert number(printed, "offset_cell_mv") == pytest.approx(4.0, abs=1e-3)


def test_cell_offset_is_not_the_carried_offset(tmp_path):
    printed, _ = figures(tmp_path, 4, 5e-3, 2, -1e-3)
    assert number(printed, "offset_cell_mv") == pytest.approx(1.0, abs=1e-3)


def test_dead_input_cell_prints_no_cell_figures(tmp_path):
    printed, errors = figures(tmp_path, 0, 0, 5, 2e-3)
    assert "gain_cell_db" not in printed
    assert "offset_cell_mv" not in printed
    assert errors
