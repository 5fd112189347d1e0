"""Read failure at the most probable failure point of the read's threshold shifts."""

import math
from dataclasses import dataclass

import numpy


class FailureError(Exception):
    pass


# Threshold mismatch of the kit's devices, as their model subcircuits draw it:
# sigma = A / sqrt(W L) times a geometry factor, W and L of one finger in um.
# A is sw_mm_vth0_<device> of the kit's models_global.spice, and the factor is
# the one that multiplies it in the device's delvto.
MISMATCH = {
    "sky130_fd_pr__nfet_01v8": (
        3.356e-3,
        lambda w, l: (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999),
    ),
    "sky130_fd_pr__pfet_01v8": (5.856e-3, lambda w, l: 1.0),
    "sky130_fd_pr__pfet_01v8_lvt": (1.089e-2, lambda w, l: 1.0),
}


def threshold_sigma(model, width, length, fingers=1):
    """Sigma of a device's threshold, V. Each finger draws on its own, so n equal fingers give sigma / sqrt(n)."""
    if model not in MISMATCH:
        raise FailureError(f"no mismatch law for {model}")
    if width <= 0 or length <= 0 or fingers < 1:
        raise FailureError(f"{model}: width {width}, length {length} and {fingers} fingers make no device")
    area_coefficient, geometry = MISMATCH[model]
    return area_coefficient / math.sqrt(width * length) * geometry(width, length) / math.sqrt(fingers)


def normal_tail(z):
    """Probability that a standard normal variable exceeds z."""
    return 0.5 * math.erfc(z / math.sqrt(2))


@dataclass(frozen=True)
class Outcome:
    """One simulated read: whether it resolved the wrong way, and a margin that is positive when it is right
    and crosses zero where it turns."""

    fails: bool
    margin: float


def _check(outcomes, count):
    outcomes = list(outcomes)
    if len(outcomes) != count:
        raise FailureError(f"{count} points asked, {len(outcomes)} outcomes returned")
    for outcome in outcomes:
        if not isinstance(outcome, Outcome) or not math.isfinite(outcome.margin):
            raise FailureError(f"an outcome is not a finite margin: {outcome!r}")
    return outcomes


@dataclass(frozen=True)
class Search:
    """Settings of the search, all counts and distances in sigma.

    A ray is scanned at `batch` radii up to `reach`. Each step then takes the
    margin's gradient `step` away along every axis, turns to the HL-RF point
    and scans `batch` radii within `bracket` of it, until beta moves by less
    than `tolerance` or `iterations` steps are spent. Steps after the first
    go `damping` of the way to the HL-RF point, since a margin that bends
    sends the full step past the most probable point."""

    batch: int = 8
    reach: float = 20.0
    step: float = 0.2
    iterations: int = 3
    tolerance: float = 0.1
    bracket: float = 0.15
    damping: float = 0.5


def crossing(radii, outcomes):
    """The first change from right to wrong along a ray, as (radius placed by the margins, last right
    radius), or None."""
    for index, outcome in enumerate(outcomes):
        if not outcome.fails:
            continue
        if index == 0:
            return None
        inside, outside = outcomes[index - 1], outcome
        low, high = radii[index - 1], radii[index]
        if inside.margin > 0 > outside.margin:
            return low + (high - low) * inside.margin / (inside.margin - outside.margin), low
        return 0.5 * (low + high), low
    return None


def scan(evaluate, direction, radii):
    """The crossing along a unit direction between the given radii, as crossing() gives it."""
    radii = [float(radius) for radius in radii]
    return crossing(radii, _check(evaluate([radius * direction for radius in radii]), len(radii)))


def scan_out(evaluate, direction, radii):
    """The crossing along a ray scanned at the given radii, scanned again about the crossing at the
    same number of points, or None."""
    found = scan(evaluate, direction, radii)
    if found is None:
        return None
    width = radii[1] - radii[0]
    return scan(evaluate, direction, numpy.linspace(found[0] - width, found[0] + width, len(radii))) or found


def on_boundary(evaluate, direction, centre, search):
    """The crossing along a direction near a radius, the bracket widened once if it misses, and then
    the ray scanned on out to the search's reach, since a margin that stays flat far out puts the
    linearised point well inside the boundary."""
    for spread in (search.bracket, 3 * search.bracket):
        found = scan(evaluate, direction, numpy.linspace(centre * (1 - spread), centre * (1 + spread), search.batch))
        if found is not None:
            return found
    outer = centre * (1 + 3 * search.bracket)
    if outer < search.reach:
        found = scan_out(evaluate, direction, numpy.linspace(outer, search.reach, search.batch))
        if found is not None:
            return found
    raise FailureError(f"no crossing from {1 - 3 * search.bracket:.0%} of {centre:.3g} sigma out to "
                       f"{search.reach:g} sigma along the direction")


def _unit(vector, what):
    vector = numpy.asarray(vector, dtype=float)
    length = numpy.linalg.norm(vector)
    if not numpy.all(numpy.isfinite(vector)) or length == 0:
        raise FailureError(f"{what} has no direction")
    return vector / length


def most_probable_point(evaluate, start, search=Search(), near=None):
    """Smallest normalised shift vector at which the read resolves the wrong way.

    Without `near`, a ray along `start` is scanned out to the search's reach,
    and again about the crossing it finds; with `near`, the ray through `near`
    is scanned about its length. Each step linearises the margin g at the
    point x, turns to the nearest point of g + grad(g).(y - x) = 0 (HL-RF)
    and finds the crossing along that ray, so
    every point and the returned beta are crossings the circuit shows. The
    gradient is taken at the last right read before each crossing, where the
    margin still follows the input.
    Returns the point, beta and the (beta, direction) of each step."""
    direction = _unit(start if near is None else near, "the start")
    if near is None:
        found = scan_out(evaluate, direction, numpy.linspace(search.reach / search.batch, search.reach, search.batch))
        if found is None:
            raise FailureError(f"no shift up to {search.reach:g} sigma along the start makes the read fail")
    else:
        found = on_boundary(evaluate, direction, float(numpy.linalg.norm(near)), search)
    radius, inside = found
    history = [(radius, direction)]
    for _ in range(search.iterations):
        point = inside * direction
        shifted = [point] + [point + search.step * axis for axis in numpy.eye(len(point))]
        margins = numpy.array([outcome.margin for outcome in _check(evaluate(shifted), len(shifted))])
        gradient = (margins[1:] - margins[0]) / search.step
        if not numpy.all(numpy.isfinite(gradient)) or numpy.linalg.norm(gradient) == 0:
            raise FailureError("the margin does not move near the failure point")
        along = float(gradient @ point - margins[0])
        if along >= 0:
            raise FailureError("the linearised margin puts the origin on the failing side")
        target = along * gradient / float(gradient @ gradient)
        if len(history) > 1:
            target = radius * direction + search.damping * (target - radius * direction)
        if numpy.linalg.norm(target) > search.reach:
            raise FailureError(f"the search left the reach of {search.reach:g} sigma")
        direction = _unit(target, "the HL-RF point")
        previous = radius
        radius, inside = on_boundary(evaluate, direction, float(numpy.linalg.norm(target)), search)
        history.append((radius, direction))
        if abs(radius - previous) < search.tolerance:
            break
    best, direction = min(history, key=lambda item: item[0])
    return best * direction, best, history


@dataclass(frozen=True)
class Sampled:
    """Mean-shifted importance sampling around a point: the estimate, its standard error and the draws."""

    probability: float
    error: float
    draws: int
    failures: int

    @property
    def upper(self):
        """One-sided 95 % upper bound, P + 1.645 standard errors."""
        return self.probability + 1.645 * self.error


def importance_sampling(evaluate, point, draws, seed):
    """Failure probability from draws of N(point, I), each weighted by phi(x) / phi(x - point)."""
    point = numpy.asarray(point, dtype=float)
    if draws < 2:
        raise FailureError("importance sampling needs two draws or more")
    generator = numpy.random.default_rng(seed)
    samples = point + generator.standard_normal((draws, len(point)))
    outcomes = _check(evaluate(list(samples)), draws)
    weights = numpy.exp(-samples @ point + 0.5 * point @ point)
    terms = numpy.array([weight if outcome.fails else 0.0 for weight, outcome in zip(weights, outcomes)])
    failures = sum(outcome.fails for outcome in outcomes)
    if failures == 0:
        raise FailureError(f"none of {draws} draws around the point failed, so it is not on the failure boundary")
    return Sampled(float(terms.mean()), float(terms.std(ddof=1) / math.sqrt(draws)), draws, failures)
