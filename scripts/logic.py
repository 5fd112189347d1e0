#!/usr/bin/env python3
"""BHARS controller logic benches."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "bhars_ctrl.sv"
NETLIST = ROOT / "build" / "bhars_ctrl.v"
SYNTHESIS = ROOT / "scripts" / "synth_ctrl.tcl"
RANDOM_BENCH = ROOT / "rtl" / "tb" / "bhars_ctrl_tb.sv"
RESET_BENCH = ROOT / "rtl" / "tb" / "bhars_ctrl_reset_tb.sv"

SEEDS = (1, 2, 3)
CYCLES = 20000
RESET_SEED = 1

RANDOM_RESULT = re.compile(r"^result: seed (\d+), (\d+) cycles, failures (\d+)$")
RESET_RESULT = re.compile(r"^result: states (\d+), unknown outputs (\d+) in (\d+) states$")


class BenchError(Exception):
    pass


def cell_models():
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise BenchError("PDK_ROOT is not set")
    folder = Path(kit) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    models = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    for model in models:
        if not model.is_file():
            raise BenchError(f"missing cell model {model}")
    return models


def check_netlist():
    if not NETLIST.is_file():
        raise BenchError(f"missing {NETLIST.relative_to(ROOT)}: run make ctrl")
    built = NETLIST.stat().st_mtime
    for source in (RTL, SYNTHESIS):
        if source.stat().st_mtime > built:
            raise BenchError(f"{NETLIST.relative_to(ROOT)} is older than {source.relative_to(ROOT)}: run make ctrl")


def run(command, log):
    print("logic: " + " ".join(str(part) for part in command), flush=True)
    with open(log, "w") as handle:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        lines = []
        for line in process.stdout:
            handle.write(line)
            lines.append(line.rstrip("\n"))
            if line.startswith(("progress:", "FAIL", "UNKNOWN", "LOAD", "check ", "stimulus:", "bench:", "reset:", "FATAL", "ERROR")):
                print("  " + line.rstrip("\n"), flush=True)
        status = process.wait()
    if status != 0:
        tail = "\n".join(lines[-20:])
        raise BenchError(f"{command[0]} exited with {status}, log {log}\n{tail}")
    return lines


def compile_bench(work, name, bench, design, defines):
    executable = work / f"{name}.vvp"
    command = ["iverilog", "-g2012", *defines, "-o", str(executable), str(bench), *[str(path) for path in design]]
    run(command, work / f"{name}.compile.log")
    return executable


def find_result(lines, pattern, what):
    for line in lines:
        match = pattern.match(line.strip())
        if match:
            return match
    raise BenchError(f"no result line from {what}")


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    work.mkdir(parents=True, exist_ok=True)

    try:
        # Check tools and inputs
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise BenchError(f"{tool} is not on PATH")
        version = subprocess.run(["iverilog", "-V"], capture_output=True, text=True).stdout.splitlines()
        print("logic: " + (version[0] if version else "iverilog gave no version"), flush=True)
        models = cell_models()
        check_netlist()

        # Build both benches on the RTL and on the gate netlist
        # The kit's latch with reset carries UNIT_DELAY, and no other latch
        # does, so it is defined empty to keep every cell at zero delay.
        gate_defines = ["-DGATE_NETLIST", "-DFUNCTIONAL", "-DUNIT_DELAY="]
        designs = {
            "rtl": ([RTL], []),
            "gate": ([NETLIST, *models], gate_defines),
        }
        executables = {}
        for view, (design, defines) in designs.items():
            executables[("random", view)] = compile_bench(work, f"random_{view}", RANDOM_BENCH, design, defines)
            executables[("reset", view)] = compile_bench(work, f"reset_{view}", RESET_BENCH, design, defines)

        # Random bench, every seed on each view
        failures = 0
        for view in designs:
            for seed in SEEDS:
                lines = run(
                    ["vvp", "-n", str(executables[("random", view)]), f"+seed={seed}", f"+cycles={CYCLES}"],
                    work / f"random_{view}_seed{seed}.log",
                )
                match = find_result(lines, RANDOM_RESULT, f"the random bench on {view}, seed {seed}")
                if int(match.group(1)) != seed or int(match.group(2)) != CYCLES:
                    raise BenchError(f"the random bench on {view} ran seed {match.group(1)}, {match.group(2)} cycles")
                count = int(match.group(3))
                failures += count
                print(f"logic: random bench, {view}, seed {seed}, {CYCLES} cycles: {count} failures", flush=True)

        # Reset test on each view
        unknown = 0
        for view in designs:
            lines = run(
                ["vvp", "-n", str(executables[("reset", view)]), f"+seed={RESET_SEED}"],
                work / f"reset_{view}.log",
            )
            match = find_result(lines, RESET_RESULT, f"the reset test on {view}")
            count = int(match.group(2))
            unknown += count
            print(
                f"logic: reset test, {view}, {match.group(1)} power-up states: "
                f"{count} unknown outputs in {match.group(3)} states",
                flush=True,
            )
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
