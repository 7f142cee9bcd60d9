# ============================================================================
# rc_compare.py           channel rows on C-only and RC cell netlists
# ============================================================================
"""Reads the values.csv of two signoff sim runs of the channel's ac and
tempsweep benches, one on the capacitance-only netlists of the drawn cells
and one on their RC netlists, and prints gain, bandwidth and drift at each
corner on both, with the difference. Gain and drift must agree within 0.3
dB and bandwidth within 5 %, or the command exits 1.

    python3 -m scripts.rc_compare C_VALUES RC_VALUES
"""

import argparse
import csv
import sys
from pathlib import Path

# row, unit, tolerance, relative
ROWS = (("gain", "dB", 0.3, False),
        ("bandwidth", "GHz", 0.05, True),
        ("gain_drift", "dB", 0.3, False),
        ("gain_drift_supply", "dB", 0.3, False))


class CompareError(Exception):
    pass


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"no values at {path}")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise CompareError(f"{path}: expected the columns row, where and value")
        for record in reader:
            try:
                values[(record["row"], record["where"])] = float(record["value"])
            except (TypeError, ValueError):
                raise CompareError(f"{path}: unreadable value {record.get('value')!r} "
                                   f"for {record.get('row')} at {record.get('where')}") from None
    return values


def compare(capacitance, resistance):
    """Rows of (row, where, unit, C-only, RC, difference, within), one for
    each row and place of the C-only run."""
    lines = []
    for row, unit, tolerance, relative in ROWS:
        places = sorted(where for name, where in capacitance if name == row)
        for where in places:
            if (row, where) not in resistance:
                raise CompareError(f"the RC run has no {row} at {where}")
            first, second = capacitance[(row, where)], resistance[(row, where)]
            difference = second - first
            scale = abs(first) if relative else 1.0
            if relative and scale == 0:
                raise CompareError(f"{row} at {where} is zero on the C-only netlists")
            lines.append((row, where, unit, first, second, difference, abs(difference) / scale <= tolerance))
    if not lines:
        raise CompareError("the C-only run has none of the compared rows")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="channel rows on C-only and RC cell netlists")
    parser.add_argument("capacitance")
    parser.add_argument("resistance")
    args = parser.parse_args(argv)
    try:
        lines = compare(read_values(args.capacitance), read_values(args.resistance))
    except CompareError as error:
        print(f"rc_compare: {error}", file=sys.stderr)
        return 1
    print(f"{'row':18s} {'where':24s} {'C only':>10s} {'RC':>10s} {'RC - C':>10s}  unit  agree")
    for row, where, unit, first, second, difference, within in lines:
        print(f"{row:18s} {where:24s} {first:10.4g} {second:10.4g} {difference:+10.3g}  {unit:4s}  {'yes' if within else 'NO'}")
    missed = sum(not line[-1] for line in lines)
    print(f"rc_agree = {int(not missed)}")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
