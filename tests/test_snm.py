"""Noise-margin extractor tests"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bhars import snm  # noqa: E402
CASES = ROOT / "tests" / "cases"
SUPPLY = 1.0


def inverter(low, high):
    """Piecewise-linear inverter, flat at the rails outside low..high."""
    def curve(x):
        if x <= low:
            return SUPPLY
        if x >= high:
            return 0.0
        return SUPPLY * (high - x) / (high - low)
    return curve


def lifted(low, high, floor):
    """Inverter whose low level is held at floor, as a read access device holds it."""
    def curve(x):
        if x <= low:
            return SUPPLY
        if x >= high:
            return floor
        return SUPPLY - (SUPPLY - floor) * (x - low) / (high - low)
    return curve


def write_case(name, first, second, stop=SUPPLY, step=0.001):
    path = CASES / name
    CASES.mkdir(exist_ok=True)
    count = int(round(stop / step))
    with open(path, "w") as handle:
        handle.write(" v-sweep v(qa) v(qb)\n")
        for index in range(count + 1):
            x = index * step
            handle.write(f" {x:.6e} {first(x):.6e} {second(x):.6e}\n")
    return path


def run_cli(path):
    return subprocess.run([sys.executable, "-m", "bhars.snm", str(path)], cwd=ROOT,
                          capture_output=True, text=True)


def test_symmetric_square():
    # For mirrored inverters with VIL + VIH = vdd the square side is VIL
    path = write_case("snm_symmetric.txt", inverter(0.4, 0.6), inverter(0.4, 0.6))
    upper_left, lower_right = snm.margin(path)
    print(f"symmetric lobes {upper_left:.4f} {lower_right:.4f} V")
    assert upper_left == pytest.approx(0.4, abs=1e-3)
    assert lower_right == pytest.approx(0.4, abs=1e-3)

    result = run_cli(path)
    assert result.returncode == 0, result.stderr
    assert "rsnm_mv = 400.00" in result.stdout


def test_unequal_lobes_both_orders():
    # Side = (k (VIL1 - VIL2) + (k - 1) c) / (1 + k), with c = min(vdd - VIL1, VIH2) and k = 5
    narrow = inverter(0.3, 0.5)
    centred = inverter(0.4, 0.6)
    small, large = 1.9 / 6, 2.5 / 6

    forward = snm.margin(write_case("snm_unequal_ab.txt", narrow, centred))
    backward = snm.margin(write_case("snm_unequal_ba.txt", centred, narrow))
    print(f"forward {forward}, backward {backward}")
    assert forward == pytest.approx((small, large), abs=1e-3)
    assert backward == pytest.approx((large, small), abs=1e-3)

    for name in ("snm_unequal_ab.txt", "snm_unequal_ba.txt"):
        result = run_cli(CASES / name)
        assert result.returncode == 0, result.stderr
        assert "rsnm_mv = 316.67" in result.stdout


def test_truncated_curve_fails():
    path = write_case("snm_truncated.txt", inverter(0.4, 0.6), inverter(0.4, 0.6), stop=0.45)
    with pytest.raises(snm.CurveError):
        snm.margin(path)
    result = run_cli(path)
    assert result.returncode != 0
    assert "rsnm_mv" not in result.stdout


def test_truncated_last_line_fails():
    path = write_case("snm_cut_line.txt", inverter(0.4, 0.6), inverter(0.4, 0.6))
    text = path.read_text().splitlines()
    text[-1] = text[-1].split()[0]
    path.write_text("\n".join(text) + "\n")
    assert run_cli(path).returncode != 0


def test_missing_empty_and_garbled_fail():
    missing = CASES / "snm_missing.txt"
    missing.unlink(missing_ok=True)
    empty = CASES / "snm_empty.txt"
    empty.write_text("")
    garbled = write_case("snm_garbled.txt", inverter(0.4, 0.6), inverter(0.4, 0.6))
    lines = garbled.read_text().splitlines()
    lines[500] = " 5.000000e-01 nan?? 1.0"
    garbled.write_text("\n".join(lines) + "\n")

    for path in (missing, empty, garbled):
        result = run_cli(path)
        print(f"{path.name}: {result.stderr.strip()}")
        assert result.returncode != 0
        assert "error" in result.stderr


def test_lifted_low_nodes_both_orders():
    # Along y = x + c the x gap between the curves grows while both ends are on slopes and shrinks once one
    # end reaches the other curve's low level, so each side is taken at that kink: upper left, b's low level
    # x = 0.2 meets a's slope y = 2.8 - 4.5x at c = 0.4, side (2.8 - 0.4) / 5.5 - 0.2 = 13/55; lower right,
    # a's low level y = 0.1 meets b's slope x = 2.6 - 4y at c = -0.5, side (2.6 + 4 * 0.5) / 5 - 0.6 = 8/25
    first = lifted(0.4, 0.6, 0.1)
    second = lifted(0.4, 0.6, 0.2)
    small, large = 13 / 55, 8 / 25

    forward = snm.margin(write_case("snm_lifted_ab.txt", first, second))
    backward = snm.margin(write_case("snm_lifted_ba.txt", second, first))
    print(f"lifted forward {forward}, backward {backward}")
    assert forward == pytest.approx((small, large), abs=1e-3)
    assert backward == pytest.approx((large, small), abs=1e-3)

    for name in ("snm_lifted_ab.txt", "snm_lifted_ba.txt"):
        result = run_cli(CASES / name)
        assert result.returncode == 0, result.stderr
        assert "rsnm_mv = 236.36" in result.stdout


def test_lifted_curve_stopping_short_fails():
    path = write_case("snm_lifted_short.txt", lifted(0.4, 0.6, 0.1), lifted(0.4, 0.6, 0.2), stop=0.9)
    with pytest.raises(snm.CurveError, match="does not span the supply"):
        snm.margin(path)
    result = run_cli(path)
    print(f"{path.name}: {result.stderr.strip()}")
    assert result.returncode != 0
    assert "rsnm_mv" not in result.stdout


def test_half_that_never_switches_fails():
    path = write_case("snm_lifted_stuck.txt", lifted(0.4, 0.6, 0.6), lifted(0.4, 0.6, 0.1))
    with pytest.raises(snm.CurveError, match="never switches"):
        snm.margin(path)
