"""Wire loads between the macro's leaves."""

import re
from pathlib import Path

WIRED = Path(__file__).resolve().parent.parent / "spice" / "bhars_macro_wired.spice"
LOAD = re.compile(r"cwire_(\w+)\s+(\w+)\s+vss\s+([0-9.]+(?:e[+-]?\d+)?)f", re.IGNORECASE)


class WireError(Exception):
    pass


def wire_loads(path=WIRED):
    """Return each net's wire capacitance in farads, as the macro's wired netlist gives it."""
    path = Path(path)
    if not path.is_file():
        raise WireError(f"{path} is missing; run make wires")
    loads = {}
    for line in path.read_text().splitlines():
        if not line.lower().startswith("cwire_"):
            continue
        match = LOAD.fullmatch(line.strip())
        if not match or match.group(1) != match.group(2):
            raise WireError(f"{path}: cannot read '{line.strip()}'")
        net = match.group(2)
        if net in loads:
            raise WireError(f"{path}: {net} has two wire loads")
        loads[net] = float(match.group(3)) * 1e-15
    if not loads:
        raise WireError(f"{path} holds no wire load")
    return loads


def parameters(loads):
    """Return one .param line a net, wire_NET, for decks that stand in for the macro."""
    return [f".param wire_{net}={value:.6g}" for net, value in sorted(loads.items())]
