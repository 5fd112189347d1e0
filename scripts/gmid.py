#!/usr/bin/env python3
"""gm/ID and off-current tables for nfet_01v8 and pfet_01v8."""

import csv
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "gmid"
LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"

CORNERS = [("tt", 1.8, 27), ("ss", 1.62, 0), ("ff", 1.98, 85)]
LENGTHS = [0.15, 0.18, 0.25, 0.35, 0.5]
WIDTH = 1.0
STEP = 0.01


def sizes(length):
    area = WIDTH * 0.29
    perimeter = 2 * (WIDTH + 0.29)
    return f"w={WIDTH} l={length} ad={area:.4f} as={area:.4f} pd={perimeter:.4f} ps={perimeter:.4f}"


def deck(process, vdd, temp):
    lines = [f"* gm/ID sweep at {process}", f".lib {LIB} {process}", f".temp {temp}",
             f"vdn dn 0 {vdd}", "vgn gn 0 0", f"vsp sp 0 {vdd}", f"vgp gp 0 {vdd}"]

    # Add one nfet and one pfet per length, each behind its own probe
    for index, length in enumerate(LENGTHS):
        lines.append(f"vin{index} dn dn{index} 0")
        lines.append(f"xn{index} dn{index} gn 0 0 sky130_fd_pr__nfet_01v8 {sizes(length)}")
        lines.append(f"vip{index} sp sp{index} 0")
        lines.append(f"xp{index} 0 gp sp{index} sp sky130_fd_pr__pfet_01v8 {sizes(length)}")

    # Sweep each gate away from its source, with VDS = vdd
    nprobes = " ".join(f"i(vin{i})" for i in range(len(LENGTHS)))
    pprobes = " ".join(f"i(vip{i})" for i in range(len(LENGTHS)))
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=8",
              f"dc vgn 0 {vdd} {STEP}", f"wrdata nfet_{process}.txt {nprobes}",
              f"dc vgp {vdd} 0 -{STEP}", f"wrdata pfet_{process}.txt {pprobes}",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(process, vdd, temp):
    path = OUT / f"sweep_{process}.sp"
    path.write_text(deck(process, vdd, temp))
    result = subprocess.run(["ngspice", "-b", path.name], cwd=OUT, capture_output=True, text=True)
    (OUT / f"sweep_{process}.log").write_text(result.stdout + result.stderr)
    text = (result.stdout + result.stderr).lower()
    if result.returncode != 0 or "error" in text or "fatal" in text:
        sys.exit(f"gmid: ngspice failed at {process}, see {OUT / f'sweep_{process}.log'}")


def read_sweep(path, vdd, pfet):
    if not path.exists():
        sys.exit(f"gmid: ngspice wrote no {path.name}")
    rows = []
    with open(path) as handle:
        header = handle.readline().split()
        for line in handle:
            values = [float(word) for word in line.split()]
            if len(values) != len(header):
                sys.exit(f"gmid: short row in {path}")
            gate = vdd - values[0] if pfet else values[0]
            rows.append((gate, [abs(values[i + 1]) for i in range(len(LENGTHS))]))
    if len(rows) < 10:
        sys.exit(f"gmid: {path} holds only {len(rows)} points")
    rows.sort(key=lambda row: row[0])
    return rows


def tables(process, vdd, device, rows, writer_gmid, offs):
    for index, length in enumerate(LENGTHS):
        current = [row[1][index] for row in rows]
        gate = [row[0] for row in rows]
        offs.append((device, process, length, current[0] / WIDTH))

        # Take gm by central difference
        for point in range(1, len(rows) - 1):
            gm = (current[point + 1] - current[point - 1]) / (gate[point + 1] - gate[point - 1])
            ratio = gm / current[point] if current[point] > 0 else 0.0
            writer_gmid.writerow([device, process, vdd, length, f"{gate[point]:.3f}",
                                  f"{ratio:.4g}", f"{current[point] / WIDTH:.5g}"])


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    offs = []
    with open(OUT / "gmid.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["device", "corner", "vdd", "l_um", "vgs", "gm_id_per_v", "id_per_w_a_per_um"])
        for process, vdd, temp in CORNERS:
            print(f"gmid: sweeping {process} at {vdd} V, {temp} C", flush=True)
            simulate(process, vdd, temp)
            for device in ("nfet", "pfet"):
                rows = read_sweep(OUT / f"{device}_{process}.txt", vdd, device == "pfet")
                tables(process, vdd, device, rows, writer, offs)

    # Write the off-current table
    with open(OUT / "ioff.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["device", "corner", "l_um", "ioff_per_w_na_per_um"])
        for device, process, length, current in sorted(offs):
            writer.writerow([device, process, length, f"{current * 1e9:.4g}"])

    print("gmid: off current at VGS = 0, VDS = vdd (nA/um)")
    for device, process, length, current in sorted(offs):
        print(f"  {device} {process} L={length}: {current * 1e9:.3g}")
    print(f"gmid: wrote {OUT / 'gmid.csv'} and {OUT / 'ioff.csv'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
