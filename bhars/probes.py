"""Node names of the macro as its testbenches see them."""

from .sequence import BITS, ROWS, WORDS

MACRO = "xmacro"
COLUMNS = BITS * WORDS


def column_instance(column):
    """Column 4b+0 of every bit group sits in the core, the others stand alone."""
    bit, word = divmod(column, WORDS)
    name = f"{MACRO}.xg{bit}c{word}"
    return f"{name}.xcol" if word == 0 else name


def cell_node(row, column, node):
    """Storage node q or qb of one cell."""
    return f"{column_instance(column)}.xr{row}.{node}"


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
