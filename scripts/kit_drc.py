#!/usr/bin/env python3
"""Kit DRC deck, front-end rules on, over the drawn blocks

Usage: kit_drc.py GDS_FOLDER REPORT_FOLDER [BLOCK ...]
"""

import os
import re
import shutil
import subprocess
import sys
import tempfile
import xml.etree.ElementTree as ElementTree
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

# every block that the layout scripts draw, each alone, and the whole macro
# with the routed controller's standard cells
BLOCKS = ("bhars_cell", "bhars_column", "bhars_core", "bhars_array",
          "bhars_row_decoder", "bhars_column_decoder", "bhars_delay", "bhars_macro")
SWITCH = re.compile(r"^FEOL\s*=\s*false\b", re.MULTILINE)


def fail(message):
    sys.exit(f"kit_drc: {message}")


def deck_with_front_end(folder):
    """Copy the kit's deck into folder with its front-end rule group on; return its path.

    The kit ships sky130A.lydrc with that group off, so LVTN's distance to
    gates it does not mark (lvtn.3a) and to pfet source or drain (lvtn.3b)
    would never run.
    """
    kit = Path(os.environ.get("PDK_ROOT", "")) / os.environ.get("PDK", "sky130A")
    deck = kit / "libs.tech/klayout/drc/sky130A.lydrc"
    if not deck.is_file():
        fail(f"the kit's deck {deck} is missing (PDK_ROOT and PDK name the kit)")
    text, count = SWITCH.subn("FEOL = true", deck.read_text())
    if count != 1:
        fail(f"{deck}: found {count} lines 'FEOL = false', not 1")
    copy = folder / deck.name
    copy.write_text(text)
    return copy


def errors_of(report):
    """Return [(rule, count, first cell and place)] of a KLayout report database, rules in their order.

    The deck runs hierarchically, so an error is counted once in each cell
    where it lies, in that cell's coordinates, however often the cell is placed.
    """
    if not report.is_file():
        fail(f"KLayout wrote no report {report}")
    try:
        root = ElementTree.parse(report).getroot()
    except ElementTree.ParseError as error:
        fail(f"{report}: {error}")
    if root.tag != "report-database" or root.find("items") is None:
        fail(f"{report}: not a KLayout report database with items")
    counts, places = {}, {}
    for item in root.find("items"):
        rule = (item.findtext("category") or "").strip("'")
        if not rule:
            fail(f"{report}: an item names no rule")
        counts[rule] = counts.get(rule, 0) + 1
        place = (item.findtext("values/value") or "").strip()
        places.setdefault(rule, f"{item.findtext('cell') or '?'}: {place}")
    return [(rule, counts[rule], places[rule]) for rule in counts]


def main():
    if len(sys.argv) < 3:
        fail("usage: kit_drc.py GDS_FOLDER REPORT_FOLDER [BLOCK ...]")
    # KLayout reads a relative report path from another folder than ours
    gds, reports = Path(sys.argv[1]).resolve(), Path(sys.argv[2]).resolve()
    blocks = sys.argv[3:] or BLOCKS
    klayout = shutil.which("klayout")
    if klayout is None:
        fail("klayout is missing")
    # check the inputs before any run
    reports.mkdir(parents=True, exist_ok=True)
    for block in blocks:
        if not (gds / f"{block}.gds").is_file():
            fail(f"{gds / block}.gds is missing (make layout)")
    with tempfile.TemporaryDirectory() as folder:
        deck = deck_with_front_end(Path(folder))

        def check(block):
            """Run the deck over one block; return its KLayout run and report."""
            report = reports / f"{block}.lyrdb"
            report.unlink(missing_ok=True)
            run = subprocess.run([klayout, "-b", "-rd", f"input={gds / block}.gds", "-rd", f"report={report}",
                                  "-r", str(deck)], capture_output=True, text=True)
            return run, report

        # run one KLayout for each core
        with ThreadPoolExecutor(max_workers=min(len(blocks), os.cpu_count() or 1)) as pool:
            runs = list(pool.map(check, blocks))
    # read each report, failing on any error
    failed = []
    for block, (run, report) in zip(blocks, runs):
        if run.returncode != 0:
            print(run.stdout[-2000:], run.stderr[-2000:], sep="\n")
            fail(f"{block}: KLayout ended with status {run.returncode}")
        errors = errors_of(report)
        total = sum(count for _, count, _ in errors)
        print(f"kit_drc: {block}: {total} errors of the kit's deck, front-end rules on")
        for rule, count, place in errors:
            print(f"kit_drc:   {rule}: {count}, first in {place}")
        if total:
            failed.append(block)
    if failed:
        fail(f"errors in {', '.join(failed)}; reports in {reports}")


if __name__ == "__main__":
    main()
