# ============================================================================
# model_prbs.py           long PRBS eyes on the fitted channel model
# ============================================================================
import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from scripts.eye_post import EyeError, prbs, read_record
from scripts.model_bench import ROOT, BenchError, fill, run_deck
from scripts.ngspice import spiceinit

CONFIG      = "signoff/anslim.toml"
# temperature and supply of each locked corner that the eyes run at
CORNERS     = {"tt": (27, 1.2), "ss_hot": (125, 1.08), "ss_cold": (0, 1.08)}
RATES       = (5e9, 8e9, 10e9, 12e9, 14e9, 16e9, 18e9, 20e9)
ORDER       = 15
AMPLITUDE   = 0.025
EDGE_SHARE  = 0.15
PHASES      = 32
SKIP_BITS   = 64
MAX_LAG     = 32


# ----------------------------------------------------------------------------
# Eye
# ----------------------------------------------------------------------------
def measure(time, volts, bits, rate):
    """Vertical opening in percent of the settled swing, with the lag in bits."""
    interval = 1 / rate
    count = int(time[-1] / interval) - MAX_LAG - 1
    if count < SKIP_BITS + 2 * len(bits) // 3:
        raise EyeError(f"the record holds {count} bits, too few for the pattern")
    sent = 2 * np.resize(bits, count + MAX_LAG) - 1
    grid = np.arange(PHASES) / PHASES * interval
    centres = np.arange(count) * interval
    samples = np.interp(centres[None, :] + grid[:, None], time, volts)[:, SKIP_BITS:]

    best = None
    for lag in range(MAX_LAG):
        reference = sent[SKIP_BITS - lag:count - lag]
        for phase in range(PHASES):
            values = samples[phase]
            opening = values[reference > 0].min() - values[reference < 0].max()
            if best is None or opening > best[0]:
                best = (opening, lag, phase)
    opening, lag, phase = best
    reference = sent[SKIP_BITS - lag:count - lag]
    values = samples[phase]
    swing = values[reference > 0].mean() - values[reference < 0].mean()
    if swing <= 0:
        raise EyeError("the output does not follow the pattern")
    return 100 * opening / swing, opening, swing, lag


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def fit(corner, out):
    """Runs the model bench at the corner and returns its record folder."""
    folder = out / corner / "fit"
    result = subprocess.run(["signoff", "sim", CONFIG, "model", "--corner", corner, "--out", str(folder)],
                            cwd=ROOT, capture_output=True, text=True)
    (out / corner / "fit.log").write_text(result.stdout + result.stderr)
    record = folder / "spec" / "model" / corner
    if not (record / "model.inc").is_file() or not (record / "law.dat").is_file():
        raise BenchError(f"{out / corner}/fit.log: the model bench left no fit")
    return record


def law_vctrl(record, temp):
    rows = np.loadtxt(record / "law.dat", skiprows=1, ndmin=2)
    return float(np.interp(temp, rows[:, 0], rows[:, 1]))


def eye(record, corner, rate, out, bits):
    temp, vdd = CORNERS[corner]
    folder = out / corner / f"{rate / 1e9:g}g"
    folder.mkdir(parents=True, exist_ok=True)
    osdi = (record / "anslim_channel.osdi").resolve()
    (folder / ".spiceinit").write_text(spiceinit([osdi]))
    (folder / "model.inc").write_text((record / "model.inc").read_text())
    vcm = vdd - 0.2
    period = 1 / rate
    deck = fill("model/prbs.sp", CARD="model.inc", TEMP=temp, VDD=vdd,
                VCTRL=f"{law_vctrl(record, temp):.6f}",
                HALF=f"{period / 2:.6g}", HIGH=f"{period / 2 - 5e-12:.6g}", PERIOD=f"{period:.6g}",
                LOW=f"{vcm - AMPLITUDE / 2:.6g}", HIGH_LEVEL=f"{vcm + AMPLITUDE / 2:.6g}", VCM=f"{vcm:.6g}",
                EDGE=f"{EDGE_SHARE * period:.6g}",
                STEP=f"{period / 16:.6g}", STOP=f"{(len(bits) + MAX_LAG) * period:.6g}")
    run_deck(folder, "prbs", deck)
    time, volts = read_record(folder / "eye.dat")
    (folder / "eye.dat").unlink()
    return measure(time, volts, bits, rate)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Long PRBS eyes on the channel model.")
    parser.add_argument("--out", default="build/model_prbs")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    parser.add_argument("--order", type=int, default=ORDER)
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    out = (ROOT / args.out).resolve()
    bits = prbs(args.order)

    lines = [f"PRBS{args.order}, {2 * AMPLITUDE * 1e3:g} mVpp through 50 ohm, vctrl at the control law",
             "corner rate_gbps opening_pct opening_mv swing_mv"]
    failed = False
    for corner in args.corners:
        (out / corner).mkdir(parents=True, exist_ok=True)
        try:
            record = fit(corner, out)
        except BenchError as error:
            lines.append(f"{corner} fit failed: {error}")
            failed = True
            continue
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            jobs = {rate: pool.submit(eye, record, corner, rate, out, bits) for rate in RATES}
            for rate, job in jobs.items():
                try:
                    percent, opening, swing, _ = job.result()
                    lines.append(f"{corner} {rate / 1e9:g} {percent:.2f} {opening * 1e3:.1f} {swing * 1e3:.1f}")
                except (BenchError, EyeError) as error:
                    lines.append(f"{corner} {rate / 1e9:g} failed: {error}")
                    failed = True
        opened = [rate for rate, job in jobs.items() if job.exception() is None and job.result()[0] > 0]
        highest = f"{max(opened) / 1e9:g} Gb/s" if opened else "none"
        lines.append(f"{corner} highest rate with an open eye: {highest} (of {', '.join(f'{rate / 1e9:g}' for rate in RATES)})")
        print("\n".join(lines[-len(RATES) - 1:]), flush=True)
    (out / "summary.txt").write_text("\n".join(lines) + "\n")
    print(f"summary in {out / 'summary.txt'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
