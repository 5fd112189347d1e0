"""Access time and read failure of the macro from its blocks."""

import math
from dataclasses import dataclass


class ModelError(Exception):
    pass


def positive(name, value):
    """A simulated figure that must be a finite number above zero."""
    if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ModelError(f"{name} must be a positive number, got {value!r}")
    return float(value)


@dataclass(frozen=True)
class SplitDelay:
    """A delay that follows the split at SAE, measured at two splits.

    A latch resolves exponentially from its input step, so its delay, and the
    SR latch's behind it, fall with the log of the split:
        t(split) = t_a + tau * ln(split_a / split),  tau = (t_b - t_a) / ln(split_a / split_b)."""

    split_a: float
    time_a: float
    split_b: float
    time_b: float

    def __post_init__(self):
        for name in ("split_a", "time_a", "split_b", "time_b"):
            positive(name, getattr(self, name))
        if self.split_a == self.split_b:
            raise ModelError("the two regeneration splits must differ")

    @property
    def tau(self):
        return (self.time_b - self.time_a) / math.log(self.split_a / self.split_b)

    def time(self, split):
        return self.time_a + self.tau * math.log(self.split_a / positive("split", split))


def split(current, window, capacitance):
    """Bitline split at SAE: a read current I discharging C for the window t, I t / C."""
    return positive("read current", current) * positive("window", window) / positive("capacitance", capacitance)


@dataclass(frozen=True)
class ReadCurrent:
    """Cell read current over the window at two bitline drops, straight between them."""

    drop_a: float
    current_a: float
    drop_b: float
    current_b: float

    def __post_init__(self):
        for name in ("current_a", "current_b"):
            positive(name, getattr(self, name))
        if not all(math.isfinite(value) and value >= 0 for value in (self.drop_a, self.drop_b)):
            raise ModelError("bitline drops must be finite and not negative")
        if self.drop_a == self.drop_b:
            raise ModelError("the two bitline drops must differ")

    @property
    def slope(self):
        return (self.current_b - self.current_a) / (self.drop_b - self.drop_a)

    def at(self, drop):
        return self.current_a + self.slope * (drop - self.drop_a)

    def split(self, window, capacitance):
        """Split s where the current at the mean drop s/2 discharges C in the window.

        s = I(s/2) t / C with I(d) = I_0 + g d, so s = I_0 t / C / (1 - g t / 2C)."""
        droop = 1 - self.slope * positive("window", window) / positive("capacitance", capacitance) / 2
        return positive("split", split(self.at(0.0), window, capacitance) / droop)


def weakest_split(nominal_split, spread, sigmas=3.0):
    """Split of the weakest cell, whose read current is the mean less k sigma."""
    if not 0 <= spread < 1 / sigmas:
        raise ModelError(f"read-current spread {spread!r} leaves no current at {sigmas:g} sigma")
    return nominal_split * (1 - sigmas * spread)


@dataclass(frozen=True)
class Path:
    """Simulated terms of one read in one mode, seconds, amperes and farads.

    clock: clk rising to wl_en. wordline: wl_en to the far-end replica WL.
    skew: far-end WL less far-end replica WL, which shifts the sense window.
    chain: far-end replica WL to SAE. current: the cell's read current.
    capacitance: the sensed bitline node. regeneration: SAE to the amplifier's
    output, and output: that to dout through the SR latch and buffer, each a
    SplitDelay per data direction."""

    clock: float
    wordline: float
    skew: float
    chain: float
    current: ReadCurrent
    capacitance: float
    regeneration: dict
    output: dict

    def __post_init__(self):
        for name in ("clock", "wordline", "chain", "capacitance"):
            positive(name, getattr(self, name))
        if not isinstance(self.current, ReadCurrent):
            raise ModelError("current must be a ReadCurrent")
        if not math.isfinite(self.skew):
            raise ModelError("skew must be finite")
        if set(self.regeneration) != set(self.output) or not self.regeneration:
            raise ModelError("regeneration and output need the same data directions")

    @property
    def window(self):
        """Far-end WL to SAE: the time the cell has to build the split."""
        return positive("window", self.chain - self.skew)

    @property
    def split(self):
        return self.current.split(self.window, self.capacitance)

    @property
    def read_current(self):
        """Mean current over the window, at half the split's drop."""
        return self.current.at(self.split / 2)

    def sense(self, direction):
        return self.regeneration[direction].time(self.split)

    def buffer(self, direction):
        return self.output[direction].time(self.split)

    def access(self, direction):
        return self.clock + self.wordline + self.chain + self.sense(direction) + self.buffer(direction)

    def worst(self):
        """Slowest direction and its access time."""
        direction = max(sorted(self.regeneration), key=self.access)
        return direction, self.access(direction)


def error_pct(model, simulated):
    """Model against simulation, per cent of the simulated access."""
    return abs(positive("model access", model) - positive("simulated access", simulated)) / simulated * 100


def normal_tail(z):
    """Probability that a standard normal variable exceeds z."""
    return 0.5 * math.erfc(z / math.sqrt(2))


def read_failure(mean_split, current_sigma_ratio, offset_sigma):
    """Probability that one read resolves the wrong way.

    The split scales with the cell's read current, so its sigma is the split
    times the current's sigma over mean. The read fails where the offset
    exceeds the split: P = Q(split / sqrt(sigma_offset^2 + sigma_split^2))."""
    positive("mean split", mean_split)
    positive("read-current sigma over mean", current_sigma_ratio)
    positive("offset sigma", offset_sigma)
    sigma = math.hypot(offset_sigma, mean_split * current_sigma_ratio)
    return normal_tail(mean_split / sigma)


def mean_sigma(values, name):
    """Mean and sample sigma of instance figures; a zero sigma means no mismatch reached them."""
    values = [float(value) for value in values]
    if len(values) < 2:
        raise ModelError(f"{name}: {len(values)} instances, need two or more")
    if not all(math.isfinite(value) for value in values):
        raise ModelError(f"{name}: an instance figure is not finite")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    # Rounding leaves a few parts in 1e16 where every instance is equal
    if sigma <= 1e-9 * abs(mean):
        raise ModelError(f"{name}: sigma is zero over {len(values)} instances, so the run had no mismatch")
    return mean, sigma
