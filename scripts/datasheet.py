# ============================================================================
# datasheet.py            datasheet plots and table from a sign-off run
# ============================================================================
import argparse
import csv
import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path
from typing import NamedTuple

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy
from matplotlib.lines import Line2D

from scripts import eye_plot, eye_post, run_logs, wake_post

# ----------------------------------------------------------------------------
# Records and pictures
# ----------------------------------------------------------------------------
RUN_DEFAULT  = "build/signoff/anslim"
OUT_DEFAULT  = "build/datasheet"
AC_COLUMNS   = ("frequency", "gain")
LAW_COLUMNS  = ("temp_c", "vctrl_v", "gain_law_db", "gain_fixed_db")
EYE_BENCH    = "eye"
EYE_FIGURES  = ("dcd_pct", "eye_width_pct")
TYPICAL      = "tt"
FIGURE_SIZE  = (6.4, 4.0)
DPI          = 100
FOOTER_SIZE  = 7

# Command benches whose rows judge no transistor netlist
BENCH_SOURCES = {
    "model":     "model",
    "sequencer": "logic",
    "flow":      "logic",
}
EXTRACTED_CELL = re.compile(r"^\* (\S+), extracted\b", re.MULTILINE)
SAMPLE_SET     = re.compile(r"^(\S.*), \w+ of (\d+) samples$")


class DatasheetError(Exception):
    pass


class EyeSample(NamedTuple):
    number: int
    corner: str
    folder: Path
    dcd_pct: float
    eye_width_pct: float


# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------
def read_configuration(path):
    """Spec rows and corners of a configuration and its includes, in signoff's order."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no configuration at {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    includes = data.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    rows, corners = [], []
    for include in includes:
        inner_rows, inner_corners = read_configuration(include)
        rows += inner_rows
        corners += inner_corners
    rows += data.get("spec", [])
    corners += data.get("corner", [])
    return rows, corners


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------
def need(path):
    if not Path(path).is_file():
        raise DatasheetError(f"no record at {path}")
    return Path(path)


def read_columns(path, names):
    """Columns of a whitespace-separated record whose first line names them. Lines
    that begin with '#' are comments."""
    path = need(path)
    lines = [(number, line.split()) for number, line in enumerate(path.read_text().splitlines(), 1)
             if line.strip() and not line.lstrip().startswith("#")]
    if not lines:
        raise DatasheetError(f"{path} is empty")
    header = lines[0][1]
    if tuple(header) != tuple(names):
        raise DatasheetError(f"{path}: the columns are {' '.join(header)}, expected {' '.join(names)}")
    values = []
    for number, words in lines[1:]:
        if len(words) != len(names):
            raise DatasheetError(f"{path}:{number}: {len(words)} columns, expected {len(names)}")
        try:
            values.append([float(word) for word in words])
        except ValueError:
            raise DatasheetError(f"{path}:{number}: not a number in '{' '.join(words)}'") from None
    if len(values) < 2:
        raise DatasheetError(f"{path}: the record holds {len(values)} points")
    data = numpy.array(values)
    if not numpy.all(numpy.isfinite(data)):
        raise DatasheetError(f"{path}: values are not finite")
    if numpy.any(numpy.diff(data[:, 0]) <= 0):
        raise DatasheetError(f"{path}: the {names[0]} column does not rise")
    return {name: data[:, index] for index, name in enumerate(names)}


def read_law(path):
    return read_columns(path, LAW_COLUMNS)


def read_gain(path):
    return read_columns(path, AC_COLUMNS)


def read_laws(run, corners):
    return {corner: read_law(Path(run, "spec", "model", corner, "law.dat")) for corner in corners}


def read_gains(run, corners):
    return {corner: read_gain(Path(run, "spec", "ac", corner, "ac.dat")) for corner in corners}


def read_report(run):
    path = need(Path(run, "report.json"))
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    spec = report.get("checks", {}).get("spec")
    if not spec or "items" not in spec:
        raise DatasheetError(f"{path} holds no spec check")
    return report


def read_values(run):
    path = need(Path(run, "spec", "values.csv"))
    with path.open(newline="") as handle:
        values = list(csv.DictReader(handle))
    if not values or not {"row", "where", "value"} <= set(values[0]):
        raise DatasheetError(f"{path} holds no rows with row, where and value")
    return values


def read_table(run):
    """Rows of the run's spec/table.md as dictionaries keyed by its header."""
    path = need(Path(run, "spec", "table.md"))
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip().startswith("|")]
    if len(lines) < 2:
        raise DatasheetError(f"{path} holds no table")
    split = lambda line: [cell.strip() for cell in line.strip("|").split("|")]
    header = split(lines[0])
    expected = ["Row", "Limit", "Worst", "Unit", "Where", "Status"]
    if not set(expected) <= set(header):
        raise DatasheetError(f"{path}: the columns are {', '.join(header)}, expected {', '.join(expected)}")
    rows = []
    for line in lines[2:]:
        cells = split(line)
        if len(cells) != len(header):
            raise DatasheetError(f"{path}: {len(cells)} cells in '{line}', expected {len(header)}")
        rows.append(dict(zip(header, cells)))
    return rows


def eye_samples(run, values, rows):
    """Every mismatch sample of the eye bench, with its distortion and eye width."""
    names = {row["name"]: row["samples"] for row in rows
             if row.get("samples") and row["figure"].split(".")[0] == EYE_BENCH}
    if not names:
        raise DatasheetError(f"the configuration has no row over mismatch samples of bench {EYE_BENCH}")
    points = {}
    for name, samples in names.items():
        wheres = [value["where"].strip() for value in values if value["row"] == name]
        if not wheres:
            raise DatasheetError(f"values.csv holds no figure of row {name}")
        for where in wheres:
            match = SAMPLE_SET.match(where)
            if not match:
                raise DatasheetError(f"values.csv: row {name} at '{where}' names no set of samples")
            if int(match.group(2)) != samples:
                raise DatasheetError(f"values.csv: row {name} counts {match.group(2)} samples, "
                                     f"where the configuration asks for {samples}")
            points[match.group(1)] = samples

    # Sign-off names each run's folder after its point and sample, with every
    # character other than a letter, digit, '.', '+' or '-' turned into '_'.
    found = []
    for point, count in points.items():
        prefix = re.sub(r"[^\w.+-]", "_", point)
        folders = run_logs.sample_folders(Path(run, "spec", EYE_BENCH), prefix, count, DatasheetError)
        for number, folder in enumerate(folders, 1):
            need(folder / "eye.dat")
            figures = [run_logs.read_figure(folder / "post.log", name, DatasheetError) for name in EYE_FIGURES]
            found.append(EyeSample(number, point.split()[0], folder, *figures))
    return found


def worst_eye_sample(samples):
    """The sample with the largest duty-cycle distortion, the first of equals."""
    if not samples:
        raise DatasheetError(f"no mismatch sample of bench {EYE_BENCH}")
    return max(samples, key=lambda sample: sample.dcd_pct)


# ----------------------------------------------------------------------------
# Electrical table
# ----------------------------------------------------------------------------
def bench_source(run, bench):
    if bench in BENCH_SOURCES:
        return BENCH_SOURCES[bench]
    netlists = sorted(Path(run, "spec", bench).glob("*/cells.spice"))
    if not netlists:
        raise DatasheetError(f"no record of bench {bench} at {Path(run, 'spec', bench)}/*/cells.spice")
    if any(EXTRACTED_CELL.search(netlist.read_text()) for netlist in netlists):
        return "extracted cell"
    return "schematic"


def row_status(row, line, item):
    met = line["Status"].startswith("met")
    if row.get("stretch"):
        return "pass (stretch)" if met else "fail (stretch)"
    if item is None:
        raise DatasheetError(f"report.json holds no item for row {row['name']}")
    if item["status"] == "pass":
        if not met:
            raise DatasheetError(f"row {row['name']} passes in report.json but reads '{line['Status']}' in table.md")
        return "pass"
    return "pending" if item.get("pending") else "fail"


def limit_text(line):
    limit = line["Limit"]
    least = re.search(r"at least (\S+?)(?:,|$)", limit)
    most = re.search(r"at most (\S+?)(?:,|$)", limit)
    if least and most:
        limit = f"{least.group(1)} to {most.group(1)}"
    return f"{limit} {line['Unit']}".strip()


def electrical_rows(run, rows, report):
    """One line a spec row of the configuration, from the run's table and report."""
    table = read_table(run)
    items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    by_about = {}
    for row in rows:
        key = row.get("about", row["name"])
        if key in by_about:
            raise DatasheetError(f"rows {by_about[key]['name']} and {row['name']} share the text '{key}'")
        by_about[key] = row
    lines = {}
    for line in table:
        row = by_about.get(line["Row"])
        if row is None:
            raise DatasheetError(f"table.md row '{line['Row']}' matches no row of the configuration")
        lines[row["name"]] = line
    sources = {}
    result = []
    for row in rows:
        line = lines.get(row["name"])
        if line is None:
            raise DatasheetError(f"the run holds no record of row {row['name']}, which is newer than the run")
        bench = row["figure"].split(".")[0]
        if bench not in sources:
            sources[bench] = bench_source(run, bench)
        worst = f"{line['Worst']} {line['Unit']}".strip() if line["Worst"] else "not measured"
        status = row_status(row, line, items.get(row["name"]))
        result.append((row["name"], limit_text(line), worst, line["Where"], status, sources[bench]))
    return result


def simple_table(header, lines):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *lines)]
    rule = "  ".join("=" * width for width in widths)
    format_line = lambda cells: "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return "\n".join([rule, format_line(header), rule, *map(format_line, lines), rule]) + "\n"


def write_electrical(path, lines, origin):
    header = ("Row", "Limit", "Worst", "At", "Status", "Source")
    text = f".. Generated by scripts/datasheet.py from {origin}.\n\n" + simple_table(header, lines)
    Path(path).write_text(text)


# ----------------------------------------------------------------------------
# Pictures
# ----------------------------------------------------------------------------
def corner_label(corner, conditions):
    condition = conditions.get(corner)
    if condition is None:
        return corner
    return f"{corner}, {condition['vdd']:g} V, {condition['temp']:g} C"


def swept(laws, conditions):
    """One sweep for each process and supply, since the sweep sets the temperature.

    Corners that differ only in temperature (ss_hot and ss_cold) give the same
    sweep, and one line is drawn for them under both names."""
    groups = {}
    for corner in laws:
        condition = conditions.get(corner, {})
        key = tuple(condition.get(name) for name in ("process", "vdd", "res", "cap", "hbt")) or corner
        groups.setdefault(key, []).append(corner)
    lines = {}
    for corners in groups.values():
        vdd = conditions.get(corners[0], {}).get("vdd")
        label = " and ".join(corners) + (f", {vdd:g} V" if vdd is not None else "")
        lines[label] = laws[corners[0]]
    return lines


def finish(figure, path, footer):
    figure.text(0.01, 0.01, footer, fontsize=FOOTER_SIZE, color="dimgray")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


def draw_eye(record, path, corner, conditions, footer, detail=None):
    lines = [f"anslim eye, 5 Gb/s PRBS7, 50 mVpp in, {corner_label(corner, conditions)}", detail, footer]
    title = "\n".join(line for line in lines if line)
    try:
        eye_plot.main([str(record), str(path), "--title", title])
    except eye_post.EyeError as error:
        raise DatasheetError(f"{record}: {error}") from None
    plt.close("all")


def draw_gain_frequency(gains, path, conditions, footer):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE, dpi=DPI)
    for corner, columns in gains.items():
        axes.semilogx(columns["frequency"] / 1e9, columns["gain"], linewidth=1.0,
                      label=corner_label(corner, conditions))
    top = max(columns["gain"].max() for columns in gains.values())
    axes.set_ylim(top - 30, top + 3)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("differential gain (dB)")
    axes.set_title("channel gain from the source EMF into 150 fF per side", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    finish(figure, path, footer)


def draw_gain_temperature(laws, path, conditions, footer):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE, dpi=DPI)
    colours = {}
    for label, columns in swept(laws, conditions).items():
        line, = axes.plot(columns["temp_c"], columns["gain_law_db"], linewidth=1.0, marker=".")
        axes.plot(columns["temp_c"], columns["gain_fixed_db"], linewidth=1.0, linestyle="--", color=line.get_color())
        colours[label] = line.get_color()
    handles = [Line2D([], [], color=colour, label=label) for label, colour in colours.items()]
    handles += [Line2D([], [], color="black", label="adaptive vctrl"),
                Line2D([], [], color="black", linestyle="--", label="vctrl held at its 27 C value")]
    axes.legend(handles=handles, fontsize=7)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("low-frequency gain (dB)")
    axes.set_title("channel gain against temperature", fontsize=9)
    axes.grid(True, linewidth=0.3)
    finish(figure, path, footer)


def draw_vctrl_temperature(laws, path, conditions, footer):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE, dpi=DPI)
    for label, columns in swept(laws, conditions).items():
        axes.plot(columns["temp_c"], columns["vctrl_v"], linewidth=1.0, marker=".", label=label)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("vctrl (V)")
    axes.set_title("control voltage against temperature", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    finish(figure, path, footer)


def draw_wakeup(columns, path, corner, conditions, footer):
    figure, (enable, output, control) = plt.subplots(3, 1, sharex=True, figsize=FIGURE_SIZE, dpi=DPI)
    time = columns["time"] * 1e9
    enable.plot(time, columns["wake_enable"], linewidth=0.8)
    output.plot(time, columns["wake_out"] * 1e3, linewidth=0.4)
    control.plot(time, columns["wake_vctrl"], linewidth=0.8)
    enable.set_ylabel("enable (V)", fontsize=8)
    output.set_ylabel("output (mV)", fontsize=8)
    control.set_ylabel("vctrl (V)", fontsize=8)
    control.set_xlabel("time (ns)")
    control.set_xlim(time[0], time[-1])
    for axes in (enable, output, control):
        axes.grid(True, linewidth=0.3)
        axes.tick_params(labelsize=8)
    enable.set_title(f"wake-up from power-down, {corner_label(corner, conditions)}", fontsize=9)
    finish(figure, path, footer)


# ----------------------------------------------------------------------------
# Provenance
# ----------------------------------------------------------------------------
def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
        changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                                 capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"git gives no commit: {error}") from None
    return head.stdout.strip() + (" with local changes" if changes.stdout.strip() else "")


def shown(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(Path.cwd()))
    except ValueError:
        return str(path)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots and electrical table from a sign-off run")
    parser.add_argument("run", nargs="?", default=RUN_DEFAULT)
    parser.add_argument("out", nargs="?", default=OUT_DEFAULT)
    parser.add_argument("--config", help="configuration of the run (default signoff/NAME.toml from report.json)")
    parser.add_argument("--name", help="the run as every plot and the table name it (default: its folder and commit)")
    args = parser.parse_args(argv)
    run, out = Path(args.run), Path(args.out)

    try:
        # Every record first, so that nothing is drawn from an incomplete run
        report = read_report(run)
        config = args.config or f"signoff/{report['name']}.toml"
        rows, corners = read_configuration(config)
        conditions = {corner["name"]: corner for corner in corners}
        if TYPICAL not in conditions:
            raise DatasheetError(f"{config} has no corner {TYPICAL}")
        values = read_values(run)
        samples = eye_samples(run, values, rows)
        worst = worst_eye_sample(samples)
        eyes = {"eye_tt":    need(Path(run, "spec", EYE_BENCH, TYPICAL, "eye.dat")),
                "eye_worst": worst.folder / "eye.dat"}
        for record in eyes.values():
            try:
                eye_post.read_record(record)
            except eye_post.EyeError as error:
                raise DatasheetError(str(error)) from None
        gains = read_gains(run, list(conditions))
        laws = read_laws(run, list(conditions))
        try:
            wake = wake_post.read_record(need(Path(run, "spec", "wakeup", TYPICAL, "wake.dat")))
        except wake_post.WakeError as error:
            raise DatasheetError(str(error)) from None
        lines = electrical_rows(run, rows, report)
        footer = args.name or f"run {shown(run)}, commit {commit()}"

        out.mkdir(parents=True, exist_ok=True)
        draw_eye(eyes["eye_tt"], out / "eye_tt.png", TYPICAL, conditions, footer)
        detail = (f"mismatch sample {worst.number} of {len(samples)}, duty-cycle distortion {worst.dcd_pct:.1f} %, "
                  f"eye width {worst.eye_width_pct:.1f} %")
        draw_eye(eyes["eye_worst"], out / "eye_worst.png", worst.corner, conditions, footer, detail)
        draw_gain_frequency(gains, out / "gain_frequency.png", conditions, footer)
        draw_gain_temperature(laws, out / "gain_temperature.png", conditions, footer)
        draw_vctrl_temperature(laws, out / "vctrl_temperature.png", conditions, footer)
        draw_wakeup(wake, out / "wakeup.png", TYPICAL, conditions, footer)
        origin = f"{footer} (verdict {report.get('verdict')})"
        write_electrical(out / "electrical.rst", lines, origin)
        print(f"wrote {out / 'electrical.rst'}")
    except DatasheetError as error:
        print(f"Error: datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
