"""Model bench on figures of a run at ss, 0 C, full speed."""

from pathlib import Path

import pytest

from bhars import model_bench
from bhars.figures import figures

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def bench(monkeypatch, tmp_path):
    """The bench with each deck answered from tests/cases, and the macro's lines editable."""
    decks = {deck: (CASES / f"model_{deck}.txt").read_text() for deck in ("front", "cell", "sense", "macro")}

    def run_deck(name, folder, deck, setup):
        print(f"model: answering {name} from tests/cases")
        return figures(decks[deck.removesuffix(".sp")])

    monkeypatch.setattr(model_bench, "run_deck", run_deck)
    monkeypatch.setattr(model_bench, "cell_library", lambda folder: folder / "cells_hd.spice")
    for name, value in [("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "header.spice"),
                        ("SIGNOFF_NETLIST", "cells.spice"), ("SIGNOFF_VDD", "1.62")]:
        monkeypatch.setenv(name, value)
    return decks


def test_split_error_is_printed_against_the_worse_read(bench, capsys):
    assert model_bench.main(["--modes", "full"]) == 0
    found = figures(capsys.readouterr().out)
    # The falling read's 851.3 mV is farther from the model's split than the rising read's 866.2 mV
    assert found["split_sim_mv"] == pytest.approx(851.3, rel=1e-3)
    assert found["split_error_pct"] == pytest.approx(abs(found["split_mv"] - 851.301) / 851.301 * 100, rel=1e-2)
    # The model's split of the same run
    assert found["split_mv"] == pytest.approx(865.5, abs=0.1)


@pytest.mark.parametrize("line, value", [("split_fall_mv", None), ("split_rise_mv", "0"), ("split_fall_mv", "-3.2")])
def test_macro_without_a_split_fails(bench, capsys, line, value):
    lines = [text for text in bench["macro"].splitlines() if not text.startswith(line)]
    if value is not None:
        lines.append(f"{line} = {value}")
    bench["macro"] = "\n".join(lines) + "\n"
    assert model_bench.main(["--modes", "full"]) == 1
    error = capsys.readouterr().err
    assert line in error
    assert "split_error_pct" not in error


def test_macro_splits_fail_as_a_bench_error():
    with pytest.raises(model_bench.BenchError):
        model_bench.macro_splits({"split_rise_mv": 850.0})
    with pytest.raises(model_bench.BenchError):
        model_bench.macro_splits({"split_rise_mv": 850.0, "split_fall_mv": 0.0})
    splits = model_bench.macro_splits({"split_rise_mv": 850.0, "split_fall_mv": 700.0})
    assert splits == {"rise": pytest.approx(0.85), "fall": pytest.approx(0.7)}
