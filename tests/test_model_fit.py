# ============================================================================
# test_model_fit.py       fit of the channel model
# ============================================================================
import math

import numpy as np
import pytest

from scripts import model_bench
from scripts.model_fit import (COLUMNS, TERMS, FitError, cell_response, channel_response, driven_response,
                               fit_cell, fit_output, fit_surface, model_card, output_response, read_record,
                               surface)

FREQUENCY = np.logspace(7, 10, 61)
S = 2j * np.pi * FREQUENCY


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def test_cell_fit_recovers_its_parameters():
    known = (math.log(1.85), math.log(2 * math.pi * 7.4e9), 0.43)
    params, worst_db = fit_cell(FREQUENCY, cell_response(known, S), 5e9)
    assert np.allclose(params, known, rtol=1e-5, atol=1e-6)
    assert worst_db < 1e-6


def test_output_fit_recovers_its_right_half_plane_zero():
    known = (math.log(1.38), math.log(15e-12), -2e-12)
    params, _ = fit_output(FREQUENCY, output_response(known, S), 5e9)
    assert np.allclose(params, known, rtol=1e-5)


def test_surface_fit_recovers_a_cubic():
    grid_x, grid_t = np.meshgrid(np.linspace(-0.06, 0.06, 5), np.linspace(-0.27, 0.98, 6))
    x, t = grid_x.ravel(), grid_t.ravel()
    known = np.arange(1, len(TERMS) + 1) / 10
    assert np.allclose(fit_surface(x, t, surface(known, x, t)), known)


def test_surface_fit_refuses_too_few_points():
    with pytest.raises(FitError):
        fit_surface(np.zeros(5), np.zeros(5), np.zeros(5))


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------
def write_record(path, rows):
    path.write_text(" ".join(("frequency",) + COLUMNS) + "\n" + "\n".join(rows) + "\n")
    return path


def good_rows():
    pairs = len(COLUMNS) // 2
    return [" ".join(f"{value:.6e}" for value in [frequency] + [1.0, -0.1] * pairs) for frequency in FREQUENCY]


def test_record_is_read(tmp_path):
    frequency, responses = read_record(write_record(tmp_path / "grid0.dat", good_rows()))
    assert len(frequency) == len(FREQUENCY)
    assert responses.shape == (len(COLUMNS) // 2, len(FREQUENCY))
    assert responses[0][0] == pytest.approx(1.0 - 0.1j)


def test_missing_record_fails(tmp_path):
    with pytest.raises(FitError, match="grid7.dat"):
        read_record(tmp_path / "grid7.dat")


def test_garbled_record_fails(tmp_path):
    rows = good_rows()
    rows[10] = rows[10].replace("e", "x", 1)
    with pytest.raises(FitError, match="not numeric"):
        read_record(write_record(tmp_path / "grid0.dat", rows))


def test_short_record_fails(tmp_path):
    with pytest.raises(FitError, match="rows"):
        read_record(write_record(tmp_path / "grid0.dat", good_rows()[:5]))


def test_wrong_columns_fail(tmp_path):
    path = tmp_path / "grid0.dat"
    path.write_text("frequency h1_re h1_im\n" + "\n".join(good_rows()))
    with pytest.raises(FitError, match="columns"):
        read_record(path)


# ----------------------------------------------------------------------------
# Compiled model against its equations
# ----------------------------------------------------------------------------
def synthetic_params():
    params = {"vref": 0.45, "tref": 27.0, "cout": 40e-15, "cgd": 30e-15, "cin": 50e-15}
    cells = {"gain": (math.log(1.85), 0.5, -0.05), "pole": (math.log(2 * math.pi * 7.4e9), -0.6, -0.08),
             "feedback": (0.43, 0.8, 0.06), "swing": (math.log(0.6), 0.3, 0.02)}
    for number in (1, 2):
        for law, (constant, slope_x, slope_t) in cells.items():
            for i, j in TERMS:
                params[f"c{number}_{law}_{i}{j}"] = {(0, 0): constant, (1, 0): slope_x, (0, 1): slope_t}.get((i, j), 0.0)
    for name, (constant, slope) in {"gm": (math.log(0.0177), -0.2), "res": (math.log(78.0), 0.17),
                                    "tail": (math.log(4.2e-3), 0.05)}.items():
        for power in range(4):
            params[f"{name}_{power}"] = {0: constant, 1: slope}.get(power, 0.0)
    return params


@pytest.mark.parametrize("vctrl, temp", [(0.45, 27), (0.51, 125), (0.39, 0)])
def test_compiled_model_follows_its_equations(tmp_path, vctrl, temp):
    params = synthetic_params()
    (tmp_path / "model.inc").write_text(model_card(model_bench.MODEL_NAME, params))
    osdi = model_bench.compile_model(tmp_path)
    (tmp_path / ".spiceinit").write_text(model_bench.spiceinit([osdi]))
    frequency, pins, driven = model_bench.model_grid(tmp_path, [(temp, vctrl)], 1.2)[0]
    expected = channel_response(params, frequency, vctrl, temp, model_bench.CLOAD)
    assert np.max(np.abs(20 * np.log10(np.abs(pins / expected)))) < 0.01
    expected = driven_response(params, frequency, vctrl, temp, model_bench.CLOAD, model_bench.SOURCE_OHM)
    assert np.max(np.abs(20 * np.log10(np.abs(driven / expected)))) < 0.01


def test_source_resistance_loads_the_model_input(tmp_path):
    # 50 ohm into 50 fF each side is a pole at 64 GHz, so 1.2 % less gain at 10 GHz.
    params = synthetic_params()
    (tmp_path / "model.inc").write_text(model_card(model_bench.MODEL_NAME, params))
    osdi = model_bench.compile_model(tmp_path)
    (tmp_path / ".spiceinit").write_text(model_bench.spiceinit([osdi]))
    frequency, pins, driven = model_bench.model_grid(tmp_path, [(27, 0.45)], 1.2)[0]
    loss = np.abs(driven / pins)
    assert loss[0] == pytest.approx(1, abs=1e-4)
    assert loss[-1] == pytest.approx(1 / abs(1 + 2j * math.pi * 10e9 * 50 * 50e-15), rel=1e-3)


def test_model_grid_fails_without_its_model(tmp_path):
    (tmp_path / ".spiceinit").write_text(model_bench.spiceinit())
    (tmp_path / "model.inc").write_text("* no model\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.model_grid(tmp_path, [(27, 0.45)], 1.2)

