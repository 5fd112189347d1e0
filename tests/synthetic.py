"""Piecewise-linear macro waveforms with known timing, for the pattern measurement tests."""

import numpy as np

from bhars import probes, sequence

SUPPLY = 1.8
EDGE = 0.1e-9
STEP = 0.02e-9

# Event times after a cycle's rising edge, s
PRE_OFF = 0.1e-9
LINE_ON = 0.5e-9
SAE_ON = 2.0e-9
DOUT = 2.5e-9
CELL = 1.0e-9
# Event times after the falling edge, s
LINE_OFF = 0.3e-9
SAE_OFF = 0.5e-9
PRE_ON = 1.0e-9


class Waves:
    """Breakpoints of every saved net, turned into sampled vectors by vectors()."""

    def __init__(self, cycles, period=20e-9):
        self.cycles = cycles
        self.period = period
        self.stop = period / 2 + len(cycles) * period
        self.levels = {}

    def rise(self, index):
        return self.period / 2 + index * self.period

    def set(self, net, at, value):
        """Move net to value (a share of the supply) with an edge starting at time at."""
        self.levels.setdefault(net, [(0.0, None)]).append((at, value))

    def start(self, net, value):
        points = self.levels.setdefault(net, [(0.0, None)])
        points[0] = (0.0, value)

    def vectors(self):
        time = np.arange(0.0, self.stop + STEP / 2, STEP)
        result = {"time": time}
        for net, points in self.levels.items():
            first = points[0][1]
            knots, values = [0.0], [first]
            for at, value in sorted(points[1:]):
                knots += [at, at + EDGE]
                values += [values[-1], value]
            result[f"v({net})"] = SUPPLY * np.interp(time, knots, values)
        return result


def clean(cycles, period=20e-9):
    """Waveforms of a macro that does everything right, in the order the controller gives."""
    waves = Waves(cycles, period)
    memory = sequence.initial_contents()
    macro = probes.macro_net
    for net in probes.bench_nets() + probes.order_nets() + probes.bitline_nets():
        waves.start(net, 0)
    waves.start("vdd", 1)
    for net in probes.bitline_nets() + [macro(f"sbl{bit}") for bit in range(4)] + [macro(f"sblb{bit}") for bit in range(4)]:
        waves.start(net, 1)
    waves.start(macro("pre_n"), 0)
    for row in range(sequence.ROWS):
        for column in range(probes.COLUMNS):
            bit, word = divmod(column, sequence.WORDS)
            value = (memory[row * 4 + word] >> bit) & 1
            waves.start(probes.cell_node(row, column, "q"), value)
            waves.start(probes.cell_node(row, column, "qb"), 1 - value)
    din, column_address, dout = 0, 0, 0
    for index, access in enumerate(cycles):
        rise = waves.rise(index)
        fall = rise + period / 2
        waves.set("clk", rise, 1)
        waves.set("clk", fall, 0)
        if not access.enable:
            continue
        latch = rise - period / 4 + 0.2e-9
        if access.word != column_address:
            for bit in range(2):
                if (access.word >> bit) & 1 != (column_address >> bit) & 1:
                    waves.set(macro(f"col{bit}"), latch, (access.word >> bit) & 1)
            column_address = access.word
        if access.write and access.data != din:
            for bit in range(4):
                if (access.data >> bit) & 1 != (din >> bit) & 1:
                    waves.set(macro(f"din_q{bit}"), latch, (access.data >> bit) & 1)
                    waves.set(macro(f"din_qn{bit}"), latch, 1 - ((access.data >> bit) & 1))
            din = access.data
        waves.set(macro("pre_n"), rise + PRE_OFF, 1)
        waves.set(macro("pre_n"), fall + PRE_ON, 0)
        lines = [macro(f"wl{access.row}"), macro("wl_en"), macro("rwl"), macro("rwwl")]
        if access.write:
            lines += [macro(f"wwl{access.word}"), macro("wwl_en")]
        for net in lines:
            waves.set(net, rise + LINE_ON, 1)
            waves.set(net, fall + LINE_OFF, 0)
        if access.write:
            memory[access.address] = access.data
            for bit in range(4):
                column = sequence.column(bit, access.word)
                value = (access.data >> bit) & 1
                waves.set(probes.cell_node(access.row, column, "q"), rise + CELL, value)
                waves.set(probes.cell_node(access.row, column, "qb"), rise + CELL, 1 - value)
        else:
            waves.set(macro("sae"), rise + SAE_ON, 1)
            waves.set(macro("sae"), fall + SAE_OFF, 0)
            data = memory[access.address]
            for bit in range(4):
                # the side holding 0 falls by 0.5 of the supply before SAE
                side = "sblb" if (data >> bit) & 1 else "sbl"
                waves.set(macro(f"{side}{bit}"), rise + LINE_ON, 0.5)
                waves.set(macro(f"{side}{bit}"), fall + PRE_ON, 1)
                if (data >> bit) & 1 != (dout >> bit) & 1:
                    waves.set(f"dout{bit}", rise + DOUT, (data >> bit) & 1)
            dout = data
    return waves
