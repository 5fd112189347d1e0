"""Access and read-failure model."""

import math

import pytest

from bhars import model


def flat(delay):
    return model.SplitDelay(0.1, delay, 0.4, delay)


def path(**changes):
    terms = dict(
        clock=1.0e-9,
        wordline=0.5e-9,
        skew=0.1e-9,
        chain=0.9e-9,
        current=model.ReadCurrent(0.1, 40e-6, 0.6, 40e-6),
        capacitance=40e-15,
        regeneration={
            "rise": model.SplitDelay(0.1, 300e-12, 0.4, 200e-12),
            "fall": model.SplitDelay(0.1, 300e-12, 0.4, 200e-12),
        },
        output={"rise": flat(250e-12), "fall": flat(250e-12)},
    )
    terms.update(changes)
    return model.Path(**terms)


def test_split_is_current_times_window_over_capacitance():
    # 40 uA for 0.8 ns on 40 fF: 40e-6 * 0.8e-9 / 40e-15 = 0.8 V
    assert model.split(40e-6, 0.8e-9, 40e-15) == pytest.approx(0.8, rel=1e-12)


def test_window_runs_from_the_far_end_word_line_to_sae():
    # The chain starts at the replica 0.9 ns before SAE, and WL reaches its far
    # end 0.1 ns after the replica, so the cell has 0.8 ns
    terms = path()
    assert terms.window == pytest.approx(0.8e-9, rel=1e-12)
    assert terms.split == pytest.approx(0.8, rel=1e-12)


def test_skew_of_the_wrong_sign_is_caught():
    # A skew taken with its sign swapped widens the window to 1.0 ns
    assert path(skew=-0.1e-9).split == pytest.approx(1.0, rel=1e-12)
    assert path(skew=-0.1e-9).split != pytest.approx(path().split, rel=0.1)


def test_regeneration_follows_the_log_of_the_split():
    # 100 ps more for every factor of 4 less split: tau = 100 ps / ln 4
    law = model.SplitDelay(0.1, 300e-12, 0.4, 200e-12)
    assert law.tau == pytest.approx(100e-12 / math.log(4), rel=1e-12)
    assert law.time(0.8) == pytest.approx(150e-12, rel=1e-9)
    assert law.time(0.025) == pytest.approx(400e-12, rel=1e-9)


def test_regeneration_with_swapped_points_gives_the_same_law():
    forward = model.SplitDelay(0.1, 300e-12, 0.4, 200e-12)
    backward = model.SplitDelay(0.4, 200e-12, 0.1, 300e-12)
    assert backward.time(0.2) == pytest.approx(forward.time(0.2), rel=1e-12)


def test_access_is_the_sum_of_its_terms():
    # 1.0 + 0.5 + 0.9 ns, 150 ps of regeneration at 0.8 V, 250 ps of output
    assert path().access("rise") == pytest.approx(2.8e-9, rel=1e-9)


@pytest.mark.parametrize("slow", ["rise", "fall"])
def test_worst_direction_is_the_slower_in_either_order(slow):
    output = {"rise": flat(250e-12), "fall": flat(250e-12)}
    output[slow] = flat(400e-12)
    direction, access = path(output=output).worst()
    assert direction == slow
    assert access == pytest.approx(2.95e-9, rel=1e-9)


def test_weakest_split_takes_three_sigma_of_current():
    assert model.weakest_split(0.5, 0.19) == pytest.approx(0.5 * 0.43, rel=1e-12)
    with pytest.raises(model.ModelError):
        model.weakest_split(0.5, 0.4)


@pytest.mark.parametrize("model_ns, simulated_ns, expected", [(3.3, 3.0, 10.0), (2.7, 3.0, 10.0)])
def test_error_is_against_the_simulated_access_in_both_directions(model_ns, simulated_ns, expected):
    assert model.error_pct(model_ns * 1e-9, simulated_ns * 1e-9) == pytest.approx(expected, rel=1e-9)


def test_read_failure_known_answer():
    # Split 0.3 V with 10 % current sigma (30 mV) and 40 mV offset: sigma 50 mV,
    # z = 6, and the upper tail of a normal at 6 is 9.866e-10
    assert model.read_failure(0.3, 0.1, 0.04) == pytest.approx(9.8659e-10, rel=1e-4)


def test_read_failure_grows_as_the_split_shrinks():
    assert model.read_failure(0.2, 0.1, 0.04) > model.read_failure(0.3, 0.1, 0.04)


def test_zero_offset_sigma_fails():
    with pytest.raises(model.ModelError):
        model.read_failure(0.3, 0.1, 0.0)
    with pytest.raises(model.ModelError, match="no mismatch"):
        model.mean_sigma([12e-3] * 64, "offset")


def test_mean_and_sigma_of_instances():
    mean, sigma = model.mean_sigma([1.0, 2.0, 3.0, 4.0], "current")
    assert mean == pytest.approx(2.5)
    assert sigma == pytest.approx(math.sqrt(5 / 3))


@pytest.mark.parametrize("name, value", [
    ("current", 40e-6), ("capacitance", -40e-15), ("chain", float("nan")), ("clock", None), ("wordline", "0.5n"),
])
def test_missing_or_garbled_term_fails(name, value):
    with pytest.raises(model.ModelError):
        path(**{name: value})


def test_window_that_closes_fails():
    with pytest.raises(model.ModelError):
        path(skew=1e-9).split


def test_directions_must_match():
    with pytest.raises(model.ModelError):
        path(output={"rise": flat(250e-12)})


def test_split_with_a_current_that_falls_with_the_bitline():
    # 50 uA at no drop, falling 20 uA per volt of drop; t / C = 1e-9 / 50e-15 = 2e4 V/A.
    # s = 50e-6 * 2e4 / (1 + 20e-6 * 2e4 / 2) = 1.0 / 1.2 = 0.8333 V, and the current
    # at s/2 is 50 - 20 * 0.41667 = 41.667 uA, which gives the same split
    current = model.ReadCurrent(0.1, 48e-6, 0.6, 38e-6)
    assert current.split(1e-9, 50e-15) == pytest.approx(1.0 / 1.2, rel=1e-12)
    assert current.at(0.41667) * 2e4 == pytest.approx(0.8333, rel=1e-4)


def test_split_with_drops_in_either_order():
    forward = model.ReadCurrent(0.1, 48e-6, 0.6, 38e-6)
    backward = model.ReadCurrent(0.6, 38e-6, 0.1, 48e-6)
    assert backward.split(1e-9, 50e-15) == pytest.approx(forward.split(1e-9, 50e-15), rel=1e-12)


def test_equal_drops_fail():
    with pytest.raises(model.ModelError):
        model.ReadCurrent(0.1, 48e-6, 0.1, 38e-6)
