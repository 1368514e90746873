#!/usr/bin/env python3
"""Largest square in each butterfly lobe, from the curves that snm.sp wrote."""
import math
import os
import sys


class CurveError(Exception):
    pass


def read_curve(path):
    """Points of a two-column wrdata file whose first line names the vectors."""
    points = []
    with open(path) as handle:
        lines = handle.read().splitlines()
    # a dc sweep names its input v-sweep, and the falling branch's ramp q_sweep
    if not lines or not lines[0].split() or lines[0].split()[0].lower() not in ("v-sweep", "q_sweep"):
        raise CurveError(f"{path}: no vector names on the first line")
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        try:
            if len(fields) != 2:
                raise ValueError
            points.append((float(fields[0]), float(fields[1])))
        except ValueError as error:
            raise CurveError(f"{path}:{number}: cannot read '{line}'") from error
    if len(points) < 10:
        raise CurveError(f"{path}: only {len(points)} points")
    return points


def rotate(points):
    # u runs along the anti-diagonal, v along the diagonal (1, 1)
    rotated = sorted(((x - y) / math.sqrt(2), (x + y) / math.sqrt(2)) for x, y in points)
    return rotated


def interpolate(curve, u):
    if u < curve[0][0] or u > curve[-1][0]:
        return None
    low, high = 0, len(curve) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if curve[middle][0] <= u:
            low = middle
        else:
            high = middle
    (u0, v0), (u1, v1) = curve[low], curve[high]
    if u1 == u0:
        return max(v0, v1)
    return v0 + (v1 - v0) * (u - u0) / (u1 - u0)


def largest_square(upper, lower):
    """Side of the largest square with its lower-left corner on lower and upper-right on upper."""
    best = 0.0
    grid = sorted({u for u, _ in upper} | {u for u, _ in lower})
    for u in grid:
        v_upper, v_lower = interpolate(upper, u), interpolate(lower, u)
        if v_upper is None or v_lower is None:
            continue
        best = max(best, (v_upper - v_lower) / math.sqrt(2))
    return best


def lobes(schmitt_up, schmitt_down, inverter):
    """Square sides of the stored-'0' and stored-'1' lobes, in volts."""
    # Schmitt curves are QB(Q); the inverter's sweep is Q(QB), so swap it into (Q, QB)
    inverter_q_qb = [(q, qb) for qb, q in inverter]

    # lobe of the stored '0' (Q low, QB high): Schmitt rising branch lies above
    lobe_zero = largest_square(rotate(schmitt_up), rotate(inverter_q_qb))
    # lobe of the stored '1' (Q high, QB low): Schmitt falling branch lies below
    lobe_one = largest_square(rotate(inverter_q_qb), rotate(schmitt_down))
    return lobe_zero, lobe_one


def main(folder):
    try:
        schmitt_up = read_curve(os.path.join(folder, "snm_schmitt_up.txt"))
        schmitt_down = read_curve(os.path.join(folder, "snm_schmitt_down.txt"))
        inverter = read_curve(os.path.join(folder, "snm_inverter.txt"))
    except (CurveError, OSError) as error:
        print(f"snm: {error}", file=sys.stderr)
        return 1
    lobe_zero, lobe_one = lobes(schmitt_up, schmitt_down, inverter)
    print(f"rsnm0_mv = {lobe_zero * 1000:.1f}")
    print(f"rsnm1_mv = {lobe_one * 1000:.1f}")
    print(f"rsnm_mv = {min(lobe_zero, lobe_one) * 1000:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(os.environ.get("SIGNOFF_DIR", ".")))
