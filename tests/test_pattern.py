"""Pattern measurement on waveforms with known answers."""

import pytest

from bhars import pattern, probes, sequence
from bhars.sequence import Access

import synthetic

PERIOD = 20e-9
ROW = 3


def short_sequence():
    """Back-to-back writes, reads of both data values, and a write after a read."""
    return [sequence.IDLE, sequence.IDLE,
            Access(True, True, ROW * 4 + 0, 0x0), Access(True, True, ROW * 4 + 1, 0xF),
            Access(True, False, ROW * 4 + 0, 0x0), Access(True, False, ROW * 4 + 1, 0xF),
            Access(True, True, ROW * 4 + 2, 0x5), Access(True, False, ROW * 4 + 2, 0x5)]


def run(waves, spread=0.0):
    print(f"analysing {len(waves.cycles)} synthetic cycles")
    return pattern.analyse(waves.vectors(), waves.cycles, PERIOD, spread)[0]


def test_clean_run_has_known_margins():
    figures = run(synthetic.clean(short_sequence()))
    assert figures["errors"] == 0
    assert figures["flips"] == 0
    assert figures["low_rise_pct"] == pytest.approx(0, abs=0.01)
    assert figures["order_precharge_ns"] == pytest.approx(0.62, abs=0.02)
    assert figures["order_wordline_ns"] == pytest.approx(0.32, abs=0.02)
    assert figures["order_data_ns"] == pytest.approx(4.86, abs=0.03)
    assert figures["order_glitch_mv"] == pytest.approx(180, abs=1)
    assert figures["split_mv"] == pytest.approx(900, abs=5)


def test_split_is_scaled_by_the_weakest_cell():
    figures = run(synthetic.clean(short_sequence()), spread=0.1)
    assert figures["split_mv"] == pytest.approx(630, abs=5)
    assert figures["errors"] == 0


def test_small_split_counts_as_errors():
    waves = synthetic.clean(short_sequence())
    for name, points in waves.levels.items():
        if name.startswith(probes.macro_net("sbl")):
            waves.levels[name] = [(at, 0.95 if value == 0.5 else value) for at, value in points]
    figures = run(waves)
    assert figures["split_mv"] == pytest.approx(90, abs=5)
    assert figures["weak_splits"] > 0
    assert figures["errors"] >= figures["weak_splits"]


def test_wordline_still_high_at_precharge_is_an_error():
    waves = synthetic.clean(short_sequence())
    fall = waves.rise(4) + PERIOD / 2
    line = probes.macro_net(f"wl{ROW}")
    waves.levels[line] = [(at, value) for at, value in waves.levels[line] if abs(at - (fall + synthetic.LINE_OFF)) > 1e-12]
    waves.set(line, fall + 2e-9, 0)
    figures = run(waves)
    assert figures["order_precharge_ns"] == pytest.approx(-(2.09 - 1.01), abs=0.02)
    assert figures["order_violations"] == 1
    assert figures["errors"] == 1


def test_wrong_read_and_flip_are_counted():
    waves = synthetic.clean(short_sequence())
    waves.set("dout2", waves.rise(5) + 3e-9, 0)
    waves.set("dout2", waves.rise(6) + 1e-9, 1)
    waves.set(probes.cell_node(9, 4, "q"), waves.rise(3) + 4e-9, 1)
    waves.set(probes.cell_node(9, 4, "qb"), waves.rise(3) + 4e-9, 0)
    figures = run(waves)
    assert figures["read_errors"] == 1
    assert figures["flips"] == 1


@pytest.mark.parametrize("order", [(0.1, 0.2), (0.2, 0.1)])
def test_worst_low_node_rise_either_order(order):
    waves = synthetic.clean(short_sequence())
    for rise, (row, column) in zip(order, [(7, 1), (8, 2)]):
        node = "q" if (sequence.initial_contents()[row * 4 + column % 4] >> (column // 4)) & 1 == 0 else "qb"
        waves.set(probes.cell_node(row, column, node), waves.rise(4), rise)
        waves.set(probes.cell_node(row, column, node), waves.rise(4) + 2e-9, 0)
    figures = run(waves)
    assert figures["low_rise_pct"] == pytest.approx(20, abs=0.1)
    assert figures["flips"] == 0


@pytest.mark.parametrize("late", [(0.5e-9, 1.5e-9), (1.5e-9, 0.5e-9)])
def test_worst_precharge_margin_either_order(late):
    waves = synthetic.clean(short_sequence())
    for index, delay in zip((4, 5), late):
        fall = waves.rise(index) + PERIOD / 2
        net = probes.macro_net("pre_n")
        waves.levels[net] = [(at, value) for at, value in waves.levels[net] if abs(at - (fall + synthetic.PRE_ON)) > 1e-12]
        waves.set(net, fall + delay, 0)
    figures = run(waves)
    assert figures["order_precharge_ns"] == pytest.approx(0.5 + 0.01 - 0.39, abs=0.02)


def test_dout_moving_in_a_write_is_an_error():
    waves = synthetic.clean(short_sequence())
    waves.set("dout0", waves.rise(6) + 3e-9, 1)
    waves.set("dout0", waves.rise(6) + 6e-9, 0)
    figures = run(waves)
    assert figures["dout_moves_in_write"] == 1
    assert figures["errors"] >= 1


def test_data_moving_under_wwl_is_an_error():
    waves = synthetic.clean(short_sequence())
    waves.set(probes.macro_net("din_q3"), waves.rise(3) + 4e-9, 0)
    figures = run(waves)
    assert figures["order_data_ns"] < 0
    assert figures["errors"] >= 1


def test_run_cut_short_fails():
    waves = synthetic.clean(short_sequence())
    vectors = waves.vectors()
    keep = vectors["time"] < waves.rise(5)
    with pytest.raises(pattern.PatternError):
        pattern.analyse({name: values[keep] for name, values in vectors.items()}, waves.cycles, PERIOD, 0.0)


def test_missing_net_fails():
    vectors = synthetic.clean(short_sequence()).vectors()
    del vectors[f"v({probes.macro_net('sae')})"]
    with pytest.raises(pattern.PatternError):
        pattern.analyse(vectors, short_sequence(), PERIOD, 0.0)


def test_missing_raw_file_fails(tmp_path):
    assert pattern.main([str(tmp_path), "--period", "20e-9"]) == 1
