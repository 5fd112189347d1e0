# BHARS

BHARS is a 256-bit SRAM macro on SKY130 for the weight buffers beside the MAC
arrays of a CNN accelerator. It stores 64 words of 4 bits in a 16 by 16 array of
12T cells, interleaved four ways, so that the cells of one word lie four columns
apart. A speed pin selects full speed at 1.8 V (1.62 to 1.98 V, 50 MHz) or a
low-voltage mode at 1.4 V (1.3 to 1.5 V, 25 MHz).

The 12T cell writes only where WL and WWL are both high. WWL runs down the
columns, so the other words of the selected row are read but never written, and
the read port discharges the bitline through a stack that the storage nodes do
not see. Every block is a hand-written SPICE subcircuit on the kit's
`nfet_01v8` and `pfet_01v8`, and the controller is SystemVerilog that yosys maps
to `sky130_fd_sc_hd` cells, which the testbenches simulate in transistors.

## Block diagram

```
 clk rst_n en we speed addr[5:0] din[3:0]
   |
 bhars_ctrl (SystemVerilog -> yosys -> sky130_fd_sc_hd)
   |  row[3:0] col[1:0] wl_en wwl_en pre_n rd speed_q din_q din_qn
   v                                      ^ rwl, rwwl (replica far ends)
 bhars_row_decoder --WL[15:0]--> +------------------------------------+
   (2+2 predecode, NAND3, INV,   | 4 bit groups, each:                |
    replica WL in every access)  |  bhars_core  (column 4b+0 + sense) |
 bhars_column_decoder -WWL[3:0]->|  bhars_column x3 (4b+1 .. 4b+3)    |
   col_n[3:0], replica WWL ----->|  16 cells, precharge, write driver,|
 bhars_delay --SAE-------------->|  4:1 PMOS mux leg, latch SA        |
   (rwl and rd to SAE)           +------------------> dout[3:0]
```

Bit b of word c lies in physical column 4b+c. Precharge (pre_n low) starts only
when clk is low and both replica lines are low at their far ends, and the input
latches open only then.

## Results

All figures are schematic-level transistor simulations of the whole macro or of
the named block, with estimated wire loads. The run that made each figure is
named beside it. Figures that miss a limit stand in `signoff/pending`.

| Row | Limit | Result | Run |
|---|---|---|---|
| function_tt, pattern errors at tt | 0 | pending | |

## Use

Simulate the checkerboard pattern on the whole macro at typical:

    make pattern

Run the tests:

    make test

`make signoff` runs `signoff run` on every configuration in `signoff/`.

## Requirements

The build needs ngspice 45, yosys with `read_slang`, Python 3 with NumPy and
pytest, the SKY130 kit under `$PDK_ROOT` (sky130A), and `signoff`, the
project's sign-off command. Only a `signoff run` whose last line reads
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failed item
stands in `signoff/pending`, with its reason.

## Documents

- `doc/design_review.rst`: review findings and the test or run that covers each.
- `doc/design_notes.rst`: design failures met, with cause and fix.
