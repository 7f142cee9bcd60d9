# ============================================================================
# test_model_bench.py     model bench decks, comparisons and records
# ============================================================================
from pathlib import Path

import numpy as np
import pytest

from scripts import model_bench
from scripts.model_fit import COLUMNS, FitError, Point

ROOT = Path(__file__).resolve().parent.parent

# The grid deck runs the data path at the top level, with one enable and
# ground in place of the subcircuit's pins.
PINS = {"vss": "0", "en_bias": "en", "en_sensor": "en", "en_opamp": "en"}


def elements(path, wanted):
    """Blocks and wire loads by name, as (nodes and value or block)."""
    found = {}
    for line in (ROOT / path).read_text().splitlines():
        words = line.split(";")[0].split()
        if not words or not words[0].lower().startswith(wanted):
            continue
        name = words[0].lower().replace("_", "")
        found[name] = tuple(PINS.get(word.lower(), word.lower()) for word in words[1:])
    return found


def test_grid_deck_holds_the_channel_data_path():
    channel = elements("circuits/anslim.sp", ("xbias", "xcell", "xout", "cw_"))
    grid = elements("model/grid.sp", ("xbias", "xcell", "xout", "cw"))
    assert grid == channel


# ----------------------------------------------------------------------------
# Fitted, unseen and EMF comparisons
# ----------------------------------------------------------------------------
FREQUENCY = np.logspace(7, 10, 61)
LAW = {float(temp): 0.40 + 0.002 * temp for temp in model_bench.TEMPS + model_bench.UNSEEN_TEMPS}


def flat_point(temp, vctrl):
    ones = np.ones(len(FREQUENCY), dtype=complex)
    return Point(temp, vctrl, 1.2, 0.9, 0.9, 0.9, FREQUENCY, ones, ones, ones, 50 * ones, ones, ones)


def fake_bench(monkeypatch, pins_db, driven_db):
    """run() with every simulation replaced: flat transistor responses, and model responses off by
    pins_db(temp, vctrl) from the pins and driven_db(temp, vctrl) from the EMF. Returns the points fitted."""
    fitted = []

    def fit(points, *args):
        fitted.extend((point.temp, point.vctrl) for point in points)
        return {"vref": 0.4}, [{"errors": (0.0, 0.0, 0.0)} for _ in points]

    def model(folder, points, vdd):
        ones = np.ones(len(FREQUENCY))
        return [(FREQUENCY, ones * 10 ** (pins_db(*point) / 20), ones * 10 ** (driven_db(*point) / 20))
                for point in points]

    monkeypatch.setattr(model_bench, "control_law", lambda *args: dict(LAW))
    monkeypatch.setattr(model_bench, "transistor_grid",
                        lambda folder, header, netlist, points: [flat_point(*point) for point in points])
    monkeypatch.setattr(model_bench, "fit_channel", fit)
    monkeypatch.setattr(model_bench, "compile_model", lambda folder: folder / "anslim_channel.osdi")
    monkeypatch.setattr(model_bench, "model_grid", model)
    return fitted


def figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


def test_unseen_points_are_compared_and_never_fitted(tmp_path, monkeypatch, capsys):
    fitted = fake_bench(monkeypatch, lambda temp, vctrl: 0.0, lambda temp, vctrl: 0.0)
    model_bench.run(tmp_path, "header", "netlist", 1.2)
    unseen = model_bench.unseen_points(LAW)
    assert fitted == model_bench.grid_points(LAW)
    assert len(unseen) == 9
    assert not {temp for temp, _ in fitted} & set(model_bench.UNSEEN_TEMPS)
    assert {round(vctrl - LAW[temp], 6) for temp, vctrl in unseen} == {-0.045, 0.0, 0.045}
    assert (tmp_path / "model.inc").read_text().startswith(".model anslim_fit")


@pytest.mark.parametrize("unseen_worse", [True, False])
def test_worst_of_each_kind_and_over_all_in_either_order(tmp_path, monkeypatch, capsys, unseen_worse):
    # One fitted point is 0.6 dB off and one unseen point 0.9 dB, or the other way round; the EMF
    # comparison carries 0.3 dB at 100 C.
    high, low = (0.9, 0.6) if unseen_worse else (0.6, 0.9)

    def pins(temp, vctrl):
        if temp == 62 and abs(vctrl - LAW[62] - 0.045) < 1e-9:
            return -high
        if temp == 75 and abs(vctrl - LAW[75] + 0.03) < 1e-9:
            return low
        return 0.05

    fake_bench(monkeypatch, pins, lambda temp, vctrl: 0.3 if temp == 100 else 0.1)
    model_bench.run(tmp_path, "header", "netlist", 1.2)
    found = figures(capsys.readouterr().out)
    assert found["gain_error_unseen_db"] == pytest.approx(high, abs=1e-4)
    assert (found["worst_unseen_temp"], found["worst_unseen_vctrl"]) == (62, pytest.approx(LAW[62] + 0.045, abs=1e-4))
    assert found["gain_error_fit_db"] == pytest.approx(low, abs=1e-4)
    assert (found["worst_fit_temp"], found["worst_fit_vctrl"]) == (75, pytest.approx(LAW[75] - 0.03, abs=1e-4))
    assert found["gain_error_emf_db"] == pytest.approx(0.3, abs=1e-4)
    assert found["worst_emf_temp"] == 100
    assert found["gain_error_db"] == pytest.approx(max(high, low), abs=1e-4)
    assert found["worst_point_temp"] == (62 if unseen_worse else 75)


def test_emf_comparison_can_be_the_worst(tmp_path, monkeypatch, capsys):
    fake_bench(monkeypatch, lambda temp, vctrl: 0.2, lambda temp, vctrl: -1.4 if temp == 112 else 0.1)
    model_bench.run(tmp_path, "header", "netlist", 1.2)
    found = figures(capsys.readouterr().out)
    assert found["gain_error_db"] == pytest.approx(1.4, abs=1e-4)
    assert (found["worst_point_temp"], found["worst_emf_temp"]) == (112, 112)


def test_worst_is_picked_in_either_order():
    entries = [(0.2, 27, 0.45), (0.7, 112, 0.62)]
    assert model_bench.worst(entries) == (0.7, 112, 0.62)
    assert model_bench.worst(entries[::-1]) == (0.7, 112, 0.62)
    with pytest.raises(model_bench.BenchError):
        model_bench.worst([])


def write_model_record(path, rows=FREQUENCY):
    lines = [" ".join(("frequency",) + model_bench.MODEL_COLUMNS)]
    lines += [f"{frequency:.6e} 1.0 -0.1 0.9 -0.2" for frequency in rows]
    path.write_text("\n".join(lines) + "\n")


def test_model_records_are_read(tmp_path):
    for index in range(2):
        write_model_record(tmp_path / f"model{index}.dat")
    frequency, pins, driven = model_bench.read_model(tmp_path, 2)[1]
    assert len(frequency) == len(FREQUENCY)
    assert (pins[0], driven[0]) == (pytest.approx(1.0 - 0.1j), pytest.approx(0.9 - 0.2j))


def test_missing_model_record_fails(tmp_path):
    write_model_record(tmp_path / "model0.dat")
    with pytest.raises(model_bench.BenchError, match="model1.dat"):
        model_bench.read_model(tmp_path, 2)


def test_garbled_model_record_fails(tmp_path):
    path = tmp_path / "model0.dat"
    write_model_record(path)
    path.write_text(path.read_text().replace("he_re he_im", "h2_re h2_im"))
    with pytest.raises(model_bench.BenchError, match="columns"):
        model_bench.read_model(tmp_path, 1)
    write_model_record(path, rows=FREQUENCY[:1])
    with pytest.raises(model_bench.BenchError):
        model_bench.read_model(tmp_path, 1)


def test_missing_transistor_record_fails(tmp_path):
    # The log holds both operating points, but the unseen point's record was never written.
    header = " ".join(("frequency",) + COLUMNS)
    rows = [" ".join(f"{value:.6e}" for value in [frequency] + [1.0, -0.1] * (len(COLUMNS) // 2))
            for frequency in FREQUENCY]
    (tmp_path / "grid0.dat").write_text(header + "\n" + "\n".join(rows) + "\n")
    log = "point 0 1.2 0.9 0.9 0.9\npoint 1 1.2 0.9 0.9 0.9\n"
    assert len(model_bench.read_grid(tmp_path, [(27, 0.45)], log)) == 1
    with pytest.raises(FitError, match="grid1.dat"):
        model_bench.read_grid(tmp_path, [(27, 0.45), (12, 0.42)], log)
