"""Pattern testbench results: read errors, flips, low-node rise, order margins and the split at SAE."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from . import probes, raw, sequence

# Levels as shares of the supply
OFF = 0.1
ON = 0.9
MIDDLE = 0.5

# The split that the untrimmed sense amplifier needs, volts
SPLIT_FLOOR = 0.2

# Read-current spread of one cell, shared with the read bench
SPREAD_FILE = Path(__file__).resolve().parent.parent / "benches" / "read_spread.inc"

SEQUENCES = {"pattern": sequence.pattern, "walk": sequence.walk}


class PatternError(ValueError):
    pass


def crossings(time, values, level, rising):
    """Times at which values pass level upward (rising) or downward, linearly interpolated."""
    above = values > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    start, stop = values[index], values[index + 1]
    share = (level - start) / (stop - start)
    return time[index] + share * (time[index + 1] - time[index])


def value_at(time, values, at):
    return float(np.interp(at, time, values))


def high_intervals(time, values, level):
    """(start, end) pairs during which values stay above level."""
    up = list(crossings(time, values, level, True))
    down = list(crossings(time, values, level, False))
    if values[0] > level:
        up.insert(0, time[0])
    if values[-1] > level:
        down.append(time[-1])
    if len(up) != len(down):
        raise PatternError("unpaired edges in a high interval")
    return list(zip(up, down))


class Run:
    """The waveforms of one run and the sequence it applied."""

    def __init__(self, vectors, cycles, period):
        self.vectors = vectors
        self.time = vectors["time"]
        self.cycles = cycles
        self.period = period
        self.supply = float(np.median(self.net("vdd")))
        if not 0.5 < self.supply < 3.0:
            raise PatternError(f"supply of {self.supply:g} V is not a plausible vdd")
        needed = self.rise(len(cycles)) - 0.01 * period
        if self.time[-1] < needed:
            raise PatternError(f"the run stops at {self.time[-1] * 1e9:.2f} ns, before the sequence ends at {needed * 1e9:.2f} ns")

    def net(self, name):
        try:
            return raw.vector(self.vectors, name)
        except raw.RawError as error:
            raise PatternError(str(error)) from None

    def rise(self, index):
        return self.period / 2 + index * self.period

    def level(self, share):
        return share * self.supply

    def bit(self, name, at):
        return int(value_at(self.time, self.net(name), at) > self.level(MIDDLE))

    def cycle_of(self, time):
        return np.floor((time - self.period / 2) / self.period).astype(int)


def reads(run):
    """Words read back wrong, and data out moving in a write."""
    expected = sequence.expected_reads(run.cycles)
    wrong, moved = [], []
    for index, cycle in enumerate(run.cycles):
        start, end = run.rise(index), run.rise(index + 1)
        sample = end - run.period / 8
        if index in expected:
            data = sum(run.bit(f"dout{bit}", sample) << bit for bit in range(sequence.BITS))
            if data != expected[index]:
                wrong.append((index, cycle.address, data, expected[index]))
        elif cycle.enable and cycle.write:
            window = (run.time >= start) & (run.time <= end)
            for bit in range(sequence.BITS):
                values = run.net(f"dout{bit}")[window]
                if values.size and (values.max() > run.level(MIDDLE)) != (values.min() > run.level(MIDDLE)):
                    moved.append((index, bit))
    return wrong, moved


def storage(run):
    """Flips of cells that are not written, failed writes, and the worst low-node rise outside a cell's own writes."""
    memory = sequence.initial_contents()
    cycle = run.cycle_of(run.time)
    written = np.full(len(run.cycles) + 2, -1)
    for index, access in enumerate(run.cycles):
        if access.enable and access.write:
            written[index + 1] = access.address
    written_at = written[np.clip(cycle + 1, 0, len(written) - 1)]
    ends = [run.rise(index + 1) - run.period / 20 for index in range(len(run.cycles))]
    flips, failed, worst = [], [], (0.0, None)
    for row in range(sequence.ROWS):
        for column in range(probes.COLUMNS):
            bit, word = divmod(column, sequence.WORDS)
            address = row * sequence.WORDS + word
            q = run.net(probes.cell_node(row, column, "q"))
            qb = run.net(probes.cell_node(row, column, "qb"))
            state = ((memory[address] >> bit) & 1) == 1
            for index, access in enumerate(run.cycles):
                now = value_at(run.time, q, ends[index]) > value_at(run.time, qb, ends[index])
                if access.enable and access.write and access.address == address:
                    wanted = ((access.data >> bit) & 1) == 1
                    if now != wanted:
                        failed.append((index, row, column))
                    state = now
                elif now != state:
                    flips.append((index, row, column))
                    state = now
            low = np.minimum(q, qb)
            low = low[written_at != address]
            if low.size and low.max() > worst[0]:
                worst = (float(low.max()), (row, column))
    return flips, failed, worst


def order_margins(run):
    """Worst margin of each order the array's safety rests on, with the cycles that break it."""
    time = run.time
    lines = [run.net(name) for name in probes.wordlines() + probes.write_wordlines()]
    word_lines = [run.net(name) for name in probes.wordlines()]
    write_lines = [run.net(name) for name in probes.write_wordlines()]
    precharge = run.net(probes.macro_net("pre_n"))
    bitlines = [run.net(name) for name in probes.bitline_nets()]
    any_line = np.max(np.vstack(lines), axis=0)
    any_write = np.max(np.vstack(write_lines), axis=0)
    margins = {"precharge": [], "wordline": [], "data": [], "glitch": []}

    # precharge starts only after every WL and WWL is low
    line_off = crossings(time, any_line, run.level(OFF), False)
    for start in crossings(time, precharge, run.level(ON), False):
        if value_at(time, any_line, start) > run.level(OFF):
            later = line_off[line_off > start]
            margins["precharge"].append((-(later.min() - start) if later.size else -run.period, start))
        elif (line_off <= start).any():
            margins["precharge"].append((start - line_off[line_off <= start].max(), start))

    # WL rises only after precharge is off and every bitline is back at vdd
    pre_off = crossings(time, precharge, run.level(ON), True)
    for row, line in enumerate(word_lines):
        for start in crossings(time, line, run.level(OFF), True):
            if value_at(time, precharge, start) < run.level(ON):
                later = pre_off[pre_off > start]
                margin = -(later.min() - start) if later.size else -run.period
            else:
                released = pre_off[pre_off <= start]
                margin = start - released.max() if released.size else run.period
            for bitline in bitlines:
                back = crossings(time, bitline, run.level(ON), True)
                if value_at(time, bitline, start) < run.level(ON):
                    later = back[back > start]
                    margin = min(margin, -(later.min() - start) if later.size else -run.period)
                elif (back <= start).any():
                    margin = min(margin, start - back[back <= start].max())
            margins["wordline"].append((margin, start))

    # write data and column hold still while a WWL is high
    windows = high_intervals(time, any_write, run.level(OFF))
    moving = [probes.macro_net(f"din_q{bit}") for bit in range(sequence.BITS)]
    moving += [probes.macro_net(f"din_qn{bit}") for bit in range(sequence.BITS)]
    moving += [probes.macro_net("col0"), probes.macro_net("col1")]
    for name in moving:
        values = run.net(name)
        for rising in (True, False):
            for edge in crossings(time, values, run.level(MIDDLE), rising):
                distance = []
                for start, end in windows:
                    if start <= edge <= end:
                        distance.append(-min(edge - start, end - edge))
                    else:
                        distance.append(min(abs(edge - start), abs(edge - end)))
                if distance:
                    margins["data"].append((min(distance), edge))

    # no WL but the accessed row's rises while a WWL is high
    for start, end in windows:
        window = (time >= start) & (time <= end)
        index = run.cycle_of(np.array([start]))[0]
        if not 0 <= index < len(run.cycles):
            continue
        selected = run.cycles[index].row
        for row, line in enumerate(word_lines):
            if row != selected and window.any():
                margins["glitch"].append((run.level(OFF) - float(line[window].max()), start))
    return margins


def splits(run, spread):
    """Sense-pair split at each SAE rise, scaled down to the weakest cell's read current."""
    sae = run.net(probes.macro_net("sae"))
    fired = crossings(run.time, sae, run.level(MIDDLE), True)
    results, stray = [], []
    for edge in fired:
        index = run.cycle_of(np.array([edge]))[0]
        access = run.cycles[index] if 0 <= index < len(run.cycles) else sequence.IDLE
        if not access.enable or access.write:
            stray.append(edge)
            continue
        for bit in range(sequence.BITS):
            split = abs(value_at(run.time, run.net(probes.macro_net(f"sbl{bit}")), edge)
                        - value_at(run.time, run.net(probes.macro_net(f"sblb{bit}")), edge))
            results.append((split * (1 - 3 * spread), edge))
    reads_done = sum(1 for access in run.cycles if access.enable and not access.write)
    missing = reads_done - len({run.cycle_of(np.array([edge]))[0] for _, edge in results})
    return results, stray, missing


def analyse(vectors, cycles, period, spread):
    run = Run(vectors, cycles, period)
    wrong, moved = reads(run)
    flips, failed, (low, where) = storage(run)
    margins = order_margins(run)
    split, stray, missing = splits(run, spread)
    broken = {name: sum(1 for margin, _ in found if margin < 0) for name, found in margins.items()}
    weak = sum(1 for value, _ in split if value < SPLIT_FLOOR)
    figures = {
        "errors": len(wrong) + len(moved) + len(failed) + sum(broken.values()) + weak + len(stray) + missing,
        "read_errors": len(wrong),
        "write_errors": len(failed),
        "dout_moves_in_write": len(moved),
        "sae_in_write": len(stray),
        "reads_without_sae": missing,
        "flips": len(flips),
        "low_rise_pct": 100 * low / run.supply,
        "order_precharge_ns": _worst(margins["precharge"]) * 1e9,
        "order_wordline_ns": _worst(margins["wordline"]) * 1e9,
        "order_data_ns": _worst(margins["data"]) * 1e9,
        "order_glitch_mv": _worst(margins["glitch"]) * 1e3,
        "order_violations": sum(broken.values()),
        "split_mv": min((value for value, _ in split), default=float("nan")) * 1e3,
        "weak_splits": weak,
    }
    details = {"wrong": wrong, "moved": moved, "failed": failed, "flips": flips, "low_node": where, "broken": broken}
    return figures, details


def read_spread(path=SPREAD_FILE):
    """Sigma over mean of one cell's read current, from the .param line of the read bench's include."""
    found = re.findall(r"^\.param\s+read_spread\s*=\s*([0-9.eE+-]+)\s*$", Path(path).read_text(), re.MULTILINE)
    if len(found) != 1:
        raise PatternError(f"{path} must hold exactly one .param read_spread line")
    return float(found[0])


def accesses(run):
    """One line for each enabled cycle: the address, the word written and the word read."""
    lines = []
    for index, cycle in enumerate(run.cycles):
        if not cycle.enable:
            continue
        sample = run.rise(index + 1) - run.period / 8
        read = sum(run.bit(f"dout{bit}", sample) << bit for bit in range(sequence.BITS))
        if cycle.write:
            lines.append(f"cycle {index:3d}  write  address {cycle.address:2d}  word {cycle.data:04b}")
        else:
            verdict = "ok" if read == cycle.data else f"WRONG, {cycle.data:04b} expected"
            lines.append(f"cycle {index:3d}  read   address {cycle.address:2d}  word {read:04b}  {verdict}")
    return lines


def _worst(found):
    if not found:
        raise PatternError("an order margin found no event to measure")
    return min(margin for margin, _ in found)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="run folder holding pattern.raw")
    parser.add_argument("--period", type=float, required=True, help="clock period, s")
    parser.add_argument("--sequence", choices=sorted(SEQUENCES), default="pattern")
    parser.add_argument("--raw", default="pattern.raw")
    args = parser.parse_args(argv)
    path = Path(args.folder) / args.raw
    print(f"reading {path}", file=sys.stderr)
    cycles = SEQUENCES[args.sequence]()
    try:
        vectors = raw.read(path)
        figures, details = analyse(vectors, cycles, args.period, read_spread())
        if args.sequence == "walk":
            for line in accesses(Run(vectors, cycles, args.period)):
                print(line, file=sys.stderr)
    except (raw.RawError, PatternError) as error:
        print(f"pattern: {error}", file=sys.stderr)
        return 1
    for name, found in details.items():
        if found:
            print(f"pattern: {name}: {str(found)[:400]}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
