"""Static noise margin from a butterfly."""

import argparse
import bisect
import math
import sys


class CurveError(Exception):
    pass


def read_butterfly(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise CurveError(f"cannot read {path}: {error.strerror}") from None

    rows = []
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            if not rows and number == 1:
                continue
            raise CurveError(f"{path}, line {number}: not a number in '{line.strip()}'") from None
        if len(values) != 3:
            raise CurveError(f"{path}, line {number}: {len(values)} columns, expected sweep and two curves")
        if not all(math.isfinite(value) for value in values):
            raise CurveError(f"{path}, line {number}: value is not finite")
        rows.append(values)

    if len(rows) < 10:
        raise CurveError(f"{path}: {len(rows)} points, too few for a butterfly")
    sweep = [row[0] for row in rows]
    if any(later <= earlier for earlier, later in zip(sweep, sweep[1:])):
        raise CurveError(f"{path}: sweep is not increasing")
    return sweep, [row[1] for row in rows], [row[2] for row in rows]


def check_curve(sweep, output, name):
    supply = sweep[-1]
    tolerance = 0.05 * supply
    if supply <= 0 or abs(sweep[0]) > 0.01 * supply:
        raise CurveError(f"curve {name}: sweep runs from {sweep[0]:g} to {supply:g} V, not from 0 to the supply")

    # Catch a sweep that stops short, which leaves the high node above its end
    if abs(output[0] - supply) > tolerance:
        raise CurveError(f"curve {name}: output starts at {output[0]:g} V but the sweep ends at {supply:g} V, "
                         f"so the sweep does not span the supply")

    # Allow a low node lifted by a read access device, as long as the half switches
    if output[-1] > 0.5 * supply:
        raise CurveError(f"curve {name}: output ends at {output[-1]:g} V, above half the {supply:g} V supply, "
                         f"so the half never switches")

    for earlier, later in zip(output, output[1:]):
        if later > earlier + tolerance:
            raise CurveError(f"curve {name}: output rises by {later - earlier:g} V, not an inverter")


def interpolate(points, values, target):
    index = bisect.bisect_left(points, target)
    if index <= 0:
        return values[0]
    if index >= len(points):
        return values[-1]
    left, right = points[index - 1], points[index]
    weight = (target - left) / (right - left) if right > left else 0.0
    return values[index - 1] + weight * (values[index] - values[index - 1])


def lobes(sweep, first, second):
    """Side of the largest square in each lobe, upper-left first.

    The first curve is y = first(x) and the second, mirrored, is x = second(y).
    A square's diagonal lies on a line y = x + c, and its side is the x distance
    between the two crossings of that line."""
    check_curve(sweep, first, "a")
    check_curve(sweep, second, "b")

    # Flatten tiny solver wiggles so that each crossing is unique
    first = list(first)
    second = list(second)
    for index in range(1, len(sweep)):
        first[index] = min(first[index], first[index - 1])
        second[index] = min(second[index], second[index - 1])

    # Offset c of each sample, increasing along its key
    offset_first = [sweep[i] - first[i] for i in range(len(sweep))]
    offset_second = [sweep[i] - second[i] for i in range(len(sweep))]
    low = max(-offset_first[-1], offset_second[0])
    high = min(-offset_first[0], offset_second[-1])
    if high <= low:
        raise CurveError("curves share no diagonal, so no lobe can be closed")

    # Evaluate at every sample offset, where the piecewise-linear distance has its kinks
    candidates = sorted({-value for value in offset_first} | set(offset_second) | {low, high})
    candidates = [c for c in candidates if low <= c <= high]
    upper_left = 0.0
    lower_right = 0.0
    ends = []
    for c in candidates:
        x_first = interpolate(offset_first, sweep, -c)
        y_second = interpolate(offset_second, sweep, c)
        distance = x_first - (y_second - c)
        if c in (low, high):
            ends.append(abs(distance))
        upper_left = max(upper_left, distance)
        lower_right = max(lower_right, -distance)

    supply = sweep[-1]
    if max(ends) > 0.02 * supply:
        raise CurveError(f"a lobe stays open by {max(ends):g} V at the end of the curves")
    return upper_left, lower_right


def margin(path):
    sweep, first, second = read_butterfly(path)
    return lobes(sweep, first, second)


def main(argv=None):
    parser = argparse.ArgumentParser(description="read static noise margin from a butterfly file")
    parser.add_argument("file", help="columns: input sweep, curve of half a, curve of half b (V)")
    arguments = parser.parse_args(argv)
    try:
        sweep, first, second = read_butterfly(arguments.file)
        upper_left, lower_right = lobes(sweep, first, second)
    except CurveError as error:
        print(f"snm: error: {error}", file=sys.stderr)
        return 1
    print(f"snm: low nodes {first[-1] * 1e3:.1f} mV and {second[-1] * 1e3:.1f} mV at {sweep[-1]:g} V")
    print(f"snm: lobes {upper_left * 1e3:.1f} mV and {lower_right * 1e3:.1f} mV")
    print(f"rsnm_mv = {min(upper_left, lower_right) * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
