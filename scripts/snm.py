#!/usr/bin/env python3

import os
import sys
from pathlib import Path

import numpy as np

DATA_FILE = "read_snm.txt"
MIN_POINTS = 20

# A real VTC may rise by a few millivolts near a rail, from junction leakage and the
# pass gate. Anything larger means the sweep or the netlist is wrong.
RISE_ALLOWED = 0.02  # share of the sweep span

# A lobe smaller than this is taken as numerical noise where the two curves meet at
# the rails, so a pair with no second lobe is called monostable, not a small margin.
LOBE_FLOOR = 0.005  # share of the sweep span


class SnmError(Exception):
    pass


def read_curves(path):
    path = Path(path)
    if not path.is_file():
        raise SnmError(f"{path}: no such file")

    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            if number == 1 and not rows:
                continue  # vector names
            raise SnmError(f"{path}:{number}: not a row of numbers: {line.strip()!r}")
        if len(values) != 3:
            raise SnmError(f"{path}:{number}: expected vin, out_a, out_b, found {len(values)} fields")
        rows.append(values)

    if len(rows) < MIN_POINTS:
        raise SnmError(f"{path}: {len(rows)} points, at least {MIN_POINTS} needed")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SnmError(f"{path}: values that are not finite")
    vin, out_a, out_b = data.T
    if np.any(np.diff(vin) <= 0):
        raise SnmError(f"{path}: the input sweep does not rise steadily")
    return vin, out_a, out_b


def check_inverting(name, vin, out):
    span = vin[-1] - vin[0]
    if out[0] - out[-1] < 0.5 * span:
        raise SnmError(f"{name} does not invert: {out[0]:.3f} V at the start, {out[-1]:.3f} V at the end")
    rise = np.max(out - np.minimum.accumulate(out))      # largest climb above an earlier point
    if rise > RISE_ALLOWED * span:
        raise SnmError(f"{name} rises by {1e3 * rise:.1f} mV along the sweep")


def lobes(vin, out_a, out_b):
    """Largest squares in the two lobes of the butterfly, in volts.

    Curve 1 is (vin, out_a) and curve 2 is (out_b, vin). In coordinates turned by 45
    degrees, u = (x - y)/sqrt(2) and v = (x + y)/sqrt(2), a square's diagonal runs at
    constant u, so its side is the largest v separation of the curves over sqrt(2).
    """
    check_inverting("out_a", vin, out_a)
    check_inverting("out_b", vin, out_b)

    root2 = np.sqrt(2.0)
    u1, v1 = (vin - out_a) / root2, (vin + out_a) / root2
    u2, v2 = (out_b - vin) / root2, (out_b + vin) / root2
    if np.any(np.diff(u1) <= 0) or np.any(np.diff(u2) >= 0):
        raise SnmError("a VTC is steeper than unity gain in the wrong sense; the butterfly cannot be turned")
    u2, v2 = u2[::-1], v2[::-1]

    low = max(u1[0], u2[0])
    high = min(u1[-1], u2[-1])
    if high <= low:
        raise SnmError("the two curves do not overlap")
    u = np.union1d(u1[(u1 >= low) & (u1 <= high)], u2[(u2 >= low) & (u2 <= high)])
    separation = np.interp(u, u1, v1) - np.interp(u, u2, v2)

    # Curve 1 bounds the upper-left lobe (out_a high) from above, curve 2 the lower-right.
    high_lobe = max(separation.max(), 0.0) / root2
    low_lobe = max(-separation.min(), 0.0) / root2
    floor = LOBE_FLOOR * (vin[-1] - vin[0])
    if min(high_lobe, low_lobe) < floor:
        raise SnmError(f"only one lobe (high {1e3 * high_lobe:.1f} mV, low {1e3 * low_lobe:.1f} mV): "
                       "the pair is not bistable")
    return low_lobe, high_lobe


def main(argv):
    if len(argv) > 1:
        path = Path(argv[1])
    elif "SIGNOFF_DIR" in os.environ:
        path = Path(os.environ["SIGNOFF_DIR"]) / DATA_FILE
    else:
        print("snm.py: give the VTC file, or run under signoff with SIGNOFF_DIR set", file=sys.stderr)
        return 2

    try:
        low_lobe, high_lobe = lobes(*read_curves(path))
    except SnmError as error:
        print(f"snm.py: {error}", file=sys.stderr)
        return 1

    print(f"snm_low_mv = {1e3 * low_lobe:.2f}")
    print(f"snm_high_mv = {1e3 * high_lobe:.2f}")
    print(f"snm_mv = {1e3 * min(low_lobe, high_lobe):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
