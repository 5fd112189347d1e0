# BHARS sense enable delay layout

from layout.band import RAIL_WIDTH, Island, draw_band, fingers, g, trunk, usage, via2
from layout.devices import port, rect, snap

NAME = "bhars_delay"
LEFT = 0.1
WIDTH = 15.0
LOAD_LENGTH = 1.5          # MOS loads of the starved stages
SAE_STRAP = 1.2            # width of the met3 pad that the sae strap lands on


def starved(stage, driver):
    """Return the nfet islands of one starved stage beside its MOS load."""
    node = f"b{stage}"
    return [Island(1.0, [node, g(driver), f"{node}s", g("speed"), f"{node}f"]),
            Island(0.42, [f"{node}s", g("vdd"), "vss"]),
            Island(0.84, [f"{node}f", g("vdd"), "vss"]),
            Island(2.0, ["vss", g(node, LOAD_LENGTH), "vss"])]


def floorplan():
    # read gate, the first inverter, the first starved stage and the second inverter
    first = {
        "p": [Island(0.84, ["go", g("rwl"), "vdd", g("rd"), "go"]),
              Island(2.0, ["a1", g("go"), "vdd", g("b1"), "a2"]),
              Island(0.84, ["vdd", g("a1"), "b1"])],
        "n": [Island(0.84, ["go", g("rwl"), "gs", g("rd"), "vss"]),
              Island(1.0, ["a1", g("go"), "vss", g("b1"), "a2"]),
              *starved(1, "a1")],
    }

    # the other two starved stages, the inverter between them and the sae driver
    last = {
        "p": [Island(0.84, ["b2", g("a2"), "vdd", g("a3"), "b3"]),
              Island(2.0, ["a3", g("b2"), *fingers("vdd", "b3", "sae", 2)])],
        "n": [Island(1.0, ["b2", g("a2"), "b2s", g("speed"), "b2f"]),
              Island(0.42, ["b2s", g("vdd"), "vss", g("vdd"), "b3s"]),
              Island(0.84, ["b2f", g("vdd"), "vss", g("vdd"), "b3f"]),
              Island(2.0, ["vss", g("b2", LOAD_LENGTH), "vss", g("b3", LOAD_LENGTH), "vss", g("b3"), "sae"]),
              Island(1.0, ["a3", g("b2"), "vss"]),
              Island(1.0, ["b3", g("a3"), "b3s", g("speed"), "b3f"])],
    }
    return first, last


def draw_delay(lib):
    """Draw bhars_delay into lib, two bands that share their vdd rail; return the cell."""
    cell = lib.new_cell(NAME)
    first, last = floorplan()
    used = usage([first, last])
    for net in ("rwl", "rd", "speed", "sae"):
        used[net] += 2
    x0, x1 = 0.0, WIDTH

    # met3 trunks between the bands
    trunks = {"vss": 0.9, "vdd": 1.65, "speed": 2.4, "a2": 3.15}
    lower = draw_band(cell, 0.0, LEFT, x1, last, used, trunks, right_pins=["sae"])
    upper = draw_band(cell, snap(lower["top"] - RAIL_WIDTH), LEFT, x1, first, used, trunks,
                      left_pins=["rwl", "rd"], flip=True)
    bands = [lower, upper]
    for net, x in trunks.items():
        if net in ("vdd", "vss"):
            low, high = lower["vss"] - 0.2, upper["vss"] + 0.2
        else:
            levels = [level for band in bands for name, (_, _, level) in band["tracks"].items() if name == net]
            low, high = min(levels) - 0.2, max(levels) + 0.2
        trunk(cell, x, low, high)

    # sae pad at the right edge for a wide strap
    level = lower["tracks"]["sae"][2]
    pad_x = snap(x1 - SAE_STRAP / 2 - 0.1)
    via2(cell, pad_x, level)
    rect(cell, "met3", x1 - SAE_STRAP - 0.1, level - 0.6, x1 - 0.1, level + 0.6)

    # ports
    port(cell, "sae", "met3", pad_x, level)
    port(cell, "vss", "met1", x0 + LEFT + 0.2, lower["vss"])
    port(cell, "vdd", "met1", x0 + LEFT + 0.2, lower["vdd"])
    for net in ("rwl", "rd"):
        port(cell, net, "met2", upper["tracks"][net][0], upper["tracks"][net][2])
    port(cell, "speed", "met3", trunks["speed"], lower["tracks"]["speed"][2])
    rect(cell, "boundary", x0, 0.0, x1, upper["top"])
    return cell
