# ============================================================================
# eye_plot.py             eye diagram picture for the datasheet
# ============================================================================
"""Folds the record that benches/eye.sp writes over two bit periods and draws it.

    python3 -m scripts.eye_plot RECORD PICTURE [--rate 5e9] [--skip 10e-9]
"""

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy

from scripts import eye_post


def main(argv=None):
    parser = argparse.ArgumentParser(description="eye diagram picture")
    parser.add_argument("record")
    parser.add_argument("picture")
    parser.add_argument("--rate", type=float, default=5e9)
    parser.add_argument("--skip", type=float, default=10e-9)
    parser.add_argument("--title", default="anslim eye, 5 Gb/s PRBS7, 50 mVpp in, tt 1.2 V 27 C, extracted cells")
    args = parser.parse_args(argv)

    time, volts = eye_post.read_record(args.record)
    percent, opening, swing, _ = eye_post.measure(time, volts, args.rate, args.skip)
    interval = 1 / args.rate
    kept = time >= args.skip
    time, volts = time[kept] - args.skip, volts[kept]

    # Two bit periods a trace
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    period = 2 * interval
    folds = (time // period).astype(int)
    for fold in numpy.unique(folds):
        part = folds == fold
        axes.plot((time[part] - fold * period) * 1e12, volts[part] * 1e3, color="tab:blue", linewidth=0.5, alpha=0.4)
    axes.set_xlabel("time (ps)")
    axes.set_ylabel("differential output (mV)")
    axes.set_title(args.title, fontsize=9)
    axes.text(0.02, 0.02, f"opening {opening * 1e3:.0f} mV of {swing * 1e3:.0f} mV ({percent:.1f} %)",
              transform=axes.transAxes, fontsize=8)
    axes.set_xlim(0, period * 1e12)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.picture)
    print(f"wrote {args.picture}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
