# ============================================================================
# model_bench.py          fit and check of the channel model at a corner
# ============================================================================
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from scripts.model_fit import COLUMNS, FitError, Point, fit_channel, gain_error_db, model_card, read_record
from scripts.ngspice import spiceinit

ROOT = Path(__file__).resolve().parent.parent

# ----------------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------------
# vctrl steps around the control law span its three sigma of mismatch. One
# more point a temperature holds vctrl at its 27 C value, as with the law
# switched off. The unseen points lie between the fitted temperatures and
# offsets, and are only compared, so an over-fitted surface shows there.
TEMPS          = (0, 27, 50, 75, 100, 125)
OFFSETS        = (-0.06, -0.03, 0.0, 0.03, 0.06)
UNSEEN_TEMPS   = (12, 62, 112)
UNSEEN_OFFSETS = (-0.045, 0.0, 0.045)
TREF           = 27
SOURCE_OHM     = 50
FIT_HZ         = 5e9
COMPARE_HZ     = 5e9
LOW_HZ         = 10e6
CLOAD          = 150e-15
SWEEP          = "ac dec 20 10meg 10g"
MODEL_NAME     = "anslim_fit"
PARENTS        = ("circuits/temp_control.sp", "circuits/anslim.sp")
MODEL_COLUMNS  = ("h_re", "h_im", "he_re", "he_im")
LOG_FAILURES   = re.compile(r"^\s*(error|.*aborted|.*timestep too small)", re.IGNORECASE | re.MULTILINE)


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------
def run_deck(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or LOG_FAILURES.search(log):
        raise BenchError(f"{folder / name}.log: ngspice failed (exit {result.returncode})")
    return log


def fill(template, **values):
    text = (ROOT / template).read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise BenchError(f"{template}: unfilled {' '.join(sorted(set(left)))}")
    return text


def parents(folder):
    """The channel's parent subcircuits, whose leaf blocks come from the netlist."""
    lines = []
    for path in PARENTS:
        lines += [line for line in (ROOT / path).read_text().splitlines(keepends=True)
                  if not line.lower().startswith(".include")]
    (folder / "parents.spice").write_text("".join(lines))
    return "parents.spice"


# ----------------------------------------------------------------------------
# Transistor runs
# ----------------------------------------------------------------------------
def control_law(folder, header, netlist):
    temps = sorted(TEMPS + UNSEEN_TEMPS)
    log = run_deck(folder, "law", fill("model/law.sp", HEADER=header, NETLIST=netlist,
                                       PARENTS=parents(folder), TEMPS=" ".join(map(str, temps))))
    law = {float(temp): float(value) for temp, value in re.findall(r"^law (\S+) (\S+)$", log, re.MULTILINE)}
    if sorted(law) != [float(temp) for temp in temps]:
        raise BenchError(f"{folder}/law.log: vctrl at {sorted(law)} C, expected {temps}")
    return law


def grid_points(law):
    points = [(temp, law[temp] + offset) for temp in TEMPS for offset in OFFSETS]
    points += [(temp, law[TREF]) for temp in TEMPS]
    return points


def unseen_points(law):
    return [(temp, law[temp] + offset) for temp in UNSEEN_TEMPS for offset in UNSEEN_OFFSETS]


def point_lines(points, prefix, operating_point):
    lines = ["set wr_singlescale", "set wr_vecnames", "option numdgt=9"]
    for index, (temp, vctrl) in enumerate(points):
        lines += [f"option temp={temp}", f"alter vforce dc={vctrl:.6f}"]
        if operating_point:
            lines += ["op",
                      "let cm1 = (v(mid1p) + v(mid1n)) / 2",
                      "let cm2 = (v(mid2p) + v(mid2n)) / 2",
                      "let cmout = (v(outp) + v(outn)) / 2",
                      "let supply = v(vdd)",
                      f'echo "point {index} $&supply $&cm1 $&cm2 $&cmout"']
        lines += [SWEEP]
        if operating_point:
            lines += ["let h1 = (v(mid1p) - v(mid1n)) / (v(inp) - v(inn))",
                      "let h2 = (v(mid2p) - v(mid2n)) / (v(mid1p) - v(mid1n))",
                      "let h3 = (v(outp) - v(outn)) / (v(mid2p) - v(mid2n))",
                      "let hz = v(probep) - v(proben)",
                      "let hi = (v(inp) - v(inn)) / (v(emfp) - v(emfn))",
                      "let he = (v(outp) - v(outn)) / (v(emfp) - v(emfn))"]
            names = COLUMNS
        else:
            lines += ["let h = (v(outp) - v(outn)) / (v(inp) - v(inn))",
                      "let he = (v(drivenp) - v(drivenn)) / (v(emfp) - v(emfn))"]
            names = MODEL_COLUMNS
        for name in sorted({column[:-3] for column in names}):
            lines += [f"let {name}_re = real({name})", f"let {name}_im = imag({name})"]
        lines += [f"wrdata {prefix}{index}.dat {' '.join(names)}"]
    return "\n".join(lines)


def transistor_grid(folder, header, netlist, points):
    log = run_deck(folder, "grid", fill("model/grid.sp", HEADER=header, NETLIST=netlist,
                                        POINTS=point_lines(points, "grid", True)))
    return read_grid(folder, points, log)


def read_grid(folder, points, log):
    operating = {int(found[0]): [float(value) for value in found[1:]]
                 for found in re.findall(r"^point (\d+) (\S+) (\S+) (\S+) (\S+)$", log, re.MULTILINE)}
    records = []
    for index, (temp, vctrl) in enumerate(points):
        if index not in operating:
            raise BenchError(f"{folder}/grid.log: no operating point for point {index}")
        frequency, responses = read_record(folder / f"grid{index}.dat")
        supply, cm1, cm2, cmout = operating[index]
        records.append(Point(temp, vctrl, supply, cm1, cm2, cmout, frequency, *responses))
    return records


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------
def compile_model(folder):
    target = (folder / "anslim_channel.osdi").resolve()
    result = subprocess.run(["openvaf", str(ROOT / "model/anslim_channel.va"), "-o", str(target)],
                            capture_output=True, text=True)
    (folder / "openvaf.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not target.exists():
        raise BenchError(f"{folder}/openvaf.log: the model did not compile")
    return target


def model_grid(folder, points, vdd):
    """Frequency, response from the pins and response from the source EMF, at each point."""
    run_deck(folder, "model_grid", fill("model/model_grid.sp", CARD="model.inc", VDD=vdd, SOURCE=SOURCE_OHM,
                                        POINTS=point_lines(points, "model", False)))
    return read_model(folder, len(points))


def read_model(folder, count):
    responses = []
    for index in range(count):
        path = folder / f"model{index}.dat"
        try:
            with open(path) as handle:
                header = handle.readline().split()
            data = np.loadtxt(path, skiprows=1, ndmin=2)
        except (OSError, ValueError) as error:
            raise BenchError(f"{path}: {error}") from None
        if tuple(header) != ("frequency",) + MODEL_COLUMNS:
            raise BenchError(f"{path}: unexpected columns {' '.join(header) or '(none)'}")
        if data.shape[0] < 2 or data.shape[1] != len(MODEL_COLUMNS) + 1 or not np.all(np.isfinite(data)):
            raise BenchError(f"{path}: short, ragged or non-finite rows")
        responses.append((data[:, 0], data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4]))
    return responses


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------
def compare(records, responses, fitted):
    """Gain errors up to COMPARE_HZ as {kind: [(error_db, temp, vctrl)]}, kinds fit, unseen and emf.

    The first fitted records are the points of the fit, the rest are unseen."""
    if len(records) != len(responses):
        raise BenchError(f"{len(records)} transistor records against {len(responses)} model records")
    errors = {"fit": [], "unseen": [], "emf": []}
    for index, (record, (frequency, pins, driven)) in enumerate(zip(records, responses)):
        if len(frequency) != len(record.frequency) or not np.allclose(frequency, record.frequency, rtol=1e-6):
            raise BenchError("the model and transistor sweeps differ in frequency")
        where = (record.temp, record.vctrl)
        kind = "fit" if index < fitted else "unseen"
        errors[kind].append((gain_error_db(frequency, record.channel, pins, COMPARE_HZ), *where))
        errors["emf"].append((gain_error_db(frequency, record.driven, driven, COMPARE_HZ), *where))
    if not errors["fit"] or not errors["unseen"]:
        raise BenchError("no fitted or no unseen point to compare")
    return errors


def worst(entries):
    """The entry with the largest error."""
    if not entries:
        raise BenchError("nothing to compare")
    return max(entries, key=lambda entry: entry[0])


# ----------------------------------------------------------------------------
# Records for the datasheet
# ----------------------------------------------------------------------------
def write_law(folder, law, points, records):
    """Gain at 10 MHz with the law and with vctrl held at its 27 C value."""
    lines = ["temp_c vctrl_v gain_law_db gain_fixed_db"]
    for temp in TEMPS:
        gains = {}
        for (point_temp, vctrl), record in zip(points, records):
            if point_temp != temp:
                continue
            gain = 20 * np.log10(abs(np.interp(LOW_HZ, record.frequency, record.channel.real)
                                     + 1j * np.interp(LOW_HZ, record.frequency, record.channel.imag)))
            if abs(vctrl - law[temp]) < 1e-9:
                gains["law"] = gain
            if abs(vctrl - law[TREF]) < 1e-9:
                gains["fixed"] = gain
        lines.append(f"{temp:g} {law[temp]:.6f} {gains['law']:.4f} {gains['fixed']:.4f}")
    (folder / "law.dat").write_text("\n".join(lines) + "\n")


def run(folder, header, netlist, vdd):
    (folder / ".spiceinit").write_text(spiceinit())
    law = control_law(folder, header, netlist)
    points = grid_points(law)
    unseen = unseen_points(law)
    records = transistor_grid(folder, header, netlist, points + unseen)
    fitted = records[:len(points)]
    write_law(folder, law, points, fitted)

    params, blocks = fit_channel(fitted, law[TREF], TREF, FIT_HZ, CLOAD)
    (folder / "model.inc").write_text(model_card(MODEL_NAME, params))
    with open(folder / "fit.csv", "w") as handle:
        handle.write("temp_c,vctrl_v,cell1_db,cell2_db,output_db\n")
        for (temp, vctrl), block in zip(points, blocks):
            handle.write(f"{temp:g},{vctrl:.6f},{','.join(f'{error:.4f}' for error in block['errors'])}\n")

    osdi = compile_model(folder)
    (folder / ".spiceinit").write_text(spiceinit([osdi]))
    responses = model_grid(folder, points + unseen, vdd)
    errors = compare(records, responses, len(points))
    low = [gain_error_db(frequency, record.channel, pins, frequency[0])
           for record, (frequency, pins, _) in zip(records, responses)]
    report(law, errors, max(low))


def report(law, errors, low):
    print(f"vctrl_27c = {law[TREF]:.4f}")
    for kind in ("fit", "unseen", "emf"):
        error, temp, vctrl = worst(errors[kind])
        print(f"gain_error_{kind}_db = {error:.4f}")
        print(f"worst_{kind}_temp = {temp:g}")
        print(f"worst_{kind}_vctrl = {vctrl:.4f}")
    error, temp, vctrl = worst([entry for entries in errors.values() for entry in entries])
    print(f"worst_point_temp = {temp:g}")
    print(f"worst_point_vctrl = {vctrl:.4f}")
    print(f"low_gain_error_db = {low:.4f}")
    print(f"gain_error_db = {error:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fits the channel model at a corner and compares it.")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--vdd", default=os.environ.get("SIGNOFF_VDD"))
    args = parser.parse_args(argv)
    if not all((args.folder, args.header, args.netlist, args.vdd)):
        parser.error("folder, header, netlist and vdd are needed (SIGNOFF_DIR, _HEADER, _NETLIST, _VDD)")
    try:
        run(Path(args.folder), args.header, args.netlist, float(args.vdd))
    except (BenchError, FitError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
