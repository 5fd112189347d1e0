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
        current=model.ReadCurrent((0.1, 0.6, 1.2), (40e-6, 40e-6, 40e-6), 10e-15),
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


def test_split_while_the_leg_follows_the_bitline():
    # The leg passes 40 uA out to 1.2 V, so both nodes fall together on 40 fF:
    # 40e-6 * 0.8e-9 / 40e-15 = 0.8 V, where half or twice the current would give 0.4 or 1.6 V
    current = model.ReadCurrent((0.1, 0.6, 1.2), (40e-6, 40e-6, 40e-6), 10e-15)
    assert current.split(0.8e-9, 40e-15) == pytest.approx(0.8, rel=1e-12)


def choking_leg():
    # 40 uA out to 0.5 V, then falling 100 uA per volt to nothing at 0.9 V
    return model.ReadCurrent((0.1, 0.5, 0.9), (40e-6, 40e-6, 0.0), 10e-15)


def test_split_once_the_leg_stops_following():
    # The sensed node's share is 40 uA * 10 / 40 = 10 uA, which the leg still passes at
    # 0.8 V, reached together after 0.8 * 40e-15 / 40e-6 = 0.8 ns. For the last 0.2 ns the
    # node falls alone: 0.8 + 10e-6 / 100e-6 * (1 - exp(-100e-6 * 0.2e-9 / 10e-15)) V
    expected = 0.8 + 0.1 * (1 - math.exp(-2))
    assert choking_leg().split(1.0e-9, 40e-15) == pytest.approx(expected, rel=1e-9)
    assert choking_leg().split(1.0e-9, 40e-15) == pytest.approx(0.88647, rel=1e-4)


def test_split_never_passes_where_the_leg_stops():
    assert choking_leg().split(100e-9, 40e-15) == pytest.approx(0.9, rel=1e-9)
    assert choking_leg().split(100e-9, 40e-15) <= 0.9


def test_split_with_drops_in_either_order():
    forward = choking_leg()
    backward = model.ReadCurrent((0.9, 0.1, 0.5), (0.0, 40e-6, 40e-6), 10e-15)
    assert backward.split(1.0e-9, 40e-15) == pytest.approx(forward.split(1.0e-9, 40e-15), rel=1e-12)


def test_split_past_the_largest_drop_fails():
    # Together at 40 uA on 40 fF the node would reach 1.5 V, past the last point at 1.2 V
    current = model.ReadCurrent((0.1, 0.6, 1.2), (40e-6, 40e-6, 40e-6), 10e-15)
    with pytest.raises(model.ModelError, match="largest measured drop"):
        current.split(1.5e-9, 40e-15)


def test_sensed_node_alone_above_both_fails():
    with pytest.raises(model.ModelError):
        choking_leg().split(1.0e-9, 8e-15)


@pytest.mark.parametrize("drops, currents, sensed", [
    ((0.1, 0.1), (48e-6, 38e-6), 10e-15),
    ((0.1,), (48e-6,), 10e-15),
    ((0.1, 0.6), (48e-6,), 10e-15),
    ((0.1, 0.6), (0.0, 38e-6), 10e-15),
    ((0.1, 0.6), (48e-6, 38e-6), 0.0),
    ((-0.1, 0.6), (48e-6, 38e-6), 10e-15),
    ((0.1, float("nan")), (48e-6, 38e-6), 10e-15),
])
def test_garbled_read_current_fails(drops, currents, sensed):
    with pytest.raises(model.ModelError):
        model.ReadCurrent(drops, currents, sensed)


@pytest.mark.parametrize("rise, fall, worst", [(0.8, 1.0, "rise"), (1.0, 0.8, "fall")])
def test_split_error_takes_the_worse_read_in_either_order(rise, fall, worst):
    # A 0.9 V split is 12.5 % above 0.8 V and 10 % below 1.0 V
    read, error = model.split_error_pct(0.9, {"rise": rise, "fall": fall})
    assert read == worst
    assert error == pytest.approx(12.5, rel=1e-12)


@pytest.mark.parametrize("simulated", [{}, {"rise": 0.85, "fall": 0.0}, {"rise": None, "fall": 0.85}])
def test_split_error_without_a_macro_split_fails(simulated):
    with pytest.raises(model.ModelError):
        model.split_error_pct(0.9, simulated)
