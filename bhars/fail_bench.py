"""Read-failure bench: the read's devices shifted by explicit threshold sources."""

import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

from bhars import failure
from bhars import raw
from bhars.model_bench import SPICEINIT, BenchError, environment
from bhars.wires import WireError, parameters, wire_loads

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "model" / "fail.sp"
OPERATING_POINT = ROOT / "benches" / "model" / "fail_op.sp"

# Cores on one word line and one sense enable, as the macro's four bit groups
GROUP = 4
ROW = 15

# Reads in one simulation; each drawn core holds about 0.27 GB in ngspice
BATCH = 9

# A read fails unless the latch has swung half its supply the right way this long after SAE;
# at ss, 1.3 V and 0 C an unshifted read takes 1.1 ns
DECIDE = 2e-9

# Time constant of the latch's regeneration, which scales the margin, and the margin's floor, in
# units of it; the failure boundary depends on neither
REGENERATION = 0.2e-9
FLOOR = 5.0

# Importance-sampling draws around the most probable point of the weaker data value, and HL-RF
# steps for a read of 0 and for a read of 1, which starts from the mirror image of the first
DRAWS = 16
STEPS = (2, 1)

# Start of the search for a read of 0, in sigma: the read stack weaker, and the
# amplifier's pair, n latch and p latch each offset toward reading 1
START = {
    "read_access": 1.0, "read_driver": 1.0,
    "pair_left": -0.3, "pair_right": 0.3,
    "latch_n_left": -0.3, "latch_n_right": 0.3,
    "latch_p_left": 0.3, "latch_p_right": -0.3,
}


@dataclass(frozen=True)
class Shifted:
    """A device of the drawn core whose threshold the read depends on, found by its gate and channel nets."""

    name: str
    model: str
    gate: str
    channel: frozenset


def shifted_devices(data):
    """The selected cell's read stack on the side that falls, the amplifier's input pair and its latch."""
    half = "xa" if data == 0 else "xb"
    bitline = "bl" if data == 0 else "blb"
    low, high = (f"xcol_xr{ROW}_q", f"xcol_xr{ROW}_qb") if data == 0 else (f"xcol_xr{ROW}_qb", f"xcol_xr{ROW}_q")
    node = f"xcol_xr{ROW}_{half}_x"
    nfet, pfet = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"
    return [
        Shifted("read_access", nfet, f"wl{ROW}", frozenset({bitline, node})),
        Shifted("read_driver", nfet, high, frozenset({node, "vss"})),
        Shifted("pair_left", nfet, "sbl", frozenset({"xsa_dil", "xsa_tail"})),
        Shifted("pair_right", nfet, "sblb", frozenset({"xsa_dir", "xsa_tail"})),
        Shifted("latch_n_left", nfet, "xsa_outr", frozenset({"xsa_outl", "xsa_dil"})),
        Shifted("latch_n_right", nfet, "xsa_outl", frozenset({"xsa_outr", "xsa_dir"})),
        Shifted("latch_p_left", pfet, "xsa_outr", frozenset({"xsa_outl", "vdd"})),
        Shifted("latch_p_right", pfet, "xsa_outl", frozenset({"xsa_outr", "vdd"})),
    ]


def subcircuit(text, name):
    """Lines of one subcircuit of a netlist, continuation lines joined."""
    lines, inside = [], False
    for raw in text.splitlines():
        if raw.startswith("+") and lines and inside:
            lines[-1] += " " + raw[1:].strip()
            continue
        words = raw.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
        if inside:
            lines.append(raw.strip())
        if inside and words and words[0].lower() == ".ends":
            return lines
    raise BenchError(f"the netlist holds no subcircuit {name}")


DEVICE = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__\S+)\s+(.*)$", re.IGNORECASE)
SIZE = re.compile(r"\b([wl])\s*=\s*([0-9.eE+-]+)")


def weaker(device):
    """Sign of the gate source that weakens a device for a positive shift: down for an nfet, up for a pfet."""
    return "-" if "nfet" in device.model else ""


def shifted_core(core_lines, devices, name):
    """The extracted core with each listed device's gate behind a source of its own shift.

    A source in series with the gate takes the shift off the gate drive,
    which is what a threshold raised in magnitude by the shift does; the kit's
    model subcircuits ignore an instance's delvto. Returns the subcircuit and each
    device's sigma from its fingers' width and length."""
    header = core_lines[0].split()
    if header[1] != "bhars_core":
        raise BenchError("the first line must open bhars_core")
    fingers = {device.name: [] for device in devices}
    body = []
    for line in core_lines[1:-1]:
        match = DEVICE.match(line)
        if match:
            drain, gate, source, model = match.group(2), match.group(3), match.group(4), match.group(6)
            for device in devices:
                if model == device.model and gate == device.gate and frozenset({drain, source}) == device.channel:
                    sizes = dict((key.lower(), float(value)) for key, value in SIZE.findall(match.group(7)))
                    fingers[device.name].append((sizes["w"], sizes["l"]))
                    line = f"{match.group(1)} {drain} gate_{device.name} {source} {match.group(5)} {model} {match.group(7)}"
                    break
        body.append(line)
    sigmas = {}
    for device in devices:
        found = fingers[device.name]
        if not found:
            raise BenchError(f"no device of the extracted core matches {device.name} ({device.model}, gate {device.gate})")
        if len(set(found)) != 1:
            raise BenchError(f"{device.name}: fingers of unequal size {sorted(set(found))}")
        width, length = found[0]
        sigmas[device.name] = failure.threshold_sigma(device.model, width, length, len(found))
    parameters = " ".join(f"shift_{device.name}=0" for device in devices)
    sources = [f"vshift_{device.name} gate_{device.name} {device.gate} dc {{{weaker(device)}shift_{device.name}}}"
               for device in devices]
    lines = [" ".join([".subckt", name] + header[2:]) + f" {parameters}"] + sources + body + [f".ends {name}"]
    return lines, sigmas


def header_without_mismatch(folder):
    """The corner's header with the kit's mismatch switched off; the shifts stand in for it."""
    text = Path(environment("SIGNOFF_HEADER")).read_text()
    switched, count = re.subn(r"^\.param MC_MM_SWITCH=[01]\s*$", ".param MC_MM_SWITCH=0", text, flags=re.MULTILINE)
    if count != 1:
        raise BenchError(f"the header sets MC_MM_SWITCH {count} times, not once")
    path = folder / "header.spice"
    path.write_text(switched)
    return path


def group_lines(group, instances, vsup):
    """One row decoder, chain and word-line load, and a shifted core for each (data, volts) read.

    Group nets end in _g<group> and a core's in _s<group>_<index>, so the
    operating point of one group can be renamed onto any other."""
    tag = f"g{group}"
    wl = [f"wl{row}_{tag}" for row in range(16)]
    lines = [
        f"* group {group}",
        f"vwl_en_{tag} wl_en_source_{tag} 0 pwl(0 0 {{t_wl_en}} 0 {{t_wl_en + 0.15n}} {{vsup}})",
        f"rwl_en_{tag} wl_en_source_{tag} wl_en_{tag} 500",
        f"vpre_{tag} pre_source_{tag} 0 pwl(0 0 {{t_pre}} 0 {{t_pre + 0.15n}} {{vsup}})",
        f"rpre_{tag} pre_source_{tag} pre_n_{tag} 500",
        f"xrow_{tag} high high high high wl_en_{tag} {' '.join(wl)} rwl_{tag} vdd 0 bhars_row_decoder",
        f"xdly_{tag} rwl_{tag} high speed sae_{tag} vdd 0 bhars_delay",
        f"csae_{tag} sae_{tag} 0 {{wire_sae}}",
        f"cpre_wire_{tag} pre_n_{tag} 0 {{wire_pre_n}}",
        f"cpre_{tag} pre_n_{tag} 0 9.4f",
    ]
    lines += [f"xload_{tag}_{column} vdd vdd {wl[ROW]} 0 vdd 0 bhars_cell" for column in range(12)]

    # Hold each load cell at a 0. Left free, they took whatever state the guesses gave them, and
    # from some of those the transient could not take its first step.
    lines += [f".ic v(xload_{tag}_{column}.q)=0 v(xload_{tag}_{column}.qb)={vsup}" for column in range(12)]
    for index, (data, volts) in enumerate(instances):
        slot = f"s{group}_{index}"
        core = f"xcore_{slot}"
        shifts = " ".join(f"shift_{key}={value:.6g}" for key, value in volts.items())
        lines += [
            f"{core} {' '.join(wl)} 0 pre_n_{tag} 0 0 vdd sbl_{slot} sblb_{slot} sae_{tag} "
            f"dout_{slot} vdd 0 bhars_core_read{data} {shifts}",
            f"csbl_{slot} sbl_{slot} 0 {{wire_sbl3}}",
            f"csblb_{slot} sblb_{slot} 0 {{wire_sblb3}}",
            f"cdout_{slot} dout_{slot} 0 10f",
        ]
        lines += [f"xmux_{slot}_{leg} vdd vdd sbl_{slot} sblb_{slot} vdd vdd bhars_mux" for leg in range(3)]
        lines += held_states(core, data, vsup)
        lines.append(f".save v({core}.xsa_outl) v({core}.xsa_outr)")
    lines.append(f".save v(sae_{tag})")
    return lines


def held_states(core, data, vsup):
    """Row 15 holds the data and the other rows the opposite; the output latch starts the wrong way."""
    low, high = ("q", "qb") if data == 0 else ("qb", "q")
    lines = []
    for row in range(16):
        held_low, held_high = (low, high) if row == ROW else (high, low)
        lines.append(f".ic v({core}.xcol_xr{row}_{held_low})=0 v({core}.xcol_xr{row}_{held_high})={vsup}")
    lines.append(f".ic v({core}.xsa_{high})=0 v({core}.xsa_{low})={vsup}")
    return lines


NODE = re.compile(r"^\.ic v\((\S+)\)\s*=\s*(\S+)", re.IGNORECASE)


def nodesets(template, instances):
    """Starting guesses for a batch from the operating point of one group that reads 0 in core
    s0_0 and 1 in core s0_1, renamed onto each group and core of the batch."""
    shared, grouped, by_data = [], [], {0: [], 1: []}
    for line in template.splitlines():
        match = NODE.match(line)
        if not match:
            continue
        node, value = match.group(1), match.group(2)
        for data in (0, 1):
            if f"_s0_{data}" in node:
                by_data[data].append((node, value))
                break
        else:
            (grouped if "_g0" in node else shared).append((node, value))
    lines = [f".nodeset v({node})={value}" for node, value in shared]
    groups = (len(instances) + GROUP - 1) // GROUP
    for group in range(groups):
        lines += [f".nodeset v({node.replace('_g0', f'_g{group}')})={value}" for node, value in grouped]
    for number, (data, _) in enumerate(instances):
        slot = f"_s{number // GROUP}_{number % GROUP}"
        lines += [f".nodeset v({node.replace(f'_s0_{data}', slot)})={value}" for node, value in by_data[data]]
    return lines


class Bench:
    """Reads of both data values at shifted thresholds, a batch of cores to each simulation."""

    def __init__(self, folder, common, vsup, speed, decide, end):
        self.folder, self.common, self.vsup, self.speed = folder, common, vsup, speed
        self.decide, self.end = decide, end
        self.runs = 0
        self.cores = 0
        self.template = None
        self.last_sae = None

    def netlist(self, instances):
        lines = list(self.common) + parameters(wire_loads()) + [
            f".param vsup={self.vsup} spd={self.speed} t_end={self.end:.4e} t_pre=0.1n t_wl_en=0.3n",
            "vhigh high_source 0 {vsup}",
            "rhigh high_source high 500",
            "vspeed speed_source 0 {spd * vsup}",
            "rspeed speed_source speed 500",
        ]
        for group in range(0, len(instances), GROUP):
            lines += group_lines(group // GROUP, instances[group:group + GROUP], self.vsup)
        return lines

    def run(self, name, lines, deck):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(SPICEINIT)
        (folder / "model.inc").write_text("")
        (folder / "fail.inc").write_text("\n".join(lines) + "\n")
        (folder / "run.sp").write_text(deck)
        with open(folder / "run.log", "w") as log:
            result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        text = (folder / "run.log").read_text()
        if result.returncode != 0:
            raise BenchError(f"ngspice exited with {result.returncode}, see {folder / 'run.log'}")
        for line in text.splitlines():
            if "error" in line.lower() or "too small" in line.lower():
                raise BenchError(f"'{line.strip()}' in {folder / 'run.log'}")
        return folder

    def margin(self, time, swing, sae):
        """(decide - t) / tau, where t is the time from SAE until the latch has swung half the supply the
        right way: zero where a right read takes exactly `decide`. A latch takes tau ln(swing / input),
        so this margin follows the log of the amplifier's input less its offset. A read short of half
        the supply at the end of the run is taken as growing from there at tau, and a read that swings
        the wrong way, or not at all, stands at the floor."""
        half = self.vsup / 2
        after = numpy.nonzero((time > sae) & (numpy.abs(swing) >= half))[0]
        if len(after):
            index = after[0]
            if swing[index] < 0:
                return -FLOOR
            fraction = (half - swing[index - 1]) / (swing[index] - swing[index - 1])
            taken = time[index - 1] + fraction * (time[index] - time[index - 1]) - sae
        elif swing[-1] > 0:
            taken = time[-1] - sae + REGENERATION * math.log(half / swing[-1])
        else:
            return -FLOOR
        return max((self.decide - taken) / REGENERATION, -FLOOR)

    def operating_point(self, zero):
        """Operating point of one group reading 0 and 1 unshifted, the guess for every later batch."""
        deck = OPERATING_POINT.read_text()
        folder = self.run("operating_point", self.netlist([(0, zero), (1, zero)]), deck)
        path = folder / "nodes.ic"
        if not path.exists():
            raise BenchError(f"the operating point wrote no {path}")
        self.template = path.read_text()

    def simulate(self, instances):
        """Margin of each (data, volts) read, negative where it fails, at most BATCH reads to a run."""
        margins = []
        for start in range(0, len(instances), BATCH):
            margins += self.simulate_batch(instances[start:start + BATCH])
        return margins

    def simulate_batch(self, instances):
        if self.template is None:
            raise BenchError("the operating point has not been run")
        lines = self.netlist(instances) + nodesets(self.template, instances)
        name = f"run{self.runs:03d}"
        try:
            folder = self.run(name, lines, DECK.read_text())
        except BenchError as error:
            # From the operating point that the guesses lead to, the transient of a batch now and
            # then cannot take its first step. Without them the operating point takes longer, and
            # a batch that had stopped so ran through.
            if "Timestep too small" not in str(error):
                raise
            print(f"model_fail: {name} stopped at its first step, run again without the guesses", flush=True)
            folder = self.run(f"{name}_unguided", self.netlist(instances), DECK.read_text())
        self.runs += 1
        self.cores += len(instances)
        vectors = raw.read(folder / "fail.raw")
        time = vectors["time"]
        margins = []
        for number, (data, _) in enumerate(instances):
            group, index = divmod(number, GROUP)
            sae = raw.vector(vectors, f"sae_g{group}")
            above = numpy.nonzero(sae >= self.vsup / 2)[0]
            if not len(above):
                raise BenchError(f"sae of group {group} never rises in {folder}")
            self.last_sae = float(time[above[0]])
            at = self.last_sae + self.decide
            if at > time[-1]:
                raise BenchError(f"{folder} ends at {time[-1]:.3e} s, before SAE and the decision time ({at:.3e} s)")
            core = f"xcore_s{group}_{index}"
            swing = raw.vector(vectors, f"{core}.xsa_outl") - raw.vector(vectors, f"{core}.xsa_outr")
            margins.append(self.margin(time, swing if data == 0 else -swing, self.last_sae))

        # end later runs soon after the decision, since no shift moves SAE
        self.end = min(self.end, self.last_sae + self.decide + 0.3e-9)
        return margins


def mirrored(values):
    """The same shifts with left and right swapped, the read of the other data value."""
    swap = {"left": "right", "right": "left"}
    return {re.sub(r"(left|right)$", lambda match: swap[match.group(1)], name): value
            for name, value in values.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description="read failure at the most probable failure point")
    parser.add_argument("--draws", type=int, default=DRAWS, help="importance-sampling draws")
    arguments = parser.parse_args(argv)
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        vsup = float(environment("SIGNOFF_VDD"))
        # A row without samples sets no seed; its draws then take the first sample's
        seed = int(os.environ.get("SIGNOFF_SEED") or 1)
        netlist = Path(environment("SIGNOFF_NETLIST"))
        core = subcircuit(netlist.read_text(), "bhars_core")

        # shifted cores and the sigma of each device
        lines, sigmas = [], {}
        for data in (0, 1):
            subcircuit_lines, sigmas[data] = shifted_core(core, shifted_devices(data), f"bhars_core_read{data}")
            lines += subcircuit_lines
        shifted = folder / "shifted_core.spice"
        shifted.write_text("* bhars_core with threshold sources, written by bhars/fail_bench.py\n"
                           + "\n".join(lines) + "\n")
        names = [device.name for device in shifted_devices(0)]
        for name in names:
            print(f"sigma_{name}_mv = {sigmas[0][name] * 1e3:.4g}")

        # low-voltage mode at the row's own supply
        common = [f".include {header_without_mismatch(folder)}", f".include {netlist}", f".include {shifted}"]
        bench = Bench(folder, common, vsup, 0, DECIDE, 8e-9)
        bench.operating_point({name: 0.0 for name in names})

        def reads(data):
            def evaluate(points):
                volts = [{name: float(value) * sigmas[data][name] for name, value in zip(names, point)}
                         for point in points]
                margins = bench.simulate([(data, shift) for shift in volts])
                print(f"model_fail: run {bench.runs}, reads of {data} at "
                      + ", ".join(f"{numpy.linalg.norm(point):.2f}" for point in points) + " sigma: margins "
                      + ", ".join(f"{margin:+.3f}" for margin in margins), flush=True)
                return [failure.Outcome(margin < 0, margin) for margin in margins]
            return evaluate

        # most probable point of each data value, the second from the first's mirror image
        found = {}
        start = numpy.array([START[name] for name in names])
        print("model_fail: searching reads of 0", flush=True)
        found[0] = failure.most_probable_point(reads(0), start, failure.Search(iterations=STEPS[0]))
        mirror = mirrored(dict(zip(names, found[0][0])))
        print("model_fail: searching reads of 1 from the mirror image", flush=True)
        found[1] = failure.most_probable_point(reads(1), None, failure.Search(iterations=STEPS[1]),
                                               near=numpy.array([mirror[name] for name in names]))
        for data in (0, 1):
            point, beta, history = found[data]
            print(f"model_fail: read of {data}: beta {beta:.3f} after {len(history)} steps")
            print(f"beta_read{data} = {beta:.4g}")
            print(f"tail_read{data}_prob = {failure.normal_tail(beta):.4g}")

        # importance sampling around the weaker one
        weaker = min(found, key=lambda data: found[data][1])
        point, beta, _ = found[weaker]
        for name, value in zip(names, point):
            print(f"point_{name}_sigma = {value:.4g}")
        print(f"model_fail: {arguments.draws} draws around the read of {weaker}'s point, seed {seed}", flush=True)
        sampled = failure.importance_sampling(reads(weaker), point, arguments.draws, seed)
        tail = failure.normal_tail(beta)
        for name, value in [("weaker_data", weaker), ("beta", beta), ("tail_prob", tail),
                            ("sampled_prob", sampled.probability), ("sampled_upper_prob", sampled.upper),
                            ("sampled_draws", sampled.draws), ("sampled_failures", sampled.failures),
                            ("simulations", bench.runs), ("cores_simulated", bench.cores),
                            ("read_fail_prob", max(tail, sampled.upper))]:
            print(f"{name} = {value:.4g}")
    except (BenchError, WireError, failure.FailureError, raw.RawError, OSError) as error:
        print(f"model_fail: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
