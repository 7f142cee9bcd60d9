# ============================================================================
# offset_split.py         stage offset of the channel by device group
# ============================================================================
import argparse
import fnmatch
import math
import re
import shutil
import statistics
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from scripts import run_logs
from scripts.ngspice import spiceinit

# ----------------------------------------------------------------------------
# Device groups
# ----------------------------------------------------------------------------
# Patterns match hierarchical device names below the channel top, in any case.
CELL_GROUPS = (
    ("first pair",                  ("XMP1*",)),
    ("later pairs",                 ("XMP2*", "XMP3*")),
    ("loads",                       ("XRT*", "XRB*")),
    ("load PMOS",                   ("XML*",)),
    ("feedback pair",               ("XMF*",)),
    ("tails and adaptive source",   ("XMT*", "XMS*", "XRU*", "XMA*", "XRD*")),
)
GROUPS = tuple((f"cell {number} {label}", tuple(f"xcell{number}.{pattern}" for pattern in patterns))
               for number in (1, 2) for label, patterns in CELL_GROUPS) + (
    ("output stage",                ("xout.*",)),
    ("control path and bias",       ("xtemp.*", "xbias.*")),
)

# Kit devices that take the instance parameter mm_ok
MISMATCH_MODELS = {
    "sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos",
    "rppd", "rsil", "rhigh", "cap_cmim",
}

# ----------------------------------------------------------------------------
# Run settings
# ----------------------------------------------------------------------------
TOP          = "anslim"
CONFIG       = "signoff/anslim.toml"
BENCH        = "mismatch"
CORNER       = "ss_cold"
FIGURE       = "stage_offset_mv"
SAMPLES      = 30
COPIED       = ("circuits", "benches", "signoff", "scripts")
GAIN_HZ      = 1e3
CHECK_HZ     = 10e6
CHECK_DB     = 0.01

GAIN_CONTROL = f"""\
.control
save inp inn outp outn xdut.mid2p xdut.mid2n
ac dec 10 {GAIN_HZ:g} 100meg
let mid2 = mag(v(xdut.mid2p) - v(xdut.mid2n)) / mag(v(inp) - v(inn))
let channel = db(v(outp) - v(outn))
meas ac mid2_gain find mid2 at={GAIN_HZ:g}
meas ac channel_db find channel at={CHECK_HZ:g}
.endc
"""


class SplitError(Exception):
    pass


# ----------------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------------
@dataclass
class Instance:
    name: str
    model: str
    first: int
    last: int


@dataclass
class Subcircuit:
    name: str
    path: Path
    begin: int
    end: int
    instances: list = field(default_factory=list)


def code_of(line):
    return line.split(";", 1)[0]


def statements(lines):
    """Yields (first line, last line, words) of each statement, with + continuations joined."""
    index = 0
    while index < len(lines):
        text = code_of(lines[index]).strip()
        if not text or text.startswith("*") or text.startswith("+"):
            index += 1
            continue
        first, words = index, text.split()
        index += 1
        while index < len(lines) and code_of(lines[index]).lstrip().startswith("+"):
            words += code_of(lines[index]).strip()[1:].split()
            index += 1
        yield first, index - 1, words


def instance_model(words):
    names = [word for word in words[1:] if "=" not in word and word.lower() != "params:"]
    if not names:
        raise SplitError(f"instance {words[0]} names no subcircuit")
    return names[-1]


def read_file(path):
    """Subcircuits of one SPICE file, by lower-case name."""
    path = Path(path)
    lines = path.read_text().splitlines()
    found, current = {}, None
    for first, last, words in statements(lines):
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current:
                raise SplitError(f"{path}:{first + 1}: .subckt inside {current.name}")
            current = Subcircuit(words[1], path, first, last)
        elif keyword == ".ends":
            if not current:
                raise SplitError(f"{path}:{first + 1}: .ends outside a subcircuit")
            current.end = first
            found[current.name.lower()] = current
            current = None
        elif current and keyword.startswith("x"):
            current.instances.append(Instance(words[0], instance_model(words), first, last))
    if current:
        raise SplitError(f"{path}: {current.name} has no .ends")
    return found


def read_library(folder):
    library = {}
    for path in sorted(Path(folder).glob("*.sp")):
        for name, subcircuit in read_file(path).items():
            if name in library:
                raise SplitError(f"{name} is defined in {library[name].path} and {path}")
            library[name] = subcircuit
    return library


# ----------------------------------------------------------------------------
# Hierarchy
# ----------------------------------------------------------------------------
@dataclass
class Definition:
    """One subcircuit as written in the copy, reached along one instance path."""
    name: str
    source: Subcircuit
    prefix: str


def elaborate(library, top):
    """Returns the definitions and the device paths below top.

    A subcircuit reached along a second path gets a renamed copy, so that each
    path can carry its own mismatch switches."""
    if top.lower() not in library:
        raise SplitError(f"no subcircuit {top}")
    definitions, devices, uses = [], [], {}

    def visit(subcircuit, name, prefix):
        definition = Definition(name, subcircuit, prefix)
        definitions.append(definition)
        for instance in subcircuit.instances:
            model = instance.model.lower()
            path = f"{prefix}{instance.name}"
            if model in library:
                uses[model] = uses.get(model, 0) + 1
                child = library[model]
                child_name = child.name if uses[model] == 1 else f"{child.name}_{uses[model]}"
                visit(child, child_name, f"{path}.")
            elif model in MISMATCH_MODELS:
                devices.append(path)
            else:
                raise SplitError(f"{subcircuit.path}: {instance.name} uses {instance.model}, "
                                 "neither a project subcircuit nor a kit device with mm_ok")

    visit(library[top.lower()], library[top.lower()].name, "")
    return definitions, devices


def assign(devices, groups):
    """Device paths of each group. Every device must fall in exactly one group."""
    members = {label: set() for label, _ in groups}
    owners = {}
    for device in devices:
        for label, patterns in groups:
            if any(fnmatch.fnmatchcase(device.lower(), pattern.lower()) for pattern in patterns):
                members[label].add(device)
                owners.setdefault(device, []).append(label)
    stray = [device for device in devices if device not in owners]
    shared = {device: labels for device, labels in owners.items() if len(labels) > 1}
    empty = [label for label, paths in members.items() if not paths]
    if stray:
        raise SplitError(f"devices in no group: {', '.join(stray)}")
    if shared:
        raise SplitError("devices in several groups: "
                         + ", ".join(f"{device} ({' / '.join(labels)})" for device, labels in shared.items()))
    if empty:
        raise SplitError(f"groups that match no device: {', '.join(empty)}")
    return members


# ----------------------------------------------------------------------------
# Netlist writing
# ----------------------------------------------------------------------------
def switch_off(line):
    """Appends mm_ok=0 to the code of a line and keeps its comment in place."""
    code, bar, comment = line.partition(";")
    new = f"{code.rstrip()} mm_ok=0"
    if not bar:
        return new
    return f"{new.ljust(len(code) - 1)} ;{comment}"


def rename_word(line, old, new):
    """Replaces the last whole word old (any case, not a name=value) in a line."""
    code, bar, comment = line.partition(";")
    spans = [match for match in re.finditer(r"\S+", code) if match.group().lower() == old.lower()]
    if not spans:
        return None
    start, stop = spans[-1].span()
    return f"{code[:start]}{new}{code[stop:]}{bar}{comment}"


def render(definition, lines, keep, names):
    """Lines of one definition with mm_ok=0 on every device outside keep."""
    source = definition.source
    out = {index: lines[index] for index in range(source.begin, source.end + 1)}
    if definition.name != source.name:
        out[source.begin] = rename_word(out[source.begin], source.name, definition.name)
        renamed_end = rename_word(out[source.end], source.name, definition.name)
        out[source.end] = renamed_end if renamed_end is not None else out[source.end]
    for instance in source.instances:
        path = f"{definition.prefix}{instance.name}"
        model = instance.model.lower()
        if path in names and names[path].lower() != model:
            for index in range(instance.last, instance.first - 1, -1):
                renamed = rename_word(out[index], instance.model, names[path])
                if renamed is not None:
                    out[index] = renamed
                    break
        elif model in MISMATCH_MODELS and path not in keep:
            statement = " ".join(code_of(out[index]) for index in range(instance.first, instance.last + 1))
            if re.search(r"\bmm_ok\s*=", statement, re.IGNORECASE):
                raise SplitError(f"{source.path}: {instance.name} already sets mm_ok")
            out[instance.last] = switch_off(out[instance.last])
    return [out[index] for index in range(source.begin, source.end + 1)]


def write_circuits(library, top, keep, source_folder, target_folder):
    """Writes the circuits with mismatch only on the devices in keep.

    Copies of reused subcircuits go at the end of the top's file, because the
    sign-off tool inlines the parents of a deck but reads leaf cells alone."""
    definitions, _ = elaborate(library, top)
    names = {}
    for definition in definitions:
        if definition.prefix:
            names[definition.prefix[:-1]] = definition.name
    files = {path: path.read_text().splitlines() for path in sorted(Path(source_folder).glob("*.sp"))}
    edited = {path: list(lines) for path, lines in files.items()}
    extra = []
    for definition in definitions:
        source = definition.source
        rendered = render(definition, files[source.path], keep, names)
        if definition.name == source.name:
            edited[source.path][source.begin:source.end + 1] = rendered
        else:
            extra += ["", *rendered]
    top_path = library[top.lower()].path
    edited[top_path] += extra
    target_folder = Path(target_folder)
    target_folder.mkdir(parents=True, exist_ok=True)
    for path, lines in edited.items():
        (target_folder / path.name).write_text("\n".join(lines) + "\n")


def write_project(root, folder, keep):
    root, folder = Path(root), Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for name in COPIED:
        shutil.copytree(root / name, folder / name, ignore=shutil.ignore_patterns("__pycache__", "*.pyc"))
    library = read_library(root / "circuits")
    write_circuits(library, TOP, keep, root / "circuits", folder / "circuits")


# ----------------------------------------------------------------------------
# Run logs
# ----------------------------------------------------------------------------
def read_figure(log, name=FIGURE):
    return run_logs.read_figure(log, name, SplitError)


def sample_folders(folder, samples, corner=CORNER):
    return run_logs.sample_folders(folder, corner, samples, SplitError)


def read_samples(folder, samples, name=FIGURE):
    return [read_figure(path / "run.log", name) for path in sample_folders(folder, samples)]


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def simulate(folder, samples, cores):
    """Runs the mismatch bench in one project copy and returns the sample folder."""
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", CORNER,
               "--samples", str(samples), "-j", str(cores), "--out", "sim", "--schematic"]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (Path(folder) / "sim.log").write_text(f"$ {' '.join(command)}\n{result.stdout}{result.stderr}")
    # The tool exits with 1 whenever its row misses the limit, so only the logs decide.
    if result.returncode not in (0, 1):
        raise SplitError(f"{folder}: signoff sim exited with {result.returncode}, see sim.log")
    return Path(folder) / "sim" / "spec" / BENCH


def run_group(root, out, label, keep, samples, cores):
    folder = Path(out) / slug(label)
    started = time.monotonic()
    write_project(root, folder, keep)
    offsets = read_samples(simulate(folder, samples, cores), samples)
    print(f"{label}: sigma {statistics.stdev(offsets):.2f} mV, {time.monotonic() - started:.0f} s",
          file=sys.stderr, flush=True)
    return offsets


def run_all(root, out, runs, samples, cores):
    """Offsets of every run, cores groups at a time with one core each."""
    pool = ThreadPoolExecutor(max_workers=max(1, cores))
    futures = {label: pool.submit(run_group, root, out, label, keep, samples, 1) for label, keep in runs}
    try:
        return {label: future.result() for label, future in futures.items()}
    finally:
        pool.shutdown(cancel_futures=True)


def nominal_gain(root, out):
    """Gain from inp/inn to mid2 with every device's mismatch off, at CORNER.

    The deck is the one that the sign-off tool wrote for the mismatch bench,
    with its control part replaced, so the corner and netlist are the tool's.
    Its channel gain must equal the bench's own figure from the same netlist."""
    folder = Path(out) / "nominal"
    write_project(root, folder, keep=set())
    # The tool takes no single sample, and two equal ones cost a second.
    sample = sample_folders(simulate(folder, 2, 1), 2)[0]
    bench_gain_db = read_figure(sample / "run.log", "gain_db")
    nominal_offset = read_figure(sample / "run.log", FIGURE)

    deck = (sample / "run.sp").read_text()
    control = re.compile(r"^\.control\b.*?^\.endc\b[^\n]*\n", re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if len(control.findall(deck)) != 1:
        raise SplitError(f"{sample / 'run.sp'}: expected one control block")
    gain_folder = folder / "gain"
    gain_folder.mkdir()
    shutil.copy(sample / "cells.spice", gain_folder / "cells.spice")
    (gain_folder / "gain.sp").write_text(control.sub(lambda match: GAIN_CONTROL, deck))
    (gain_folder / ".spiceinit").write_text(spiceinit())
    result = subprocess.run(["ngspice", "-b", "gain.sp"], cwd=gain_folder, capture_output=True, text=True)
    (gain_folder / "gain.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SplitError(f"{gain_folder}: ngspice exited with {result.returncode}, see gain.log")
    gain = read_figure(gain_folder / "gain.log", "mid2_gain")
    channel_db = read_figure(gain_folder / "gain.log", "channel_db")
    if abs(channel_db - bench_gain_db) > CHECK_DB:
        raise SplitError(f"{gain_folder}: channel gain {channel_db:.3f} dB, the bench printed {bench_gain_db:.3f} dB")
    return gain, nominal_offset, bench_gain_db


def slug(label):
    return re.sub(r"[^a-z0-9]+", "_", label.lower()).strip("_")


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------
def table(results, total, gain, samples):
    """RST list-table of sigma, share of variance and input-referred sigma."""
    total_sigma = statistics.stdev(total)
    variance = total_sigma ** 2
    sums = math.sqrt(sum(statistics.stdev(values) ** 2 for values in results.values()))
    rows = [(label, statistics.stdev(values)) for label, values in results.items()]
    rows += [("root sum of squares of the groups", sums), ("all devices", total_sigma)]
    lines = [
        f".. list-table:: Offset at the output-stage input by device group, {CORNER}, {samples} samples",
        "   :header-rows: 1",
        "",
        "   * - Group",
        "     - Sigma at mid2 (mV)",
        "     - Share of the variance (%)",
        "     - Input-referred sigma (mV)",
    ]
    for label, sigma in rows:
        lines += [
            f"   * - {label}",
            f"     - {sigma:.1f}",
            f"     - {100 * sigma ** 2 / variance:.1f}",
            f"     - {sigma / gain:.2f}",
        ]
    return "\n".join(lines) + "\n"


def correlation(first, second):
    try:
        return statistics.correlation(first, second)
    except statistics.StatisticsError:
        return 0.0


def variance_gap(results, total):
    """Returns (all-device variance less the summed group variances, its standard error).

    Runs with the same seed are not independent. A device with mm_ok=0 takes no
    number from the generator, so groups whose devices come in the same order
    draw the same numbers. The error therefore counts the covariance of each
    pair of sample variances, 2 rho^2 s1^2 s2^2 / (n - 1) for normal samples."""
    runs = [total, *results.values()]
    signs = [1.0] + [-1.0] * len(results)
    variances = [statistics.variance(values) for values in runs]
    gap = sum(sign * variance for sign, variance in zip(signs, variances))
    spread = 0.0
    for i, first in enumerate(runs):
        for j, second in enumerate(runs):
            rho = 1.0 if i == j else correlation(first, second)
            spread += signs[i] * signs[j] * rho ** 2 * variances[i] * variances[j]
    return gap, math.sqrt(2 * max(spread, 0.0) / (len(total) - 1))


def agreement(results, total):
    """Sentences on how well the groups add up to the all-device run."""
    total_sigma = statistics.stdev(total)
    sums = math.sqrt(sum(statistics.variance(values) for values in results.values()))
    gap, error = variance_gap(results, total)
    return (f"The root sum of squares of the groups is {sums:.1f} mV against {total_sigma:.1f} mV "
            f"with every device drawn, a ratio of {sums / total_sigma:.3f}. The variances differ by "
            f"{gap:.0f} mV^2, which is {abs(gap) / error:.1f} times its standard error of {error:.0f} mV^2 "
            f"for {len(total)} samples.\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="stage offset of the channel by device group")
    parser.add_argument("--root", type=Path, default=Path("."))
    parser.add_argument("--out", type=Path, default=Path("build/offset_split"))
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--cores", type=int, default=2, help="groups run at once, one core each")
    args = parser.parse_args(argv)
    try:
        library = read_library(args.root / "circuits")
        _, devices = elaborate(library, TOP)
        members = assign(devices, GROUPS)
        runs = [(label, members[label]) for label, _ in GROUPS] + [("all", set(devices))]
        gain, nominal_offset, bench_gain_db = nominal_gain(args.root, args.out)
        offsets = run_all(args.root, args.out, runs, args.samples, args.cores)
    except SplitError as error:
        print(f"Error: offset_split: {error}", file=sys.stderr)
        return 1
    total = offsets.pop("all")
    report = table(offsets, total, gain, args.samples)
    report += (f"\nThe input-referred sigma divides by {gain:.2f} V/V ({20 * math.log10(gain):.2f} dB), "
               f"the small-signal gain from inp/inn to mid2 at {GAIN_HZ:g} Hz with every device's mismatch off "
               f"at {CORNER}. The channel gain of that run is {bench_gain_db:.2f} dB at {CHECK_HZ / 1e6:g} MHz "
               f"and its offset at mid2 is {nominal_offset:.2g} mV.\n")
    report += agreement(offsets, total)
    (args.out / "table.rst").write_text(report)
    print(report, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
