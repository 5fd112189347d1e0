#!/usr/bin/env python3
"""Draw every BHARS block into build/gds"""

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from layout.array import draw_array  # noqa: E402
from layout.cell import HEIGHT, WIDTH, draw_cell, label_cell  # noqa: E402
from layout.column import draw_column  # noqa: E402
from layout.column_decoder import draw_column_decoder  # noqa: E402
from layout.core import draw_core  # noqa: E402
from layout.controller import FLOW_GDS  # noqa: E402
from layout.delay import draw_delay  # noqa: E402
from layout.macro import draw_macro, write_wires  # noqa: E402
from layout.row_decoder import draw_row_decoder  # noqa: E402
from layout.sense import draw_sense  # noqa: E402


def write(cell, folder):
    """Write cell and the cells below it, alone, to folder/NAME.gds."""
    path = folder / f"{cell.name}.gds"
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(cell, *cell.dependencies(True))
    lib.write_gds(path)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"{cell.name}: {x1 - x0:.3f} x {y1 - y0:.3f} um, wrote {path}")


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
    folder.mkdir(parents=True, exist_ok=True)

    # cell alone
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = draw_cell(lib, "bhars_cell")
    label_cell(cell)
    write(cell, folder)
    print(f"bhars_cell: {WIDTH * HEIGHT:.2f} um2")

    # core, column and array, sharing one unlabelled copy of the cell
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    body = draw_cell(lib, "bhars_bitcell")
    sense, pins = draw_sense(lib)
    core = draw_core(lib, body, sense, pins)
    column = draw_column(lib, body)
    write(core, folder)
    write(column, folder)
    write(draw_array(lib, core, column, sense, pins), folder)

    # row decoder in macro coordinates
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    write(draw_row_decoder(lib), folder)

    # column decoder with its replica WWL, and the sense enable delay
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    decoder, (met3, met2) = draw_column_decoder(lib)
    write(decoder, folder)
    print(f"bhars_column_decoder: replica WWL {met3:.1f} um of met3 and {met2:.1f} um of met2")
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    write(draw_delay(lib), folder)

    # whole macro around the routed controller, once the flow has made it
    if not FLOW_GDS.exists():
        print(f"bhars_macro: not drawn, {FLOW_GDS} is missing (make ctrl)")
        return
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    body = draw_cell(lib, "bhars_bitcell")
    sense, pins = draw_sense(lib)
    core = draw_core(lib, body, sense, pins)
    array = draw_array(lib, core, draw_column(lib, body), sense, pins)
    macro, wires = draw_macro(lib, array, draw_row_decoder(lib), draw_column_decoder(lib)[0], draw_delay(lib))
    write(macro, folder)
    write_wires(wires, folder / "bhars_macro_wires.json")
    print(f"bhars_macro: wrote {folder / 'bhars_macro_wires.json'}")


if __name__ == "__main__":
    main()
