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
    """Cell read current through the mux leg at several drops of the sensed node.

    drops and currents are the sensed node's drop from the supply and the mean current
    over the window that the leg passes with the node held there, straight between them.
    sensed is the sensed node's capacitance with every leg off."""

    drops: tuple
    currents: tuple
    sensed: float

    def __post_init__(self):
        if len(self.drops) != len(self.currents) or len(self.drops) < 2:
            raise ModelError("the read current needs two or more drops, each with its current")
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in self.drops + self.currents):
            raise ModelError("bitline drops and read currents must be finite numbers")
        if min(self.drops) < 0:
            raise ModelError("bitline drops must not be negative")
        if len(set(self.drops)) != len(self.drops):
            raise ModelError("the bitline drops must differ")
        positive("current at the smallest drop", self.points[0][1])
        positive("sensed node alone", self.sensed)

    @property
    def points(self):
        return sorted(zip(self.drops, self.currents))

    def split(self, window, capacitance):
        """Split s at the end of the window, the sensed node falling with the bitline and then alone.

        While the leg follows the bitline, both fall at I_1 / C, I_1 the current at the
        smallest drop and C the bitline and sensed node together. Where the leg's current
        I(d) falls below the sensed node's share I_1 C_s / C, the bitline runs ahead and the
        sensed node falls alone, C_s dd/dt = I(d). On a straight piece
        I(d) = I_k + g (d - d_k) that gives d = d_k + I_k / g (exp(g t / C_s) - 1)."""
        window = positive("window", window)
        capacitance = positive("capacitance", capacitance)
        if self.sensed >= capacitance:
            raise ModelError(f"the sensed node alone, {self.sensed * 1e15:.4g} fF, "
                             f"must be less than with the bitline, {capacitance * 1e15:.4g} fF")
        points = self.points
        first = points[0][1]
        share = first * self.sensed / capacitance

        # find where the leg stops carrying the sensed node's share
        start = None
        for (drop_a, current_a), (drop_b, current_b) in zip(points, points[1:]):
            if current_b < share:
                start = drop_a + (drop_b - drop_a) * (current_a - share) / (current_a - current_b)
                break
        if start is None:
            start = points[-1][0]
        together = start * capacitance / first
        if window <= together:
            return first * window / capacitance

        # sensed node alone along each straight piece
        time = window - together
        for (drop_a, current_a), (drop_b, current_b) in zip(points, points[1:]):
            if drop_b <= start:
                continue
            slope = (current_b - current_a) / (drop_b - drop_a)
            current = current_a + slope * (start - drop_a)
            if slope == 0:
                crossing = self.sensed * (drop_b - start) / current
            elif current_b > 0:
                crossing = self.sensed * math.log(current_b / current) / slope
            else:
                crossing = math.inf
            if time < crossing:
                if slope == 0:
                    return start + current * time / self.sensed
                return start + current / slope * math.expm1(slope * time / self.sensed)
            time -= crossing
            start = drop_b
        raise ModelError(f"the split passes the largest measured drop, {points[-1][0]:.3g} V")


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
    capacitance: the sensed node and the bitline. regeneration: SAE to the amplifier's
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
        """Mean current over the window while the leg follows the bitline."""
        return self.current.points[0][1]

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


def split_error_pct(split, simulated):
    """Model's split against the macro's in each read, per cent of the macro's, and the worse read."""
    if not simulated:
        raise ModelError("no simulated split to compare with")
    errors = {read: abs(positive("model split", split) - positive(f"simulated split, {read}", value)) / value * 100
              for read, value in simulated.items()}
    read = max(sorted(errors), key=errors.get)
    return read, errors[read]
