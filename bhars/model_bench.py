"""Model bench: each term of a read on its own block, and the macro's own access."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from bhars import model
from bhars.figures import figures as log_figures
from bhars.pattern import read_spread
from bhars.wires import WireError, parameters, wire_loads

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches" / "model"
CELL_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# Modes: name suffix, supply variable, speed pin, clock period, access stimulus
MODES = {
    "full": ("", "SIGNOFF_VDD", 1, 20e-9, "model.inc"),
    "low": ("_low", "SIGNOFF_VLOW", 0, 40e-9, "model_low.inc"),
}

# Splits at which the sense amplifier's regeneration is measured, V
REGENERATION_SPLITS = (0.1, 0.5)

# Drops of the sensed node at which the cell's read charge is measured, fractions of the
# supply: the smallest where the mux leg still follows the bitline, the largest past
# where the leg stops passing current at every corner
READ_DROPS = (0.06, 0.3, 0.5, 0.7, 0.85)


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this bench through signoff")
    return value


def cell_library(folder):
    """Kit standard cells that the controller netlist instances, copied to the run folder."""
    controller = (ROOT / "build" / "bhars_ctrl.spice").read_text()
    wanted = set(re.findall(r"\b(sky130_fd_sc_hd__\w+)", controller))
    source = Path(environment("PDK_ROOT")) / CELL_LIBRARY
    found, keep, lines = set(), False, []
    for line in source.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            keep = words[1] in wanted
            if keep:
                found.add(words[1])
        if keep:
            lines.append(line)
        if words and words[0].lower() == ".ends":
            keep = False
    missing = wanted - found
    if missing:
        raise BenchError(f"{source} lacks {', '.join(sorted(missing))}")
    path = folder / "cells_hd.spice"
    path.write_text("* sky130_fd_sc_hd cells of the controller, copied from the kit by bhars/model_bench.py\n"
                    + "\n".join(lines) + "\n")
    return path


def cell_states():
    """Initial storage nodes: the drawn cores' cells hold 0, set on q alone as in the macro's benches."""
    return [f".ic v(xg{group}.xcol_xr{row}_q)=0" for group in range(4) for row in range(16)]


def run_deck(name, folder, deck, setup):
    """Run one block deck in its own folder and return the figures it prints."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "model.inc").write_text("\n".join(setup) + "\n")
    (folder / "run.sp").write_text((BENCHES / deck).read_text())
    print(f"model: running {name}", flush=True)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text()
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}, see {folder / 'run.log'}")
    for marker in ("Error", "error:", "failed"):
        for line in text.splitlines():
            if marker in line and "measure" not in line.lower():
                raise BenchError(f"{name}: '{line.strip()}' in {folder / 'run.log'}")
    return log_figures(text)


def need(figures, name, where):
    if name not in figures:
        raise BenchError(f"{where}: no figure {name}")
    return figures[name]


def split_terms(label, folder, setup, vsup):
    """Clock, decoder and chain bench, then the read charge and sensed node over its window."""
    states = cell_states()
    front = run_deck(f"{label}clock, decoders and chain", folder / "front", "front.sp",
                     setup + states + [f".ic v(xr{column}.q)=0"
                                       for column in (1, 2, 3, 5, 6, 7, 9, 10, 11, 13, 14, 15)])
    window = (need(front, "chain_ns", "front") - need(front, "skew_ns", "front")) * 1e-9
    drops = [fraction * vsup for fraction in READ_DROPS]
    cores = [f"xread_{index}" for index in range(1, len(drops) + 1)] + ["xsensed", "xalone"]
    cell = run_deck(f"{label}read charge and bitline", folder / "cell", "cell.sp",
                    setup + [f".param window={window:.4e} wl_edge={need(front, 'wl_edge_ns', 'front') * 1e-9:.4e}"]
                    + [f".param drop_{index}={drop:.4f}" for index, drop in enumerate(drops, 1)]
                    + [line.replace("xg0.", f"{core}.") for core in cores for line in states[:16]])
    current = model.ReadCurrent(
        tuple(drops),
        tuple(need(cell, f"read_{index}_fc", "cell") * 1e-15 / window for index in range(1, len(drops) + 1)),
        abs(need(cell, "sensed_ff", "cell")) * 1e-15)
    return front, window, current, abs(need(cell, "bitline_ff", "cell")) * 1e-15


def macro_splits(figures):
    """The macro's split at SAE in each read, V; a read without one fails the bench."""
    splits = {}
    for read in ("rise", "fall"):
        value = need(figures, f"split_{read}_mv", "macro")
        if not isinstance(value, (int, float)) or not value > 0:
            raise BenchError(f"macro: split_{read}_mv is {value!r}, not a split")
        splits[read] = value * 1e-3
    return splits


def mode_setup(mode, common, supply_name=None):
    """Supply and parameters of a mode, at its own supply unless another is named."""
    suffix, mode_supply, speed, period, stimulus = MODES[mode]
    vsup = float(environment(supply_name or mode_supply))
    return vsup, common + [f".param vsup={vsup} spd={speed} period={period}"]


def split_only(mode, base, common):
    """The weakest cell's split at SAE alone, the short run of the sense timing."""
    suffix = MODES[mode][0]
    vsup, setup = mode_setup(mode, common)
    front, window, current, capacitance = split_terms(f"{mode} ", base / mode, setup, vsup)
    nominal = current.split(window, capacitance)
    for stem, unit, value in [("chain", "ns", need(front, "chain_ns", "front")), ("window", "ns", window * 1e9),
                              ("bitline", "ff", capacitance * 1e15), ("split", "mv", nominal * 1e3),
                              ("split_weak", "mv", model.weakest_split(nominal, read_spread()) * 1e3)]:
        print(f"{stem}{suffix}_{unit} = {value:.4g}")


def measure_mode(mode, base, common):
    suffix, stimulus = MODES[mode][0], MODES[mode][4]
    vsup, setup = mode_setup(mode, common)
    folder = base / mode
    states = cell_states()
    front, _, current, capacitance = split_terms(f"{mode} ", folder, setup, vsup)
    split_a, split_b = REGENERATION_SPLITS
    sense_states = states + [f".ic v(xg{group}.xsa_q)={0 if group % 2 == 0 else vsup} "
                             f"v(xg{group}.xsa_qb)={vsup if group % 2 == 0 else 0}" for group in range(4)]
    sense = run_deck(f"{mode} sense amplifier at {split_a * 1e3:.0f} and {split_b * 1e3:.0f} mV",
                     folder / "sense", "sense.sp",
                     setup + [f".param split_a={split_a} split_b={split_b}"] + sense_states)
    regeneration, output = {}, {}
    for direction in ("rise", "fall"):
        regeneration[direction] = model.SplitDelay(
            split_a, need(sense, f"regeneration_{direction}_a_ns", "sense") * 1e-9,
            split_b, need(sense, f"regeneration_{direction}_b_ns", "sense") * 1e-9)
        output[direction] = model.SplitDelay(
            split_a, need(sense, f"output_{direction}_a_ns", "sense") * 1e-9,
            split_b, need(sense, f"output_{direction}_b_ns", "sense") * 1e-9)

    macro_setup = setup + [
        f".include {ROOT / 'spice' / 'bhars_macro_wired.spice'}",
        f".include {ROOT / 'benches' / 'macro_top.inc'}",
        f".include {ROOT / 'benches' / 'stimulus' / stimulus}",
        f".include {ROOT / 'benches' / 'stimulus' / 'array_state.inc'}",
    ] + [f".ic v(xmacro.xg{bit}c0.xsa_q)={vsup} v(xmacro.xg{bit}c0.xsa_qb)=0" for bit in range(4)]
    macro = run_deck(f"{mode} macro access", folder / "macro", "macro.sp", macro_setup)

    path = model.Path(
        clock=need(front, "clock_ns", "front") * 1e-9,
        wordline=need(front, "wordline_ns", "front") * 1e-9,
        skew=need(front, "skew_ns", "front") * 1e-9,
        chain=need(front, "chain_ns", "front") * 1e-9,
        current=current,
        capacitance=capacitance,
        regeneration=regeneration,
        output=output,
    )
    simulated = max(need(macro, "access_rise_ns", "macro"), need(macro, "access_fall_ns", "macro")) * 1e-9
    return suffix, path, simulated, macro_splits(macro)


def report(suffix, path, simulated, macro_split):
    direction, access = path.worst()
    nominal = path.split
    read, split_error = model.split_error_pct(nominal, macro_split)
    figures = [
        ("clock", "ns", path.clock * 1e9),
        ("wordline", "ns", path.wordline * 1e9),
        ("chain", "ns", path.chain * 1e9),
        ("window", "ns", path.window * 1e9),
        ("read", "ua", path.read_current * 1e6),
        ("bitline", "ff", path.capacitance * 1e15),
        ("sensed", "ff", path.current.sensed * 1e15),
        ("split", "mv", nominal * 1e3),
        ("split_sim", "mv", min(macro_split.values()) * 1e3),
        ("split", "error_pct", split_error),
        ("split_weak", "mv", model.weakest_split(nominal, read_spread()) * 1e3),
        ("sense", "ns", path.sense(direction) * 1e9),
        ("output", "ns", path.buffer(direction) * 1e9),
        ("access_model", "ns", access * 1e9),
        ("access_sim", "ns", simulated * 1e9),
        ("access", "error_pct", model.error_pct(access, simulated)),
    ]
    print(f"model: slowest read has dout {'rising' if direction == 'rise' else 'falling'}")
    print(f"model: split is farthest from the macro's in the read with dout {'rising' if read == 'rise' else 'falling'}")
    for stem, unit, value in figures:
        print(f"{stem}{suffix}_{unit} = {value:.4g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="model of the read access against the macro")
    parser.add_argument("--modes", nargs="+", default=list(MODES), choices=list(MODES))
    parser.add_argument("--split", action="store_true", help="the weakest cell's split at SAE alone")
    arguments = parser.parse_args(argv)
    try:
        base = Path(environment("SIGNOFF_DIR"))
        common = [f".include {environment('SIGNOFF_HEADER')}",
                  f".include {environment('SIGNOFF_NETLIST')}",
                  f".include {cell_library(base)}",
                  f".include {ROOT / 'build' / 'bhars_ctrl.spice'}"] + parameters(wire_loads())
        if arguments.split:
            for mode in arguments.modes:
                split_only(mode, base, common)
        else:
            for mode in arguments.modes:
                report(*measure_mode(mode, base, common))
    except (BenchError, WireError, model.ModelError, OSError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
