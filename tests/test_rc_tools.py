# ============================================================================
# test_rc_tools.py        tests of the RC split and the RC comparison
# ============================================================================
import pytest

from scripts import rc_compare, rc_split

NETLIST = """* cell, extracted by Magic
.subckt cell inp inn outp outn vctrl vbn vdd vss
X0 outp__a inp tail1__b vss__c sg13_lv_nmos w=4u l=0.13u
Rw0 vdd__a vdd 2.5
Rw1 vss__c vss 0.7
Rw2 tail1__b tail1 1.25
Rw3 outp__a outp 3
Rw4 net_1_2 net_1_2__x 8
Rfloat0 net_1_2 0 1e15
X1 vdd vss net_1_2 rppd w=0.5u l=2u
.ends
"""


def values(lines):
    return {line.split()[0]: line.split()[3] for line in lines if line.startswith("Rw")}


def test_only_the_kept_group_keeps_its_wiring():
    lines, count = rc_split.shorted(NETLIST.splitlines(), {"vss", "tails", "gates", "signal"})
    kept = values(lines)
    assert count == 4
    assert kept == {"Rw0": "2.5", "Rw1": "1e-3", "Rw2": "1e-3", "Rw3": "1e-3", "Rw4": "1e-3"}


def test_unnamed_nets_count_as_signal_and_devices_stay():
    lines, _ = rc_split.shorted(NETLIST.splitlines(), {"vdd", "vss", "tails", "gates"})
    kept = values(lines)
    assert kept["Rw3"] == "3" and kept["Rw4"] == "8" and kept["Rw0"] == "1e-3"
    assert "X1 vdd vss net_1_2 rppd w=0.5u l=2u" in lines
    assert "Rfloat0 net_1_2 0 1e15" in lines


def test_split_writes_every_copy(tmp_path):
    source = tmp_path / "rc"
    source.mkdir()
    (source / "cell.spice").write_text(NETLIST)
    counts = rc_split.split(source, tmp_path / "split")
    assert counts[("all", "cell")] == 0 and counts[("none", "cell")] == 5
    assert counts[("tails", "cell")] == 4
    assert "Rw2 tail1__b tail1 1.25" in (tmp_path / "split/tails/cell.spice").read_text()


def test_a_netlist_without_wiring_or_with_joined_nets_fails(tmp_path):
    with pytest.raises(rc_split.SplitError):
        rc_split.shorted(["X0 a b c d sg13_lv_nmos w=1u l=0.13u"], set())
    with pytest.raises(rc_split.SplitError):
        rc_split.shorted(["Rw0 vdd__a vss 1"], set())
    with pytest.raises(rc_split.SplitError):
        rc_split.split(tmp_path, tmp_path / "out")


def write(path, rows):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{row},{where},{value},x,schematic\n"
                                                                 for row, where, value in rows))
    return path


def test_comparison_holds_gain_in_db_and_bandwidth_in_percent(tmp_path):
    capacitance = write(tmp_path / "c.csv", [("gain", "tt", 27.0), ("bandwidth", "tt", 4.0),
                                             ("gain_drift", "tt", 0.5)])
    resistance = write(tmp_path / "rc.csv", [("gain", "tt", 26.75), ("bandwidth", "tt", 3.81),
                                             ("gain_drift", "tt", 0.85)])
    lines = rc_compare.compare(rc_compare.read_values(capacitance), rc_compare.read_values(resistance))
    verdict = {line[0]: line[-1] for line in lines}
    assert verdict == {"gain": True, "bandwidth": True, "gain_drift": False}
    assert [line[5] for line in lines] == pytest.approx([-0.25, -0.19, 0.35])
    assert rc_compare.main([str(capacitance), str(resistance)]) == 1


def test_bandwidth_past_five_percent_either_way_fails(tmp_path):
    capacitance = write(tmp_path / "c.csv", [("bandwidth", "ss_hot", 3.0), ("bandwidth", "tt", 4.0)])
    resistance = write(tmp_path / "rc.csv", [("bandwidth", "ss_hot", 3.2), ("bandwidth", "tt", 3.79)])
    lines = rc_compare.compare(rc_compare.read_values(capacitance), rc_compare.read_values(resistance))
    assert [(line[1], line[-1]) for line in lines] == [("ss_hot", False), ("tt", False)]
    resistance = write(tmp_path / "rc.csv", [("bandwidth", "ss_hot", 2.86), ("bandwidth", "tt", 4.19)])
    lines = rc_compare.compare(rc_compare.read_values(capacitance), rc_compare.read_values(resistance))
    assert all(line[-1] for line in lines)
    assert rc_compare.main([str(capacitance), str(resistance)]) == 0


def test_missing_or_garbled_values_fail(tmp_path):
    capacitance = write(tmp_path / "c.csv", [("gain", "tt", 27.0)])
    with pytest.raises(rc_compare.CompareError):
        rc_compare.compare(rc_compare.read_values(capacitance), {})
    with pytest.raises(rc_compare.CompareError):
        rc_compare.read_values(write(tmp_path / "bad.csv", [("gain", "tt", "nan dB")]))
    with pytest.raises(rc_compare.CompareError):
        rc_compare.read_values(tmp_path / "missing.csv")
    (tmp_path / "columns.csv").write_text("name,value\ngain,1\n")
    with pytest.raises(rc_compare.CompareError):
        rc_compare.read_values(tmp_path / "columns.csv")
    assert rc_compare.main([str(capacitance), str(tmp_path / "missing.csv")]) == 1
