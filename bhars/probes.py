"""Node names of the macro as its testbenches see them."""

from .sequence import BITS, ROWS, WORDS

MACRO = "xmacro"
COLUMNS = BITS * WORDS

# The benches simulate the drawn cores and columns extracted: flat subcircuits
# whose inner nets keep the schematic's path with "_" for "." (xcol.xr3.q
# becomes xcol_xr3_q). signoff renames such probes only on instances at a
# deck's top level, and the cores and columns sit inside xmacro, so the names
# are written flat here.
FLAT = True


def cell_node(row, column, node):
    """Storage node q or qb of one cell: column 4b+0 of every bit group sits in the core, the others stand alone."""
    bit, word = divmod(column, WORDS)
    path = [f"xr{row}", node] if word else ["xcol", f"xr{row}", node]
    return f"{MACRO}.xg{bit}c{word}." + ("_" if FLAT else ".").join(path)


def bitline(column, node):
    """Bitline bl or blb of one column: inside the core for word 0, on the macro's own nets otherwise."""
    bit, word = divmod(column, WORDS)
    return f"{MACRO}.xg{bit}c0.{node}" if word == 0 else f"{MACRO}.{node}{bit}_{word}"


def macro_net(name):
    return f"{MACRO}.{name}"


def wordlines():
    return [macro_net(f"wl{row}") for row in range(ROWS)]


def write_wordlines():
    return [macro_net(f"wwl{word}") for word in range(WORDS)]


def order_nets():
    """Control nets that the order margins are taken on."""
    names = ["pre_n", "wl_en", "wwl_en", "rwl", "rwwl", "sae", "rd", "col0", "col1"]
    names += [f"col_n{word}" for word in range(WORDS)]
    names += [f"din_q{bit}" for bit in range(BITS)] + [f"din_qn{bit}" for bit in range(BITS)]
    names += [f"sbl{bit}" for bit in range(BITS)] + [f"sblb{bit}" for bit in range(BITS)]
    return [macro_net(name) for name in names] + wordlines() + write_wordlines()


def storage_nets():
    return [cell_node(row, column, node) for row in range(ROWS) for column in range(COLUMNS) for node in ("q", "qb")]


def bitline_nets():
    return [bitline(column, node) for column in range(COLUMNS) for node in ("bl", "blb")]


def bench_nets():
    return ["clk", "vdd"] + [f"dout{bit}" for bit in range(BITS)]
