# ============================================================================
# eye_post.py             eye opening, width and duty cycle of PRBS7
# ============================================================================
"""Reads the differential output that benches/eye.sp writes (wrdata: time and
volts) and prints the vertical eye opening as a share of the settled swing,
the horizontal eye width and the duty-cycle distortion.

The PRBS7 pattern is regenerated here and aligned to the record by correlation,
so every sample is judged against the bit that was sent. The opening at one
sampling phase is the lowest sample of a one less the highest sample of a zero;
the best phase is reported. The settled swing is the distance between the mean
levels of bits that end a run of four or more equal bits.

Edges are timed where the record crosses the centre line, half way between
the settled levels, by linear interpolation between its points. Each crossing
time is folded onto one unit interval (UI). The eye width is the UI less the
peak-to-peak spread of all folded crossings, and the duty-cycle distortion is
the mean rising crossing less the mean falling one, wrapped into half a UI
either side and printed as its magnitude. Rising and falling follow the
pattern once the polarity is applied.

    python3 -m scripts.eye_post [FILE] [--rate 5e9] [--skip 10e-9] [--floor 70] [--dcd-limit 10]

FILE defaults to $SIGNOFF_DIR/eye.dat. eye_ok is 1 when the opening reaches
the floor, which a mismatch row passes as $SIGNOFF_EYE_FLOOR_PCT, and dcd_ok
is 1 when the distortion stays within the limit ($SIGNOFF_DCD_LIMIT_PCT).
"""

import argparse
import os
import sys
from pathlib import Path

import numpy

PHASES = 32
RUN = 4


class EyeError(Exception):
    pass


# Feedback taps of x^n + x^m + 1, counted from zero
TAPS = {7: (6, 5), 15: (14, 13), 23: (22, 17), 31: (30, 27)}


def prbs(order):
    """One period of a PRBS, as 0/1 bits, from the all-ones state."""
    first, second = TAPS[order]
    state, bits = [1] * order, []
    for _ in range(2 ** order - 1):
        bits.append(state[-1])
        state = [state[first] ^ state[second]] + state[:-1]
    return numpy.array(bits)


def prbs7(length):
    """x^7 + x^6 + 1, repeated to length bits."""
    return numpy.resize(prbs(7), length)


def read_record(path):
    path = Path(path)
    if not path.is_file():
        raise EyeError(f"no record at {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise EyeError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if len(values) != 2:
            raise EyeError(f"{path}:{number}: expected time and volts, found {len(values)} columns")
        rows.append(values)
    if len(rows) < 2:
        raise EyeError(f"{path}: the record holds {len(rows)} points")
    data = numpy.array(rows)
    if not numpy.all(numpy.isfinite(data)) or numpy.any(numpy.diff(data[:, 0]) < 0):
        raise EyeError(f"{path}: times go backwards or values are not finite")
    return data[:, 0], data[:, 1]


def measure(time, volts, rate, skip):
    """Returns (opening_pct, opening_v, swing_v, polarity)."""
    return vertical(time, volts, rate, skip)[:4]


def vertical(time, volts, rate, skip):
    """Returns (opening_pct, opening_v, swing_v, polarity, centre_v), centre_v after polarity."""
    interval = 1.0 / rate
    bits_held = int((time[-1] - skip) / interval) - 1
    if bits_held < 2 * 127:
        raise EyeError(f"the record holds {max(bits_held, 0)} whole bits after {skip * 1e9:g} ns, fewer than two patterns")
    pattern = 2 * prbs7(127) - 1
    start = skip + numpy.arange(bits_held) * interval

    # Sample every phase, then find the phase and lag that match the pattern best
    grid = numpy.arange(PHASES) / PHASES * interval
    samples = numpy.interp(start[None, :] + grid[:, None], time, volts)
    centred = samples - samples.mean(axis=1, keepdims=True)
    best = (0.0, 0, 0)
    for lag in range(127):
        sent = numpy.resize(numpy.roll(pattern, lag), bits_held)
        scores = centred @ sent
        phase = int(numpy.argmax(numpy.abs(scores)))
        if abs(scores[phase]) > abs(best[0]):
            best = (scores[phase], lag, phase)
    score, lag, centre = best
    if score == 0:
        raise EyeError("the record does not follow the pattern")
    polarity = 1 if score > 0 else -1
    sent = numpy.resize(numpy.roll(pattern, lag), bits_held)

    # Opening at each phase, around the best-matching one
    openings = []
    for offset in range(-PHASES // 2, PHASES // 2):
        row, shift = (centre + offset) % PHASES, (centre + offset) // PHASES
        values = polarity * samples[row]
        bits = numpy.roll(sent, shift)
        usable = slice(1, bits_held - 1)
        ones, zeros = values[usable][bits[usable] > 0], values[usable][bits[usable] < 0]
        openings.append(ones.min() - zeros.max())
    opening = max(openings)

    # Settled levels, from bits that end a run
    values = polarity * samples[centre]
    settled = numpy.array([all(sent[index - step] == sent[index] for step in range(1, RUN)) for index in range(bits_held)])
    settled[:RUN] = False
    high, low = values[settled & (sent > 0)], values[settled & (sent < 0)]
    if not len(high) or not len(low):
        raise EyeError("no run of equal bits to take the settled swing from")
    swing = high.mean() - low.mean()
    if swing <= 0:
        raise EyeError(f"the settled swing is {swing * 1e3:.3g} mV, so the output does not follow the pattern")
    return 100.0 * opening / swing, opening, swing, polarity, (high.mean() + low.mean()) / 2


# ----------------------------------------------------------------------------
# Horizontal eye
# ----------------------------------------------------------------------------
def crossings(time, volts, level, skip):
    """Interpolated times where volts cross level after skip, and whether each one rises."""
    kept = time >= skip
    time, above = time[kept], volts[kept] - level
    high = above >= 0
    edge = numpy.flatnonzero(high[1:] != high[:-1])
    before, after = above[edge], above[edge + 1]
    times = time[edge] + (time[edge + 1] - time[edge]) * before / (before - after)
    return times, high[edge + 1]


def wrap(phase, interval):
    """Phase folded into [-interval/2, interval/2)."""
    return (numpy.asarray(phase) + interval / 2) % interval - interval / 2


def timing(time, volts, rate, skip, polarity, centre):
    """Returns (dcd_ui, width_ui): signed rising less falling crossing, and the eye width, in UI."""
    interval = 1.0 / rate
    times, rising = crossings(time, polarity * volts, centre, skip)
    expected = (time[-1] - skip) / interval / 4
    if min(numpy.count_nonzero(rising), numpy.count_nonzero(~rising)) < expected / 2:
        raise EyeError(f"{numpy.count_nonzero(rising)} rising and {numpy.count_nonzero(~rising)} falling "
                       f"crossings of the centre line, about {expected:.0f} of each expected")

    # Fold about the circular mean, so a cluster that straddles the UI boundary stays whole
    angle = numpy.angle(numpy.exp(2j * numpy.pi * times / interval).sum())
    phase = wrap(times - angle / (2 * numpy.pi) * interval, interval)
    distortion = wrap(phase[rising].mean() - phase[~rising].mean(), interval)
    spread = phase.max() - phase.min()
    return float(distortion / interval), float(1 - spread / interval)


def main(argv=None):
    parser = argparse.ArgumentParser(description="eye opening, width and duty cycle of a PRBS7 record")
    parser.add_argument("record", nargs="?", default=None)
    parser.add_argument("--rate", type=float, default=5e9)
    parser.add_argument("--skip", type=float, default=10e-9)
    parser.add_argument("--floor", type=float, default=float(os.environ.get("SIGNOFF_EYE_FLOOR_PCT", 70)),
                        help="opening in percent that eye_ok asks for")
    parser.add_argument("--dcd-limit", type=float, default=float(os.environ.get("SIGNOFF_DCD_LIMIT_PCT", 10)),
                        help="duty-cycle distortion in percent of the UI that dcd_ok allows")
    args = parser.parse_args(argv)
    record = args.record or Path(os.environ.get("SIGNOFF_DIR", "."), "eye.dat")
    try:
        time, volts = read_record(record)
        percent, opening, swing, polarity, centre = vertical(time, volts, args.rate, args.skip)
        distortion, width = timing(time, volts, args.rate, args.skip, polarity, centre)
    except EyeError as error:
        print(f"Error: eye_post: {error}", file=sys.stderr)
        return 1
    print(f"opening_pct = {percent:.3f}")
    print(f"opening_mv = {opening * 1e3:.3f}")
    print(f"swing_mv = {swing * 1e3:.3f}")
    print(f"polarity = {polarity}")
    print(f"eye_ok = {int(percent >= args.floor)}")
    print(f"dcd_pct = {100 * abs(distortion):.3f}")
    print(f"eye_width_pct = {100 * width:.3f}")
    print(f"dcd_ok = {int(100 * abs(distortion) <= args.dcd_limit)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
