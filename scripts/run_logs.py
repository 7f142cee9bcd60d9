# ============================================================================
# run_logs.py             printed figures and sample folders of runs
# ============================================================================
import math
import re
from pathlib import Path

# A singular matrix that gmin stepping then solves is routine in these decks,
# so only these words void a run.
LOG_FAILURES = ("error", "aborted", "timestep too small")


class RunLogError(Exception):
    pass


def read_figure(log, name, error=RunLogError):
    """The one value printed as 'name = number' in a run's log."""
    log = Path(log)
    if not log.is_file():
        raise error(f"no log at {log}")
    text = log.read_text(errors="replace")
    for line in text.splitlines():
        if any(marker in line.lower() for marker in LOG_FAILURES):
            raise error(f"{log}: {line.strip()}")
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise error(f"{log}: {name} is printed {len(found)} times, expected once")
    try:
        value = float(found[0])
    except ValueError:
        raise error(f"{log}: {name} = {found[0]} is not a number") from None
    if not math.isfinite(value):
        raise error(f"{log}: {name} = {found[0]} is not finite")
    return value


def sample_folders(folder, prefix, samples, error=RunLogError):
    """Sample run folders 1 to samples whose names start with prefix, in order; any other count fails."""
    folder = Path(folder)
    found = {}
    for path in folder.glob(f"{prefix}*_sample_*"):
        number = re.fullmatch(rf"{re.escape(prefix)}.*_sample_(\d+)", path.name)
        if number and path.is_dir():
            if int(number.group(1)) in found:
                raise error(f"{folder}: sample {number.group(1)} appears twice")
            found[int(number.group(1))] = path
    if sorted(found) != list(range(1, samples + 1)):
        raise error(f"{folder}: samples {sorted(found)}, expected 1 to {samples}")
    return [found[number] for number in range(1, samples + 1)]
