"""ngspice raw file reader."""

from pathlib import Path

import numpy as np
import pytest

from bhars import raw

CASES = Path(__file__).parent / "cases"


def write_raw(path, vectors, binary=True, points=None):
    names = list(vectors)
    count = len(vectors["time"]) if points is None else points
    lines = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {count}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    table = np.column_stack([vectors[name] for name in names])
    if binary:
        path.write_bytes(("\n".join(lines + ["Binary:"]) + "\n").encode() + table.astype("<f8").tobytes())
    else:
        rows = [f"{index}\t" + "\n\t".join(f"{value:.12e}" for value in row) for index, row in enumerate(table)]
        path.write_text("\n".join(lines + ["Values:"] + rows) + "\n")


@pytest.mark.parametrize("binary", [True, False])
def test_round_trip(tmp_path, binary):
    time = np.linspace(0, 1e-9, 5)
    vectors = {"time": time, "v(xmacro.wl0)": np.array([0, 0.1, 0.9, 1.8, 1.8])}
    write_raw(tmp_path / "run.raw", vectors, binary)
    found = raw.read(tmp_path / "run.raw")
    assert np.allclose(found["time"], time)
    assert np.allclose(raw.vector(found, "xmacro.wl0"), vectors["v(xmacro.wl0)"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(raw.RawError):
        raw.read(tmp_path / "absent.raw")


def test_garbled_header_fails():
    with pytest.raises(raw.RawError):
        raw.read(CASES / "garbled.raw")


def test_cut_data_fails(tmp_path):
    time = np.linspace(0, 1e-9, 5)
    write_raw(tmp_path / "cut.raw", {"time": time, "v(a)": time}, points=9)
    with pytest.raises(raw.RawError):
        raw.read(tmp_path / "cut.raw")


def test_missing_vector_fails():
    with pytest.raises(raw.RawError):
        raw.vector({"time": np.zeros(2)}, "xmacro.sae")
