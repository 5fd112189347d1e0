"""Most probable failure point and importance sampling on limit states with known answers."""

import math

import numpy
import pytest

from bhars import failure


class LimitState:
    """A read whose margin is tanh of a curved limit state, saturating away from its boundary as a latch does."""

    def __init__(self, beta, axis, curvature=0.0):
        self.beta, self.curvature = beta, curvature
        self.axis = numpy.asarray(axis, dtype=float) / numpy.linalg.norm(axis)
        self.calls = 0

    def margin(self, point):
        along = float(self.axis @ point)
        across = point - along * self.axis
        return math.tanh(self.beta - along + self.curvature * float(across @ across))

    def __call__(self, points):
        self.calls += len(points)
        return [failure.Outcome(self.margin(point) < 0, self.margin(point)) for point in points]


def rotated(axis, degrees):
    """The axis turned in the plane of its first two components."""
    angle = math.radians(degrees)
    x, y = axis[0], axis[1]
    turned = numpy.array(axis, dtype=float)
    turned[0], turned[1] = x * math.cos(angle) - y * math.sin(angle), x * math.sin(angle) + y * math.cos(angle)
    return turned


@pytest.mark.parametrize("side", [-50, 50])
def test_point_found_from_either_side(side):
    axis = numpy.array([0.6, 0.8, 0.0, 0.0])
    state = LimitState(4.0, axis, curvature=0.02)
    search = failure.Search(iterations=10, tolerance=1e-3)
    point, beta, history = failure.most_probable_point(state, rotated(axis, side), search)
    assert beta == pytest.approx(4.0, abs=0.05)
    assert point / beta == pytest.approx(axis, abs=0.03)
    print(f"from {side:+d} degrees: beta {beta:.4f} in {len(history)} steps, {state.calls} reads")


def test_point_near_an_earlier_one():
    axis = numpy.array([0.0, 1.0, 1.0])
    state = LimitState(6.0, axis)
    _, beta, _ = failure.most_probable_point(state, None, near=5.0 * rotated(axis / numpy.linalg.norm(axis), 20))
    assert beta == pytest.approx(6.0, abs=0.05)


def test_boundary_far_outside_the_bracket_is_found_further_out():
    axis = numpy.array([1.0, 0.0])
    state = LimitState(12.0, axis)
    radius, inside = failure.on_boundary(state, axis, 5.0, failure.Search())
    assert radius == pytest.approx(12.0, abs=0.05)
    assert inside < radius


def test_read_that_never_fails_fails_the_search():
    def never(points):
        return [failure.Outcome(False, 1.0) for _ in points]

    with pytest.raises(failure.FailureError):
        failure.most_probable_point(never, [1.0, 1.0, 0.0])


def test_flat_margin_at_the_boundary_fails_the_search():
    def step(points):
        return [failure.Outcome(point[0] > 3.0, -1.0 if point[0] > 3.0 else 1.0) for point in points]

    with pytest.raises(failure.FailureError):
        failure.most_probable_point(step, [1.0, 0.0])


def test_importance_sampling_meets_the_tail():
    state = LimitState(4.0, [1.0, 0.0])
    sampled = failure.importance_sampling(state, [4.0, 0.0], 4000, seed=1)
    exact = failure.normal_tail(4.0)
    assert sampled.probability == pytest.approx(exact, rel=0.1)
    assert sampled.upper > sampled.probability


def test_importance_sampling_without_failures_fails():
    state = LimitState(4.0, [1.0, 0.0])
    with pytest.raises(failure.FailureError):
        failure.importance_sampling(state, [-4.0, 0.0], 50, seed=1)


def test_sigma_falls_with_area_and_fingers():
    one = failure.threshold_sigma("sky130_fd_pr__nfet_01v8", 0.5, 0.5)
    assert failure.threshold_sigma("sky130_fd_pr__nfet_01v8", 0.5, 0.5, fingers=4) == pytest.approx(one / 2)
    assert failure.threshold_sigma("sky130_fd_pr__nfet_01v8", 1.0, 1.0) < one
    with pytest.raises(failure.FailureError):
        failure.threshold_sigma("nokit_nfet", 1.0, 1.0)
