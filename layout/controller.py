# BHARS controller as the stock flow routes it

import os
from pathlib import Path

import gdstk

FLOW_GDS = Path("build/flow/results/sky130hd/bhars_ctrl/base/6_final.gds")
PREFIX = "sky130_fd_sc_hd__"


def kit_cells():
    """Return the kit's own standard-cell library."""
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    return gdstk.read_gds(root / "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds")


def load_controller(lib, path=FLOW_GDS):
    """Add the routed controller to lib with every standard cell taken from the kit.

    The flow merges its own copy of the cells, and some of them (buf_16,
    a2111oi_0, clkdlybuf4s15_1, clkdlybuf4s18_1) break licon.8a in Magic's
    full rules where the kit's copies do not.
    """
    routed = gdstk.read_gds(path)
    tops = routed.top_level()
    if len(tops) != 1 or tops[0].name != "bhars_ctrl":
        raise SystemExit(f"{path}: expected one top cell bhars_ctrl, found {[c.name for c in tops]}")
    top = tops[0]
    kit = {cell.name: cell for cell in kit_cells().cells}

    # swap each standard cell for the kit's, by name
    swapped = set()
    for reference in top.references:
        name = reference.cell.name
        if name.startswith(PREFIX):
            if name not in kit:
                raise SystemExit(f"{path}: {name} is not in the kit's library")
            reference.cell = kit[name]
            swapped.add(name)

    # add the controller and everything below it
    for cell in [top] + top.dependencies(True):
        if cell.name in (existing.name for existing in lib.cells):
            continue
        lib.add(cell)
    print(f"controller: {len(swapped)} standard cells from the kit, "
          f"{sum(1 for r in top.references if r.cell.name.startswith(PREFIX))} instances")
    return top
